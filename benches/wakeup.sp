* wakeup: from power-down to a settled output, with the sequencer co-simulated
.include ../cells/fusedlowpass.spice
.param enable_time=1m

* The clock stops after 384 cycles (11.7 ms), 2.0 ms after READY. Its edges set most of the
* time steps, and with no transistor load they change nothing once the sequencer is in ON.
.param clock_cycles=384

VDDA VDDA 0 {vdd}
.include common/ibias.inc
.include common/sequencer.inc
XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass

* input held at mid-rail through the front end's resistance
EIN NCM 0 VCM 0 1
RIN NCM IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
save out en ready
tran 1u 30m 0 20u
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat out en ready
rusage time
.endc
