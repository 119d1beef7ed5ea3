* supply_drop: VDDA falls to 0 for 1 ms while the sequencer sits in ON, then returns
.include ../cells/fusedlowpass.spice
.param enable_time=1m
.param clock_cycles=384

* READY rises at 9.7 ms and the clock stops at 11.7 ms, so the drop finds the sequencer in ON
.param drop_time=14m
.param drop_length=1m
.param drop_edge=10u

VDDA VDDA 0 pwl(0 {vdd} {drop_time} {vdd} {drop_time+drop_edge} 0 {drop_time+drop_edge+drop_length} 0
+ {drop_time+2*drop_edge+drop_length} {vdd})
.include common/ibias.inc
.include common/sequencer.inc
XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass

EIN NCM 0 VCM 0 1
RIN NCM IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
* The record runs 2 s so that a reference that recovers slowly can still be timed. The steps are
* at most 14 us, under half a clock period, so that the bridge sees every edge
* (common/sequencer.inc): with steps of 100 us the sequencer missed edges in the wake-up.
save out vdda ready
tran 1u 2 0 14u
set wr_singlescale
set wr_vecnames
wrdata supply_drop.dat out vdda ready
rusage time
.endc
