* function: the whole macro after wake-up, passing 20 Hz and rejecting 1 kHz
.include ../cells/fusedlowpass.spice
.param enable_time=1m

* The clock stops after 384 cycles (11.7 ms), 1.0 ms after READY. Its edges set most of the
* time steps, and with no transistor load they change nothing once the sequencer is in ON.
.param clock_cycles=384
.param tone_start=12m

VDDA VDDA 0 {vdd}
.include common/ibias.inc
.include common/sequencer.inc
XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass

* tone pair on mid-rail through the front end's resistance
* The post command reads 22 to 72 ms, one whole period of both tones after 10 ms of settling.
EIN NCM 0 VCM 0 1
VLOW NLOW NCM sin(0 50m 20 {tone_start})
VHIGH NSIG NLOW sin(0 50m 1k {tone_start})
RIN NSIG IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
save in out ready
tran 1u 72m 0 10u
set wr_singlescale
set wr_vecnames
wrdata function.dat in out ready
rusage time
.endc
