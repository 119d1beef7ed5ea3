* Matched PMOS mirror at the top of the bias tree
.subckt bias_mirror VDDG IN OUT

XM0 IN IN VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ diode on IBIAS, same unit as the core tails
XM1 OUT IN VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ 1:1 copy, drawn common-centroid with XM0

XCW1 IN VDDG cparasitic c=3f
XCW2 OUT VDDG cparasitic c=3f
.ends bias_mirror
