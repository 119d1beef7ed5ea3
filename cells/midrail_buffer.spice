* Mid-rail reference and two-stage Miller buffer with a boosted output stage
.subckt midrail_buffer VDDG VSS VPFIX BST BSTB VCM FB

* reference divider, VDDG/3
* A ratio of matched rhigh holds over process and temperature, so VCM moves with the
* supply alone (0.36 V at 1.08 V, 0.44 V at 1.32 V). Any diode or PTAT level spreads more.
XRT1 VDDG RT VSS rhigh w=0.5u l=150u b=89 $ 44 MOhm a unit, 9 nA at 1.2 V, 29 MOhm seen from REF
XRT2 RT REF VSS rhigh w=0.5u l=150u b=89
XRB REF VSS VSS rhigh w=0.5u l=150u b=89

* input pair and tail
* The wells sit on VDDG, not on TAIL. A well on TAIL couples the 0.3 V step of the tail
* during precharge into REF, which then needs 0.2 ms to recover through 29 MOhm.
XMT TAIL VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=31.5u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ half the diode's length: 2 x IBIAS
XMA X REF TAIL VDDG sg13_lv_pmos w=20u l=20u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 400 um2 for flicker, fingers of 10u
XMB D FB TAIL VDDG sg13_lv_pmos w=20u l=20u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* mirror load
* Only 86 um2 a side, since the gate area on D sets the mirror pole, which must stay
* several times above the 5 kHz crossover.
XMD1 D D D1 VSS sg13_lv_nmos w=1u l=28.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series: W/L 1/86, Vgs 0.18 V at ff 70 C
XMD2 D1 D D2 VSS sg13_lv_nmos w=1u l=28.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 D2 D VSS VSS sg13_lv_nmos w=1u l=28.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM1 X D M1 VSS sg13_lv_nmos w=1u l=28.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM2 M1 D M2 VSS sg13_lv_nmos w=1u l=28.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM3 M2 D VSS VSS sg13_lv_nmos w=1u l=28.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
XML VCM VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=15.75u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ quarter length: 4 x IBIAS, within 3% of four units at every corner
XMN1 VCM X N1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 1/20 at 4x the mirror current, so X rests near D; Vgs 0.19 V at ff 70 C
XMN2 N1 X VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost, about 1 uA more in the output stage
XMSP1 PB1 BSTB VDDG VDDG sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two short switches in series, so the long device is never the off one
XMSP2 PB2 BSTB PB1 VDDG sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB VCM VPFIX PB2 VDDG sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 0.75 to 1 uA over the corners; fingers of 10u, since the model gives one wider finger less current
XMNB VCM X NB1 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sinks the boost current with X near its normal level
XMSN1 NB1 BST NB2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN2 NB2 BST VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller compensation
* Rz near 1/gm2 of the normal mode cancels the right-half-plane zero. In boost gm2 is about
* twenty times larger, and with 1.7 MOhm the local loop of XMNB, Cc and Rz has a gain near 35.
* With a bare VCM pin it rings near 1 MHz and the buffer oscillates, so BST puts 400 kOhm
* across Rz while the boost current flows.
XRZ X Z VSS rhigh w=0.5u l=58u b=9 $ 1.7 MOhm
XMRZ X BST ZB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ under 7 kOhm on, and in normal mode its gate sits below its source
XRZB ZB Z VSS rhigh w=0.5u l=67u b=1 $ 400 kOhm
XCC Z VCM cap_cmim w=75u l=75u $ 8.4 pF

* estimated wire loads
XCW1 REF VSS cparasitic c=20f
XCW2 RT VSS cparasitic c=20f
XCW3 TAIL VSS cparasitic c=5f
XCW4 X VSS cparasitic c=5f
XCW5 D VSS cparasitic c=3f
XCW6 Z VSS cparasitic c=2f
XCW7 PB2 VSS cparasitic c=2f
XCW8 NB1 VSS cparasitic c=2f
XCW9 VCM VSS cparasitic c=10f
XCW10 ZB VSS cparasitic c=2f
.ends midrail_buffer
