* wakeup_long: the wake-up of the wakeup bench, with the record run on for 2 s after EN
.include ../cells/fusedlowpass.spice
.param enable_time=1m

* the input's DC against VCM, as a front end's own offset puts it
.param input_offset=0

* READY rises at cycle 349 (10.67 ms) and the clock stops at cycle 362 (11.05 ms). OUT's target
* comes from a DC solve of the ON state (fusedlowpass_measure.sequenced), so a slow creep of REF
* after READY shows as a late exit from the 1 mV band.
.param clock_cycles=362

VDDA VDDA 0 {vdd}
.include common/ibias.inc
.include common/sequencer.inc
XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass

* input at VCM plus its offset, through the front end's resistance
EIN NCM 0 VCM 0 1
VOFF NOFF NCM {input_offset}
RIN NOFF IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

* control pins' holds, 1 Ohm in the DC solve of the ON state, which runs on its own
RHOLDBIAS BIAS_ON VDDD 1e12
RHOLDRELEASE RELEASE VDDD 1e12
RHOLDBOOST BOOST 0 1e12

.control
* Steps of at most 14 us, under half a clock period, so that the bridge sees every edge
* (common/sequencer.inc). With steps of 100 us the sequencer missed edges and stayed in CHARGE.
save out en ready release xdut.xbuf.ref
tran 1u 2.001 0 14u
set wr_singlescale
set wr_vecnames
wrdata wakeup_long.dat out en ready release xdut.xbuf.ref
rusage time
.endc
