sram16x16 bitcell read: read current and butterfly at the boosted rail
* ============================================================================
* bitcell_read.sp : cell read current and read noise margin
* ============================================================================
* The read current is printed here. rnm_mv comes from benches/butterfly.py,
* which reads butterfly.raw.

* ----------------------------------------------------------------------------
* Array rail during a read
* ----------------------------------------------------------------------------
* The low range takes 0.15 V, the least lift that the lift_min row allows, so
* every figure is the floor of a boosted read. The wordline stays at VDD.
.param lift = {low_range ? 0.15 : 0}

.csparam supply   = {vdd}
.csparam rail     = {vdd+lift}
.csparam bl_drop  = {vdd-0.3}
.csparam bl_half  = {vdd/2}

* ----------------------------------------------------------------------------
* Read current
* ----------------------------------------------------------------------------
* BL is forced by the ammeter, since it is the terminal of the I-V curve.
Vrail_cell  rail_cell_src  0              {vdd+lift}
Rrail_cell  rail_cell_src  rail_cell      1
Vwl_cell    wl_cell_src    0              {vdd}
Rwl_cell    wl_cell_src    wl_cell        500
Vbl         bl             0              {vdd}
Vblb        blb            0              {vdd}

Xcell bl blb wl_cell rail_cell 0 bitcell

.nodeset v(xcell.q)=0 v(xcell.qb)={vdd+lift}

* ----------------------------------------------------------------------------
* Half-cells of the butterfly
* ----------------------------------------------------------------------------
* The loop must be open to draw the butterfly, so the two halves repeat the
* devices of cells/bitcell.sp with their sizes, each with its pass gate on a
* precharged bitline. Under mismatch the six devices draw as one cell.
Vrail_half  rail_half_src  0              {vdd+lift}
Rrail_half  rail_half_src  rail_half      1
Vwl_half    wl_half_src    0              {vdd}
Rwl_half    wl_half_src    wl_half        500
Vpre        precharged     0              {vdd}
Vin         in_src         0              0
Rin         in_src         in             500

* left half, q against qb
XPDL left  in      0          0          sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ bitcell pull-down
XPUL left  in      rail_half  rail_half  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bitcell pull-up
XPGL precharged wl_half left  0          sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ bitcell pass gate

* right half, qb against q
XPDR right in      0          0          sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ bitcell pull-down
XPUR right in      rail_half  rail_half  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bitcell pull-up
XPGR precharged wl_half right 0          sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ bitcell pass gate

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
.control
set num_threads=1
save vbl#branch v(xcell.q) v(in) v(left) v(right)

* current against bitline voltage, cell storing 0 on BL
dc Vbl $&supply 0 -5m
let cell_current = -i(vbl)
meas dc read_full_a find cell_current at=$&supply
meas dc read_drop_a find cell_current at=$&bl_drop
meas dc read_half_a find cell_current at=$&bl_half
meas dc q_max_v max v(xcell.q)
let read_current_ua      = read_full_a * 1e6
let read_current_drop_ua = read_drop_a * 1e6
let read_current_half_ua = read_half_a * 1e6
let read_disturb_mv      = q_max_v * 1e3
echo "read_current_ua = $&read_current_ua"
echo "read_current_drop_ua = $&read_current_drop_ua"
echo "read_current_half_ua = $&read_current_half_ua"
echo "read_disturb_mv = $&read_disturb_mv"

* both halves against one input
dc Vin 0 $&rail 2m
let input = v(in)
let left  = v(left)
let right = v(right)
let vdda  = v(in) * 0 + $&rail
write butterfly.raw input left right vdda
.endc

.end
