sram16x16 replica: read wordline to sense enable
* ============================================================================
* replica.sp : replica timing against a data column
* ============================================================================
* RWL, RWLC and one data wordline rise from copies of the row decoder's rows
* as WLEN_N falls. split_at_se_mv is the data column's split when SE crosses
* half supply, and se_lead_ns is how long SE follows the data column's 50 mV
* split (negative when SE fires first). low_n_v is LOW_N as RWL crosses half
* supply. rbl_floor_mv is the least RBL and replica_rail_ua the mean current
* that the replica column draws from VDDA, both from RWL crossing half supply
* to the end of the run, while RWL stays high.

.include ../cells/replica_column.sp
.include ../cells/se_driver.sp
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/output_latch.sp

* ----------------------------------------------------------------------------
* Timing and range
* ----------------------------------------------------------------------------
* lift is the least boost of the array rail that the macro gives in a read
.param lift  = {low_range ? 0.2 : 0}
.param tpch  = 1n
.param trwl  = 2n
.param tlow  = 0.5n
.param edge  = 100p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsup  vsup  0 {vdd}
Rsup  vsup  VDD 1
Vrail vrail 0 {vdd + lift}
Rrail vrail VDDA 20

* ----------------------------------------------------------------------------
* Controls, 500 ohm and 100 ps edges
* ----------------------------------------------------------------------------
Vread read_s 0 {vdd}
Rread read_s READ_L 500
Vlow  low_s  0 PWL(0 {vdd} {tlow} {vdd} {tlow + edge} {low_range ? vdd : 0})
Rlow  low_s  low_latch 500
Vpch  pch_s  0 PWL(0 0 {tpch} 0 {tpch + edge} {vdd})
Rpch  pch_s  PCHG_N 500
Vwlen wlen_s 0 PWL(0 {vdd} {trwl} {vdd} {trwl + edge} 0)
Rwlen wlen_s WLEN_N 500
Vdrv  drv_s  0 0
Rdrv  drv_s  WDRV 500

* ----------------------------------------------------------------------------
* LOW_N driver, sized as the control block's
* ----------------------------------------------------------------------------
* Every run starts in the low range and changes to its own range before the
* precharge ends, so a normal-range read follows a low-to-normal change.
XLAN LOW_N low_latch 0   0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAP LOW_N low_latch VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wordline rows, copies of the row decoder's
* ----------------------------------------------------------------------------
* WLEN_N starts all three. RWLC takes the latched range as the decoder does,
* so it rises with RWL in the normal range only. Both replica rows carry a
* quarter of a data row's load on a quarter of its driver.
XRDIP  read_n  READ_L  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRDIN  read_n  READ_L  0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRLIP  low     LOW_N   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRLIN  low     LOW_N   0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* RWL
XRRP1  rr_p1   read_n  VDD     VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRRP2  rr_p2   0       rr_p1   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRRP3  rr_n3   WLEN_N  rr_p2   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRRN1  rr_n3   read_n  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRRN2  rr_n3   0       0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRRN3  rr_n3   WLEN_N  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRRBP  rr_b    rr_n3   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRRBN  rr_b    rr_n3   0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRRDP  RWL     rr_b    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
XRRDN  RWL     rr_b    0       0   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* RWLC
XRCP1  rc_p1   read_n  VDD     VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRCP2  rc_p2   low     rc_p1   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRCP3  rc_n3   WLEN_N  rc_p2   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRCN1  rc_n3   read_n  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRCN2  rc_n3   low     0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRCN3  rc_n3   WLEN_N  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRCBP  rc_b    rc_n3   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRCBN  rc_b    rc_n3   0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRCDP  RWLC    rc_b    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
XRCDN  RWLC    rc_b    0       0   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* data row, both predecode lines selected
XRWP1  rw_p1   0       VDD     VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRWP2  rw_p2   0       rw_p1   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRWP3  rw_n3   WLEN_N  rw_p2   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRWN1  rw_n3   0       0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWN2  rw_n3   0       0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWN3  rw_n3   WLEN_N  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWBP  rw_b    rw_n3   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XRWBN  rw_b    rw_n3   0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWDP  WL      rw_b    VDD     VDD sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XRWDN  WL      rw_b    0       0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* wordline wires across the row
Crwl  RWL  0 3.25f
Crwlc RWLC 0 3.25f
Cwl   WL   0 13f

* ----------------------------------------------------------------------------
* Replica path
* ----------------------------------------------------------------------------
Vrepl    VDDA vdda_replica 0
Xreplica RBL RWL RWLC PCHG_N vdda_replica VDD 0 replica_column
Xse      RBL READ_L SE SEB VDD 0 se_driver

* ----------------------------------------------------------------------------
* Data column, reading a 0 from cell 0
* ----------------------------------------------------------------------------
Xcell0  bl blb WL VDDA 0 bitcell
Xcell1  bl blb 0  VDDA 0 bitcell
Xcell2  bl blb 0  VDDA 0 bitcell
Xcell3  bl blb 0  VDDA 0 bitcell
Xcell4  bl blb 0  VDDA 0 bitcell
Xcell5  bl blb 0  VDDA 0 bitcell
Xcell6  bl blb 0  VDDA 0 bitcell
Xcell7  bl blb 0  VDDA 0 bitcell
Xcell8  bl blb 0  VDDA 0 bitcell
Xcell9  bl blb 0  VDDA 0 bitcell
Xcell10 bl blb 0  VDDA 0 bitcell
Xcell11 bl blb 0  VDDA 0 bitcell
Xcell12 bl blb 0  VDDA 0 bitcell
Xcell13 bl blb 0  VDDA 0 bitcell
Xcell14 bl blb 0  VDDA 0 bitcell
Xcell15 bl blb 0  VDDA 0 bitcell
Xpre    bl blb PCHG_N VDD precharge
Xwrite  0 bl blb 0 VDD WDRV VDD 0 write_driver
Xsa0    bl blb SE sap0 san0 VDD 0 sense_amp
Xol0    sap0 san0 SEB q0 VDD 0 output_latch
Cbl     bl  0 10f
Cblb    blb 0 10f
Cq0     q0  0 10f
.ic v(Xcell0.q)=0 v(Xcell0.qb)={vdd + lift}

* rest of the data row, bitlines held at the precharge level
Xrow1  VDD VDD WL VDDA 0 bitcell
Xrow2  VDD VDD WL VDDA 0 bitcell
Xrow3  VDD VDD WL VDDA 0 bitcell
Xrow4  VDD VDD WL VDDA 0 bitcell
Xrow5  VDD VDD WL VDDA 0 bitcell
Xrow6  VDD VDD WL VDDA 0 bitcell
Xrow7  VDD VDD WL VDDA 0 bitcell
Xrow8  VDD VDD WL VDDA 0 bitcell
Xrow9  VDD VDD WL VDDA 0 bitcell
Xrow10 VDD VDD WL VDDA 0 bitcell
Xrow11 VDD VDD WL VDDA 0 bitcell
Xrow12 VDD VDD WL VDDA 0 bitcell
Xrow13 VDD VDD WL VDDA 0 bitcell
Xrow14 VDD VDD WL VDDA 0 bitcell
Xrow15 VDD VDD WL VDDA 0 bitcell

* ----------------------------------------------------------------------------
* Sense-enable load of the other fifteen columns
* ----------------------------------------------------------------------------
* Their bitlines sit near the precharge level with a 100 mV split, so every
* sense amplifier resolves the same way when SE fires.
Vsbl  sbl_s  0 {vdd}
Rsbl  sbl_s  sbl  500
Vsblb sblb_s 0 {vdd - 0.1}
Rsblb sblb_s sblb 500
Xsa1  sbl sblb SE sap1  san1  VDD 0 sense_amp
Xsa2  sbl sblb SE sap2  san2  VDD 0 sense_amp
Xsa3  sbl sblb SE sap3  san3  VDD 0 sense_amp
Xsa4  sbl sblb SE sap4  san4  VDD 0 sense_amp
Xsa5  sbl sblb SE sap5  san5  VDD 0 sense_amp
Xsa6  sbl sblb SE sap6  san6  VDD 0 sense_amp
Xsa7  sbl sblb SE sap7  san7  VDD 0 sense_amp
Xsa8  sbl sblb SE sap8  san8  VDD 0 sense_amp
Xsa9  sbl sblb SE sap9  san9  VDD 0 sense_amp
Xsa10 sbl sblb SE sap10 san10 VDD 0 sense_amp
Xsa11 sbl sblb SE sap11 san11 VDD 0 sense_amp
Xsa12 sbl sblb SE sap12 san12 VDD 0 sense_amp
Xsa13 sbl sblb SE sap13 san13 VDD 0 sense_amp
Xsa14 sbl sblb SE sap14 san14 VDD 0 sense_amp
Xsa15 sbl sblb SE sap15 san15 VDD 0 sense_amp
Xol1  sap1  san1  SEB q1  VDD 0 output_latch
Xol2  sap2  san2  SEB q2  VDD 0 output_latch
Xol3  sap3  san3  SEB q3  VDD 0 output_latch
Xol4  sap4  san4  SEB q4  VDD 0 output_latch
Xol5  sap5  san5  SEB q5  VDD 0 output_latch
Xol6  sap6  san6  SEB q6  VDD 0 output_latch
Xol7  sap7  san7  SEB q7  VDD 0 output_latch
Xol8  sap8  san8  SEB q8  VDD 0 output_latch
Xol9  sap9  san9  SEB q9  VDD 0 output_latch
Xol10 sap10 san10 SEB q10 VDD 0 output_latch
Xol11 sap11 san11 SEB q11 VDD 0 output_latch
Xol12 sap12 san12 SEB q12 VDD 0 output_latch
Xol13 sap13 san13 SEB q13 VDD 0 output_latch
Xol14 sap14 san14 SEB q14 VDD 0 output_latch
Xol15 sap15 san15 SEB q15 VDD 0 output_latch

* SE and SEB wires across the sixteen columns. The sense amplifiers here are
* schematics, so Cse stands for the SE wiring that each drawn one holds in its
* extraction (2.53 fF a column).
Cse  SE  0 40f
Cseb SEB 0 12f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* A 20 ps maximum step in place of the 5 ps print step takes 0.44 of the CPU
* and moves every delay by under 1.5 ps (design notes, section 19).
.options klu
.tran 5p 8n 0 20p

.control
set num_threads=1
save RWL RWLC WL RBL SE SEB VDD LOW_N bl blb vrepl#branch
run

let half  = v(VDD)[0] / 2
let low   = v(VDD)[0] * 0.1
let high  = v(VDD)[0] * 0.9
let split = v(blb) - v(bl)

meas tran rwl_to_se_s  TRIG v(RWL) VAL=$&half RISE=1 TARG v(SE)  VAL=$&half RISE=1
meas tran rwl_to_rbl_s TRIG v(RWL) VAL=$&half RISE=1 TARG v(RBL) VAL=$&half FALL=1
meas tran rbl_to_se_s  TRIG v(RBL) VAL=$&half FALL=1 TARG v(SE)  VAL=$&half RISE=1
meas tran se_rise_s    TRIG v(SE)  VAL=$&low  RISE=1 TARG v(SE)  VAL=$&high RISE=1
meas tran se_to_seb_s  TRIG v(SE)  VAL=$&half RISE=1 TARG v(SEB) VAL=$&half FALL=1
meas tran wl_to_50mv_s TRIG v(WL)  VAL=$&half RISE=1 TARG split  VAL=0.05   RISE=1
meas tran t_50mv       WHEN split=0.05 RISE=1
meas tran t_se         WHEN v(SE)=$&half RISE=1
meas tran split_at_se  FIND split  WHEN v(SE)=$&half RISE=1
meas tran low_n_v      FIND v(LOW_N) WHEN v(RWL)=$&half RISE=1
meas tran t_rwl        WHEN v(RWL)=$&half RISE=1
meas tran rbl_floor    MIN v(RBL) FROM=$&t_rwl TO=8n
meas tran rail_mean    AVG i(vrepl) FROM=$&t_rwl TO=8n

let rwl_to_se_ns   = rwl_to_se_s * 1e9
let rwl_to_rbl_ns  = rwl_to_rbl_s * 1e9
let rbl_to_se_ns   = rbl_to_se_s * 1e9
let se_rise_ns     = se_rise_s * 1e9
let se_to_seb_ns   = se_to_seb_s * 1e9
let wl_to_50mv_ns  = wl_to_50mv_s * 1e9
let se_lead_ns     = (t_se - t_50mv) * 1e9
let split_at_se_mv = split_at_se * 1e3
let rbl_floor_mv   = rbl_floor * 1e3
let replica_rail_ua = rail_mean * 1e6
echo "rwl_to_se_ns = $&rwl_to_se_ns"
echo "rwl_to_rbl_ns = $&rwl_to_rbl_ns"
echo "rbl_to_se_ns = $&rbl_to_se_ns"
echo "se_rise_ns = $&se_rise_ns"
echo "se_to_seb_ns = $&se_to_seb_ns"
echo "wl_to_50mv_ns = $&wl_to_50mv_ns"
echo "se_lead_ns = $&se_lead_ns"
echo "split_at_se_mv = $&split_at_se_mv"
echo "rbl_floor_mv = $&rbl_floor_mv"
echo "replica_rail_ua = $&replica_rail_ua"
.endc

.end
