RC step for the raw file reader tests
* ============================================================================
* rc_step.cir : RC step for the raw file reader tests
* ============================================================================

* Step of 1 V with a 100 ps edge centred on 0.5 ns, into 1 kohm and 1 pF
VIN in 0 PWL(0 0 0.45n 0 0.55n 1)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
tran 10p 3n
write rc_step.rawbin in out
set filetype=ascii
write rc_step_ascii.rawbin in out
.endc
.end
