* Output source follower into the ADC sampling capacitor
.subckt output_follower VDDG VSS VPFIX IN OUT

* current source, four units of the VPFIX diode
XMC1 OUT VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ same unit as the diode, 4 x IBIAS in all
XMC2 OUT VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u
XMC3 OUT VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u
XMC4 OUT VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u

* follower, own well on OUT
* Fingers of 10u: the model gives a single finger wider than about 20u a higher
* threshold, which would raise OUT toward the current source's ceiling.
XMF VSS IN OUT OUT sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=81.4u pd=81.4u $ 400 um2 for flicker, Vsg 0.33 V at ss 0 C, gate currents of source and drain cancel to a few pA

* estimated wire loads
XCW1 OUT VSS cparasitic c=5f
XCW2 IN VSS cparasitic c=2f
.ends output_follower
