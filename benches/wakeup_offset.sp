* wakeup_offset: wake-up with the input's DC off VCM, with the sequencer co-simulated
.include ../cells/fusedlowpass.spice
.param enable_time=1m
.param input_offset=0.02

* The clock stops after 384 cycles (11.7 ms), as in the wakeup bench.
.param clock_cycles=384

VDDA VDDA 0 {vdd}
.include common/ibias.inc
.include common/sequencer.inc
XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass

* input at VCM plus a fixed offset, as a front end's own offset gives it, through 100 kOhm
EIN NCM 0 VCM 0 1
VOFF NOFF NCM {input_offset}
RIN NOFF IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
save out en ready
tran 1u 30m 0 20u
set wr_singlescale
set wr_vecnames
wrdata wakeup_offset.dat out en ready
rusage time
.endc
