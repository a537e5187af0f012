# sram16x16 design notes

Each entry is a design failure met while building the macro, with its cause and its fix.
Run times are CPU time on one ngspice thread of this machine.

## 1. March run time over budget

The first whole-macro march at tt, 1.80 V took 16.8 min of CPU for 1.005 us of simulated
time (22,838 time points at about 44 ms each; `signoff sim signoff/sram16x16.toml march
--corner tt`, maximum step 100 ps). The point cost is the device evaluation of about 2,600
BSIM4 transistors at four Newton iterations a point, so the solver (KLU is already on) and
device bypass gained little (8% in a scratch run of 85 ns). The fix is a maximum step of
250 ps: every input edge is a PWL breakpoint, so the edges still get their own points. On
the 85 ns scratch deck this took the points from 1,215 to 820 and moved the access time by
2 ps.

## 2. Sequencer LOW unknown after a reset with the clock stopped

With LOW as a flop on RANGE and a multiplexer on RST_N, a reset during which the clock did
not run left the flop unknown, so LOW went unknown when RST_N rose. A second flop, cleared by
RST_N and set by the first clock edge after it, keeps LOW on RANGE until the flop has sampled
it once.

## 3. d_cosim vector order

The Icarus shim of d_cosim puts the first node of each vector on the most significant bit.
The bridge lists in cells/hier/sequencer.sp therefore start with RANGE and BOOST, and the
wrapper's vectors are declared to match.

## 4. Lift capacitor alone cannot hold both rail bounds

With the rail load counted bottom-up, the kit's well junction spreads by about 19% between
ss and ff, so the effective rail load runs from 1.13 to 1.87 pF, and the MIM itself changes
by 1.3 times between cap low and cap high. No single lift capacitor met both rail bounds of the
architecture: two 9 x 9 um units gave 178.7 mV of least lift (ss, 1.40 V, cap low, high load) with a
1.998 V rail (ff, 1.60 V, cap high, low load), and two 10 x 10 um units gave 216.5 mV with
2.066 V. Eleven further MIM units from VDDA to VSS make the fixed part of the rail load
dominate, and four lift units then give 215.8 mV and 1.922 V on the stand-in rail (scratch
block bench of the boost over tt, ss, ff, sf, fs, 1.40 and 1.60 V, -40 and 125 C).

## 5. Boost timing at the corners

Four long-channel stages delayed the header turn-on by 4.3 ns at ss, so two stages at
l = 0.6 um replaced them. At ff the header then came back on before the plate had fallen,
which the stronger plate release path and a slightly longer delay cured (at least 0.18 ns
between plate at 10% and header gate at 50% over all corners). The HEADER_ON sense inverter
with a 0.42 um nfet cost 180 ps on the boost path and went to 1 um. After the lift capacitor
grew, BOOST_GO rose at ff with the lift only 90% complete, so the plate sense got a slow
falling edge (nfet l = 0.5 um) and the plate driver a fifth finger: at least 96% everywhere,
1.27 ns from BOOST_ACT to BOOST_GO at ss, 1.40 V, -40 C. The clamp at 0.42/0.5 um carried
only 8.6 nA at 0.9 V of lift, and went to 1.0/0.15 um.

## 6. Rail n-well load above the architecture's range

The first array level modelled the pull-up wells as one diode of 1,600 um2 and 1,700 um of
perimeter, which the kit's junction model puts at 1.14 pF, above the 0.17 to 0.76 pF of the
architecture, because the sidewall term dominates. Mirrored column pairs share one well strip, so nine
strips of 2.0 x 50 um (900 um2, 940 um) are the drawn estimate, about 0.6 pF.

## 7. Run time of the march

One march run, with the 250 ps maximum step, took 1,043 s of CPU at tt, 1.80 V (18,140 time
points) and 1,305 s at tt, 1.40 V (23,892 points over 2.0 us, low-range clock), each measured
with four or five other simulations sharing the machine (`signoff run
signoff/sram16x16.toml -j 5` and `signoff sim signoff/sram16x16.toml march --corner tt --at
vdd=1.4 --at low_range=1`). That is above the 10 min per run of the architecture's budget, so
the whole sign-off run takes more than an hour on eight cores instead of 30 min. The cost
is the device evaluation at every point. Cutting the simulated time, for example sharing one
supply point between the march and the hold bench, is left open, and the CI time is stated
with each run.

The CI run of commit 3049709 (`.ci/run` on a clean clone with an empty HOME, eight cores)
took 3,563 s of wall time, almost all of it the 21 march runs, 50 split samples and 10 hold
runs of `signoff run`. On a machine with two cores the same run would take about four hours,
above the two-hour limit of CI, so the march run time has to come down before the project
can move to a smaller machine.
