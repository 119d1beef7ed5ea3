* Matched PMOS mirror at the top of the bias tree
.subckt bias_mirror VDDG VSS IN OUT
* VSS reaches only the drawn substrate tie, no device here

* unit device: W 2u, L 20u, one finger, the same as every core tail unit
* Diode and copy are two units each, drawn ABBA, so a 1:1 copy and a tail of
* four units (2 x the diode current) are whole ratios of one device.

* diode on the tail line
XMD1 IN IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.35 mV of Vt sigma a unit
XMD2 IN IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1:1 copy
XMC1 OUT IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 OUT IN VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_mirror
