* ripple_record: 50 mV of 50 Hz on VDDA in the ON state, and the same record without it
.include ../cells/fusedlowpass.spice

.param ripple_amplitude=50m
.param ripple_frequency=50
.param ripple_start=40m
.param ripple_ramp=20m
.param record_stop=2.06
.csparam record_stop={record_stop}

* ripple on VDDA's DC, its amplitude ramped up over whole periods
* A sine that starts abruptly puts its first half-wave's charge into REF's filter, and the offset
* that this leaves on REF decays only with the filter's time constant. A ramp over whole periods
* carries no net charge. The envelope is a PWL source, whose corners are breakpoints, so the
* windows of fusedlowpass_measure.ripple_shift start exactly at the full amplitude.
VENVELOPE ENVELOPE 0 pwl(0 0 {ripple_start} 0 {ripple_start+ripple_ramp} 1)
BRIPPLE RIPPLE 0 V={ripple_amplitude}*v(envelope)*sin(2*pi*{ripple_frequency}*(time-{ripple_start}))
VDDA VDDA RIPPLE {vdd}

* ON state as in common/macro_on.inc
VDDD VDDD 0 {vdd_digital}
VON CTLON 0 {vdd_digital}
XBON BIAS_ON CTLON VDDD 0 sg13g2_buf_1
XREL RELEASE CTLON VDDD 0 sg13g2_buf_1
XBST BOOST 0 VDDD 0 sg13g2_buf_1
.include common/ibias.inc

XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass
XCL OUT 0 cap_cmim w=25.8u l=25.8u

* input at VCM through the front end's 100 kOhm
EREF NREF 0 VCM 0 1
RIN NREF IN 100k

.control
save out vcm xdut.xbuf.ref xdut.xbuf.div envelope
set wr_singlescale
set wr_vecnames

* steps of at most 0.2 ms, a hundred to the ripple's period
tran 0.1m $&record_stop 0 0.2m
wrdata ripple.dat out vcm xdut.xbuf.ref xdut.xbuf.div envelope
rusage time

alterparam ripple_amplitude=0
reset
tran 0.1m $&record_stop 0 0.2m
wrdata quiet.dat out vcm xdut.xbuf.ref xdut.xbuf.div envelope
rusage time
.endc
