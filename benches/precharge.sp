sram16x16 precharge: bitline recovery after a write
* ============================================================================
* precharge.sp : bitline recovery from a full-swing write
* ============================================================================
* The write driver holds BL at VSS, lets go, and PCHG_N falls. recovery_ns
* runs from PCHG_N at half supply until the lower bitline is back within
* 10 mV of VDD for good.

.include ../cells/bitcell.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/output_latch.sp
.include ../cells/hier/column.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param t_release = 1.0n
.param t_charge  = 1.2n
.param edge      = 100p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* In the low range the array rail may sit up to 20 mV over VDD in a write.
.param rail_lift = {low_range ? 0.02 : 0}

Vsup  vsup  0 {vdd}
Rsup  vsup  vdd 1
Vrail vrail 0 {vdd + rail_lift}
Rrail vrail vdda 20

* ----------------------------------------------------------------------------
* Controls, 500 ohm and 100 ps edges
* ----------------------------------------------------------------------------
Vpch  pch_src  0 PWL(0 {vdd} {t_charge} {vdd} {t_charge + edge} 0)
Rpch  pch_src  pchg_n 500
Vwdrv wdrv_src 0 PWL(0 {vdd} {t_release} {vdd} {t_release + edge} 0)
Rwdrv wdrv_src wdrv 500
Vhigh high_src 0 {vdd}
Rhigh high_src high 500
Vlow  low_src  0 0
Rlow  low_src  low 500

* ----------------------------------------------------------------------------
* Column around the device under test
* ----------------------------------------------------------------------------
* D is low and the write latch open, so the write driver holds BL at VSS
* until WDRV falls. SE stays low as in a write, so the sense nodes load the
* bitlines through the isolation devices.
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 low q bl blb pchg_n high low wdrv low high vdda vdd 0 column
Cq   q 0 10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options klu
.tran 5p 4.2n

.control
set num_threads=1
save vsup pchg_n bl blb
run
let top = v(vsup)[0]
let half = top / 2
let near = top - 0.01
let lower = (v(bl) + v(blb)) / 2 - abs(v(bl) - v(blb)) / 2
meas tran bl_start find v(bl) at=1.2n
meas tran t_pch  when v(pchg_n) = $&half fall=1
meas tran t_back when lower = $&near rise=last
let recovery_ns = (t_back - t_pch) * 1e9
let start_mv = bl_start * 1e3
echo "bl_start_mv = $&start_mv"
echo "recovery_ns = $&recovery_ns"
.endc

.end
