* wakeup: from power-down to a settled output, with the sequencer co-simulated
.include ../cells/fusedlowpass.spice
.param enable_time=1m

* the input's DC against VCM, as a front end's own offset puts it
.param input_offset=0

* READY rises at cycle 338 (10.31 ms). The clock stops at cycle 362 (11.05 ms) and the record at
* 12 ms, since OUT's target comes from a DC solve of the ON state (fusedlowpass_measure.sequenced)
* and not from the record's end. The 2 s record outside CI sets record_stop to 2.001 s and, to
* keep the run short, record_step to 14 us, still under half a clock period, so that the bridge
* sees every edge (common/sequencer.inc).
.param clock_cycles=362
.param record_stop=12m
.param record_step=7u
.csparam record_stop={record_stop}
.csparam record_step={record_step}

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
save out en ready release xdut.xbuf.ref
tran 1u $&record_stop 0 $&record_step
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat out en ready release xdut.xbuf.ref
rusage time
.endc
