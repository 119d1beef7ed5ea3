* mirror_ratio: bias_mirror copy over its diode current on the PTAT reference

VDD VDDG 0 {vdd}

VIN IN REF 0
BREF REF 0 I={10n*(temper+273.15)/300.15}
XDUT VDDG 0 IN OUT bias_mirror

* The tree's cascode is the diode's twin, so it holds OUT at the diode's own voltage.
EOUT HOLD 0 IN 0 1
VOUT OUT HOLD 0

.control
op
let copy_ratio = i(vout) / i(vin)
print copy_ratio
rusage time
.endc
.end
