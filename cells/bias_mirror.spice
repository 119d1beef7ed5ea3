* Matched PMOS mirror at the top of the bias tree
.subckt bias_mirror VDDG VSS IN OUT
* VSS reaches only the drawn substrate tie, no device here

* diode on IBIAS and its 1:1 copy, two units each, drawn common-centroid
XM0A IN IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit device of the tails, W/L 0.1 keeps Vsg near 4 UT above Vth
XM0B IN IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XM1A OUT IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy, same unit
XM1B OUT IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
.ends bias_mirror
