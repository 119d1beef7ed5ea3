* psrr: VDDA to OUT at 50 Hz, input at VCM
.include common/macro_on.inc
VSIG NS NREF dc 0

.control
op
alter @vdda[acmag]=1
ac lin 1 50 50
let psrr_50hz_db=-db(v(out))
print psrr_50hz_db
rusage time
.endc
