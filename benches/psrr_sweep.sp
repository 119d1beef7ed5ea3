* psrr_sweep: VDDA to OUT from 1 Hz to 1 MHz, against VSS and against VCM, input at VCM
.include common/macro_on.inc
VSIG NS NREF dc 0

.control
op
alter @vdda[acmag]=1

* curve, 20 points a decade
ac dec 20 1 1meg
let psrr_db=-db(v(out))
let psrr_vcm_db=-db(v(out)-v(vcm))
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.dat psrr_db psrr_vcm_db

* worst point of the grid and its frequency
let hz=real(frequency)
let psrr_worst_db=vecmin(psrr_db)
let psrr_worst_hz=vecmax(hz*(psrr_db le psrr_worst_db))
let psrr_vcm_worst_db=vecmin(psrr_vcm_db)
let psrr_vcm_worst_hz=vecmax(hz*(psrr_vcm_db le psrr_vcm_worst_db))
print psrr_worst_db psrr_worst_hz psrr_vcm_worst_db psrr_vcm_worst_hz

* Each spot frequency has an analysis of its own, because 50 Hz is no point of the grid and
* the grid's last point can fall a rounding short of 1 MHz.
ac lin 1 1 1
let psrr_1hz_db=-db(v(out))
let psrr_vcm_1hz_db=-db(v(out)-v(vcm))
print psrr_1hz_db psrr_vcm_1hz_db

ac lin 1 50 50
let psrr_50hz_db=-db(v(out))
let psrr_vcm_50hz_db=-db(v(out)-v(vcm))
print psrr_50hz_db psrr_vcm_50hz_db

ac lin 1 1k 1k
let psrr_1khz_db=-db(v(out))
let psrr_vcm_1khz_db=-db(v(out)-v(vcm))
print psrr_1khz_db psrr_vcm_1khz_db

ac lin 1 1meg 1meg
let psrr_1mhz_db=-db(v(out))
let psrr_vcm_1mhz_db=-db(v(out)-v(vcm))
print psrr_1mhz_db psrr_vcm_1mhz_db
rusage time
.endc
