model interval: data wordline to sense enable through the replica
* ============================================================================
* interval.sp : replica timing from the wordline drivers to SE
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hier/column.sp

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vrail  rail_src  0  @RAIL@
Rrail  rail_src  vdda  20
@SOURCES@

* LOW_N driver, sized as the control block's
XLAN low_n low_latch 0   0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAP low_n low_latch vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wordline rows, copies of the row decoder's
* ----------------------------------------------------------------------------
* WLEN_N starts all three. RWLC takes the latched range as the decoder does.
XRDIP  read_n  read_l  vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRDIN  read_n  read_l  0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRLIP  low     low_n   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRLIN  low     low_n   0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* rwl
XRRP1  rr_p1   read_n  vdd     vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRRP2  rr_p2   0       rr_p1   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRRP3  rr_n3   wlen_n  rr_p2   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRRN1  rr_n3   read_n  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRRN2  rr_n3   0       0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRRN3  rr_n3   wlen_n  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRRBP  rr_b    rr_n3   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRRBN  rr_b    rr_n3   0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRRDP  rwl     rr_b    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
XRRDN  rwl     rr_b    0       0   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* rwlc
XRCP1  rc_p1   read_n  vdd     vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRCP2  rc_p2   low     rc_p1   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRCP3  rc_n3   wlen_n  rc_p2   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRCN1  rc_n3   read_n  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRCN2  rc_n3   low     0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRCN3  rc_n3   wlen_n  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRCBP  rc_b    rc_n3   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XRCBN  rc_b    rc_n3   0       0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRCDP  rwlc    rc_b    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
XRCDN  rwlc    rc_b    0       0   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* wl0, both predecode lines selected
XRWP1  rw_p1   0       vdd     vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRWP2  rw_p2   0       rw_p1   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRWP3  rw_n3   wlen_n  rw_p2   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRWN1  rw_n3   0       0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWN2  rw_n3   0       0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWN3  rw_n3   wlen_n  0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWBP  rw_b    rw_n3   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XRWBN  rw_b    rw_n3   0       0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XRWDP  wl0     rw_b    vdd     vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XRWDN  wl0     rw_b    0       0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

@WORDLINE_WIRE@

* ----------------------------------------------------------------------------
* Replica path
* ----------------------------------------------------------------------------
Xreplica rbl rwl rwlc pchg_n vdda vdd 0 replica_column
Xse      rbl read_l se seb vdd 0 se_driver
@SEB_WIRE@

* ----------------------------------------------------------------------------
* Data column, reading a 0 from the cell on wl0
* ----------------------------------------------------------------------------
Xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 q0 bl blb pchg_n 0 idle 0 se seb vdda vdd 0 column
Cq0 q0 0 10f
.ic v(xcol.xcell0.@LOW_NODE@)=0 v(xcol.xcell0.@HIGH_NODE@)=@RAIL@

* rest of the data row: one cell 15 times as wide, bitlines at the supply
@ROW_CELL@
Xrow vdd vdd wl0 vdda 0 row_cell

* ----------------------------------------------------------------------------
* Sense-enable load of the other fifteen columns
* ----------------------------------------------------------------------------
* Their bitlines sit near the precharge level with a 100 mV split, so every
* sense amplifier resolves the same way when SE fires. Their output latches
* load only SEB, which is not on the timed path, so they are left out.
@SENSE_LOAD@

.options klu
.control
@CONTROL@
.endc

.end
