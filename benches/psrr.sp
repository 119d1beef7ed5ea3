* psrr: VDDA to OUT, and to OUT against VCM, at 50 Hz, input at VCM
.include common/macro_on.inc
VSIG NS NREF dc 0

.control
op
alter @vdda[acmag]=1
ac lin 1 50 50
let psrr_50hz_db=-db(v(out))

* the front end is referred to VCM too, so this is what the ADC sees across OUT and VCM
let psrr_vcm_50hz_db=-db(v(out)-v(vcm))
print psrr_50hz_db psrr_vcm_50hz_db
rusage time
.endc
