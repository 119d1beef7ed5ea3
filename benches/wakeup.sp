* wakeup: from power-down to a settled output, with the sequencer co-simulated
.include ../cells/fusedlowpass.spice
.param enable_time=1m

* the input's DC against VCM, as a front end's own offset puts it
.param input_offset=0

* The clock stops after 384 cycles (11.7 ms), 2.0 ms after READY. Its edges set most of the
* time steps, and with no transistor load they change nothing once the sequencer is in ON.
.param clock_cycles=384

VDDA VDDA 0 {vdd}
.include common/ibias.inc
.include common/sequencer.inc
XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass

* input at VCM plus its offset, through the front end's resistance
EIN NCM 0 VCM 0 1
VOFF NOFF NCM {input_offset}
RIN NOFF IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
save out en ready
tran 1u 30m 0 20u
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat out en ready
rusage time
.endc
