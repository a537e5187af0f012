sram16x16 boost: lift, rail and timing on the array rail load
* ============================================================================
* boost.sp : boost block on the counted array rail
* ============================================================================

.param t0     = 2n
.param tpulse = 15n
.param tend   = {t0+tpulse+10n}

.csparam half    = {vdd/2}
.csparam start   = {t0}
.csparam boosted = {low_range}

* ----------------------------------------------------------------------------
* Supply and BOOST_ACT
* ----------------------------------------------------------------------------
Vsup     vsup     0  {vdd}
Rsup     vsup     vdd 1

* The control raises BOOST_ACT only for a low-range read, so in the normal
* range the pulse is absent and the bench shows the rail at rest. The pulse
* lasts the whole 15 ns clock-high phase of the low range, the longest that
* the control can hold it, so the lift is taken after the longest droop.
.param act = {low_range ? vdd : 0}
Vact_src act_src  0  PWL(0 0 {t0-50p} 0 {t0+50p} {act} {t0+tpulse-50p} {act} {t0+tpulse+50p} 0)
Ract     act_src  boost_act 500

Xboost boost_act vdda boost_go header_on vdd 0 boost

* ----------------------------------------------------------------------------
* Control gates on BOOST_GO and HEADER_ON
* ----------------------------------------------------------------------------
XGOP go_load  boost_go  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ control XGIP
XGON go_load  boost_go  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ control XGIN
XHOP hon_load header_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ control XT1P2
XHON hon_load header_on 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ control XT1N2

* ----------------------------------------------------------------------------
* Array rail load
* ----------------------------------------------------------------------------
* The wire, the n-well and the replica column are the parts of the array
* level. The 256 data cells stand in as 16 rows, each one cell with every
* device, junction area and perimeter 16 times that of cells/bitcell.sp, on
* precharged bitlines with the wordline low. A cell high node follows the
* rail through its pull-up within tens of ps, so the lumped row loads the
* rail as its 16 cells do. Against 256 separate cells the least lift moved
* by 0.2 mV at ss, 1.40 V and the highest rail by under 0.1 mV at ff, 1.60 V.
.subckt cell_row BL BLB WL VDDA VSS
XPDL q  qb VSS  VSS  sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=49.6  ps=49.6   $ 16 cell pull-downs
XPDR qb q  VSS  VSS  sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=49.6  ps=49.6   $ same
XPUL q  qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72  $ 16 cell pull-ups
XPUR qb q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72  $ same
XPGL BL  WL q  VSS   sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=2.9696 as=2.9696 pd=29.76 ps=29.76  $ 16 cell pass gates
XPGR BLB WL qb VSS   sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=2.9696 as=2.9696 pd=29.76 ps=29.76  $ same
.ends cell_row

Xrow0  vdd vdd 0 vdda 0 cell_row
Xrow1  vdd vdd 0 vdda 0 cell_row
Xrow2  vdd vdd 0 vdda 0 cell_row
Xrow3  vdd vdd 0 vdda 0 cell_row
Xrow4  vdd vdd 0 vdda 0 cell_row
Xrow5  vdd vdd 0 vdda 0 cell_row
Xrow6  vdd vdd 0 vdda 0 cell_row
Xrow7  vdd vdd 0 vdda 0 cell_row
Xrow8  vdd vdd 0 vdda 0 cell_row
Xrow9  vdd vdd 0 vdda 0 cell_row
Xrow10 vdd vdd 0 vdda 0 cell_row
Xrow11 vdd vdd 0 vdda 0 cell_row
Xrow12 vdd vdd 0 vdda 0 cell_row
Xrow13 vdd vdd 0 vdda 0 cell_row
Xrow14 vdd vdd 0 vdda 0 cell_row
Xrow15 vdd vdd 0 vdda 0 cell_row

* Each row holds a value, since with mismatch off the operating point would
* leave both cell nodes half way.
.ic v(xrow0.q)={vdd}  v(xrow0.qb)=0  v(xrow1.q)=0  v(xrow1.qb)={vdd}
.ic v(xrow2.q)={vdd}  v(xrow2.qb)=0  v(xrow3.q)=0  v(xrow3.qb)={vdd}
.ic v(xrow4.q)={vdd}  v(xrow4.qb)=0  v(xrow5.q)=0  v(xrow5.qb)={vdd}
.ic v(xrow6.q)={vdd}  v(xrow6.qb)=0  v(xrow7.q)=0  v(xrow7.qb)={vdd}
.ic v(xrow8.q)={vdd}  v(xrow8.qb)=0  v(xrow9.q)=0  v(xrow9.qb)={vdd}
.ic v(xrow10.q)={vdd} v(xrow10.qb)=0 v(xrow11.q)=0 v(xrow11.qb)={vdd}
.ic v(xrow12.q)={vdd} v(xrow12.qb)=0 v(xrow13.q)=0 v(xrow13.qb)={vdd}
.ic v(xrow14.q)={vdd} v(xrow14.qb)=0 v(xrow15.q)=0 v(xrow15.qb)={vdd}

* replica column with its wordlines low, precharging RBL
Xreplica rbl 0 0 0 vdda vdd 0 replica_column

* wire and n-well, as in the array level
Crail  vdda 0 140f
Xnwell 0 vdda sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=940

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 10p {tend} 0 50p

.control
set num_threads=1
save vdd vdda boost_act boost_go header_on xboost.plate
run
let lift = v(vdda) - v(vdd)
meas tran rail_max_v max v(vdda) from=$&start

if boosted > 0.5
  meas tran go_s         when v(boost_go)=$&half rise=1
  meas tran release_s    when v(boost_act)=$&half fall=1
  meas tran lift_min_v   min lift from=$&go_s to=$&release_s
  meas tran header_off_s trig v(boost_act) val=$&half rise=1 targ v(header_on)    val=$&half fall=1
  meas tran plate_up_s   trig v(boost_act) val=$&half rise=1 targ v(xboost.plate) val=$&half rise=1
  meas tran boost_go_s   trig v(boost_act) val=$&half rise=1 targ v(boost_go)     val=$&half rise=1
  meas tran plate_down_s trig v(boost_act) val=$&half fall=1 targ v(xboost.plate) val=$&half fall=1
  meas tran header_on_s  trig v(boost_act) val=$&half fall=1 targ v(header_on)    val=$&half rise=1

  let header_off_ns = header_off_s * 1e9
  let plate_up_ns   = plate_up_s * 1e9
  let boost_go_ns   = boost_go_s * 1e9
  let plate_down_ns = plate_down_s * 1e9
  let header_on_ns  = header_on_s * 1e9
  echo "header_off_ns = $&header_off_ns"
  echo "plate_up_ns = $&plate_up_ns"
  echo "boost_go_ns = $&boost_go_ns"
  echo "plate_down_ns = $&plate_down_ns"
  echo "header_on_ns = $&header_on_ns"
end
.endc

.end
