sram16x16 bitcell write: highest bitline level that flips the cell
* ============================================================================
* bitcell_write.sp : write margin of the 6T cell
* ============================================================================

* ----------------------------------------------------------------------------
* Array rail during a write
* ----------------------------------------------------------------------------
* A low-range write may meet the rail up to 20 mV above VDD (the
* write_lift_max row), which strengthens the pull-up, so it is taken here.
.param rail_lift = {low_range ? 0.02 : 0}

.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Cell holding 1, BL pulled down
* ----------------------------------------------------------------------------
Vrail_src rail_src 0  {vdd+rail_lift}
Rrail     rail_src vdda 1
Vwl_src   wl_src   0  {vdd}
Rwl       wl_src   wl 500
Vbl       bl       0  {vdd}
Vblb      blb      0  {vdd}

Xcell bl blb wl vdda 0 bitcell

.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(xcell.q) v(xcell.qb) v(bl)
dc Vbl $&supply 0 -1m
meas dc flip_v when v(xcell.q)=v(xcell.qb)
let write_margin_mv = flip_v * 1e3
echo "write_margin_mv = $&write_margin_mv"
.endc

.end
