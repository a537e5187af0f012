* ============================================================================
* boost.sp : array rail boost for low-supply reads
* ============================================================================

.subckt boost BOOST_ACT VDDA BOOST_GO HEADER_ON VDD VSS

* ----------------------------------------------------------------------------
* Header control
* ----------------------------------------------------------------------------

* input inverter
Xidle_p        idle           BOOST_ACT    VDD            VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ fast rise releases the plate
Xidle_n        idle           BOOST_ACT    VSS            VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ drives both NOR inputs

* header turn-on delay
* The header turns on a fixed delay after BOOST_ACT falls. The long channels keep
* that delay behind the plate release at every corner.
Xdelay1_p      delay_mid      BOOST_ACT    VDD            VDD   sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the delay
Xdelay1_n      delay_mid      BOOST_ACT    VSS            VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the delay
Xdelay2_p      late           delay_mid    VDD            VDD   sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the delay
Xdelay2_n      late           delay_mid    VSS            VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the delay

* header on request
Xrequest_p1    request_stack  BOOST_ACT    VDD            VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ series pair, off the boost path
Xrequest_p2    request        late         request_stack  VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ series pair, off the boost path
Xrequest_n1    request        BOOST_ACT    VSS            VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ quick fall starts the boost
Xrequest_n2    request        late         VSS            VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ matches request_n1

* header gate driver
* The driver runs from VDDA, which holds the header gate at the lifted rail and the
* header off.
Xgate_p        header_gate    request      VDDA           VDDA  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 24 um of header gate in 0.3 ns at ss
Xgate_n        header_gate    request      VSS            VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ turn-on is not timing critical

* header gate sense
Xsense_p       HEADER_ON      header_gate  VDD            VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ drives HEADER_ON and the enable gate
Xsense_n       HEADER_ON      header_gate  VSS            VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ falling edge is on the boost path

* ----------------------------------------------------------------------------
* Header and clamp
* ----------------------------------------------------------------------------

Xheader1       VDDA           header_gate  VDD            VDDA  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 24 um in all, rail back within 4 ns
Xheader2       VDDA           header_gate  VDD            VDDA  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 24 um in all, rail back within 4 ns
Xheader3       VDDA           header_gate  VDD            VDDA  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 24 um in all, rail back within 4 ns
Xheader4       VDDA           header_gate  VDD            VDDA  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 24 um in all, rail back within 4 ns
Xclamp         VDD            VDD          VDDA           VDDA  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ under 50 nA at the normal lift, sf 125 C

* ----------------------------------------------------------------------------
* Plate driver
* ----------------------------------------------------------------------------

* plate enable
* The plate rises only once HEADER_ON has fallen, which keeps the header from
* returning lift charge to VDD.
Xenable_p1     enable_stack   idle         VDD            VDD   sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ series pair, rise is on the boost path
Xenable_p2     enable         HEADER_ON    enable_stack   VDD   sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ series pair, rise is on the boost path
Xenable_n1     enable         idle         VSS            VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ quick plate release
Xenable_n2     enable         HEADER_ON    VSS            VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ matches enable_n1

* predriver
Xpredrive_p    drive_n        enable       VDD            VDD   sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  $ releases the plate at once
Xpredrive_n    drive_n        enable       VSS            VSS   sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ pulls 68 um of driver gate low

* plate pull-up
Xpullup1       PLATE          drive_n      VDD            VDD   sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58  $ 50 um in all, plate up in 0.4 ns at ss
Xpullup2       PLATE          drive_n      VDD            VDD   sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58  $ 50 um in all, plate up in 0.4 ns at ss
Xpullup3       PLATE          drive_n      VDD            VDD   sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58  $ 50 um in all, plate up in 0.4 ns at ss
Xpullup4       PLATE          drive_n      VDD            VDD   sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58  $ 50 um in all, plate up in 0.4 ns at ss
Xpullup5       PLATE          drive_n      VDD            VDD   sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58  $ 50 um in all, plate up in 0.4 ns at ss

* plate release
Xrelease1      PLATE          drive_n      VSS            VSS   sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 18 um in all, ahead of the header delay
Xrelease2      PLATE          drive_n      VSS            VSS   sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 18 um in all, ahead of the header delay
Xrelease3      PLATE          drive_n      VSS            VSS   sky130_fd_pr__nfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 18 um in all, ahead of the header delay

* plate sense
Xplate_sense_p plate_low      PLATE        VDD            VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ drives the BOOST_GO gate
Xplate_sense_n plate_low      PLATE        VSS            VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ slow fall holds BOOST_GO past 95% lift
Xgo_p1         go_stack       idle         VDD            VDD   sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   $ series pair drives 5 fF
Xgo_p2         BOOST_GO       plate_low    go_stack       VDD   sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   $ series pair drives 5 fF
Xgo_n1         BOOST_GO       idle         VSS            VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58   $ BOOST_GO drops with BOOST_ACT
Xgo_n2         BOOST_GO       plate_low    VSS            VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58   $ matches go_n1

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

* lift
Xlift1         VDDA           PLATE        sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 0.72 to 0.94 pF in all
Xlift2         VDDA           PLATE        sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 0.72 to 0.94 pF in all
Xlift3         VDDA           PLATE        sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 0.72 to 0.94 pF in all
Xlift4         VDDA           PLATE        sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 0.72 to 0.94 pF in all

* rail storage
* The storage units narrow the spread of the array rail load, 1.1 to 1.9 pF. With the
* lift capacitor alone no size gives 0.18 V of lift at ss and stays under 1.98 V at ff.
Xstore1        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore2        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore3        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore4        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore5        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore6        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore7        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore8        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore9        VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore10       VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all
Xstore11       VDDA           VSS          sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 2.0 to 2.6 pF in all

.ends boost
