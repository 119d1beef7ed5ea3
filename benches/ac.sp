* ac: cutoff of the whole macro in the ON state
.include common/macro_on.inc
VSIG NS NREF dc 0 ac 1

.control
op
ac dec 40 1 10k
let gain=db(v(out)/v(in))
meas ac passband_db find gain at=1
let edge=passband_db-3
meas ac cutoff_hz when gain=edge
meas ac gain_1khz_db find gain at=1k

* floor of the stop band: gate-capacitance feedthrough flattens it above 2 kHz
meas ac stopband_peak_db max gain from=1k to=10k
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain
rusage time
.endc
