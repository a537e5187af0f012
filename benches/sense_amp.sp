sram16x16 sense_amp: input offset and resolve time in one column
* ============================================================================
* sense_amp.sp : sense amplifier offset and resolve time
* ============================================================================
* The amplifier sits in a whole column with every wordline low, so it sees
* the bitline, the write driver, the precharge and the output latch of the
* macro. offset_mv is positive when BL must sit lower than BLB.

.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/output_latch.sp
.include ../cells/hier/column.sp

* ----------------------------------------------------------------------------
* Timing and split
* ----------------------------------------------------------------------------
.param split    = 0
.param t_split  = 0.2n
.param t_sense  = 0.6n
.param edge     = 100p
.param bl_drop  = {max(split, 0)}
.param blb_drop = {max(-split, 0)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* In the low range the array rail of the column sits at the least read lift.
.param lift = {low_range ? 0.2 : 0}

Vsup  vsup  0 {vdd}
Rsup  vsup  vdd 1
Vrail vrail 0 {vdd + lift}
Rrail vrail vdda 20

* ----------------------------------------------------------------------------
* Bitlines behind 500 ohm
* ----------------------------------------------------------------------------
* Only one bitline falls, as in a read, so the common mode drops with the
* split.
Vbl  bl_src  0 PWL(0 {vdd} {t_split} {vdd} {t_split + edge} {vdd - bl_drop})
Vblb blb_src 0 PWL(0 {vdd} {t_split} {vdd} {t_split + edge} {vdd - blb_drop})
Rbl  bl_src  bl  500
Rblb blb_src blb 500

* ----------------------------------------------------------------------------
* Controls, 500 ohm and 100 ps edges
* ----------------------------------------------------------------------------
Vse  se_src  0 PWL(0 0 {t_sense} 0 {t_sense + edge} {vdd})
Vseb seb_src 0 PWL(0 {vdd} {t_sense} {vdd} {t_sense + edge} 0)
Rse  se_src  se  500
Rseb seb_src seb 500
Vidle idle_src 0 {vdd}
Ridle idle_src idle 500

* ----------------------------------------------------------------------------
* Column around the device under test
* ----------------------------------------------------------------------------
* Precharge is off (PCHG_N high), the write latch is closed and WDRV is low.
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q bl blb idle 0 idle 0 se seb vdda vdd 0 column
Cq   q 0 10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options klu
.tran 10p 1.6n

.control
set num_threads=1
save vsup se xcol.sap xcol.san

* bisection on the split, 0.07 mV after 13 steps
let window = 0.3
let low  = -window
let high = window
let step = 0
while step < 13
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 10p 1.6n
  let last = length(v(xcol.sap)) - 1
  let sap_fell = v(xcol.sap)[last] lt v(xcol.san)[last]
  set decided = "$&sap_fell"
  destroy all
  if $decided
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2
let offset_mv = offset * 1e3

* An offset past the window would print as the window's edge, so the
* figure is withheld and the run fails.
let outside = abs(offset) gt window - 1e-3
if outside
  echo "Error: sense_amp offset outside +-$&window V"
  quit 1
end

* 50 mV of overdrive each way, slower side kept; a latch that does not
* flip fails its measure and voids the run
let overdrive = offset - 0.05
alterparam split = $&overdrive
reset
tran 10p 1.6n
let half = v(vsup)[0] / 2
meas tran se_rise  when v(se) = $&half rise=1
meas tran san_fall when v(xcol.san) = $&half fall=1
let resolve_san = san_fall - se_rise
set resolve_san = "$&resolve_san"
destroy all

let overdrive = offset + 0.05
alterparam split = $&overdrive
reset
tran 10p 1.6n
let half = v(vsup)[0] / 2
meas tran se_rise  when v(se) = $&half rise=1
meas tran sap_fall when v(xcol.sap) = $&half fall=1
let resolve_sap = sap_fall - se_rise
let resolve_san = $resolve_san
let resolve_ns = (resolve_sap + resolve_san + abs(resolve_sap - resolve_san)) / 2 * 1e9

echo "offset_mv = $&offset_mv"
echo "resolve_ns = $&resolve_ns"
.endc

.end
