* offset: V(OUT) minus V(VCM), untrimmed
.include common/macro_on.inc
VSIG NS NREF dc 0

.control
op
let output_offset_mv=(v(out)-v(vcm))*1000
let core_offset_mv=(v(xdut.vo)-v(vcm))*1000
print output_offset_mv core_offset_mv
rusage time
.endc
