* enable_drop: EN low for one clock period in SETTLE, then high again, with the sequencer co-simulated
.include ../cells/fusedlowpass.spice
.param enable_time=1m

* SETTLE runs from 4.5 to 10.7 ms. EN is low for one clock period from 5 ms.
.param drop_time=5m
.param drop_length={1/32768}

* READY rises at cycle 482 (14.7 ms), 9.67 ms after the second edge. The clock stops at cycle
* 494 and the record at 16 ms.
.param clock_cycles=494

VDDA VDDA 0 {vdd}
.include common/ibias.inc
.include common/sequencer.inc
XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass

* input at VCM through the front end's resistance
EIN IN_CM 0 VCM 0 1
RIN IN_CM IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

* The sequencer include owns EN's source, so the drop is 1 S from EN to VSS, against its 1 kOhm.
VDROPS DROPS 0 pwl(0 0 {drop_time} 0 {drop_time+5n} 1 {drop_time+drop_length} 1 {drop_time+drop_length+5n} 0)
BDROP EN 0 I=v(DROPS)*v(EN)

* control pins' holds, 1 Ohm in the DC solve of the ON state, which runs on its own
RHOLDBIAS BIAS_ON VDDD 1e12
RHOLDRELEASE RELEASE VDDD 1e12
RHOLDBOOST BOOST 0 1e12

.control
save vdda ibias in out vcm bias_on release boost en ready xdut.vddg
tran 1u 16m 0 7u
set wr_singlescale
set wr_vecnames
wrdata enable_drop.dat vdda ibias in out vcm bias_on release boost en ready xdut.vddg
rusage time
.endc
