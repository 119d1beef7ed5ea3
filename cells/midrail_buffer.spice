* Mid-rail reference, filtered below the band, and two-stage Miller buffer with a boosted output stage
.subckt midrail_buffer VDDG VSS VDDR VPFIX BST BSTB PRECHARGE VCM FB

* divider, a third of VDDR
* A ratio of matched rhigh holds over process and temperature, so VCM keeps its DC level with
* the supply (0.36 V at 1.08 V, 0.44 V at 1.32 V). VDDR has its own switch, because the boost's
* drop across the VDDG header would put DIV 0.8 mV lower in CHARGE than in ON.
XRT1 VDDR RT VSS rhigh w=0.5u l=150u b=36 $ 18 MOhm a unit, 22 nA at 1.2 V: 12 MOhm from DIV charges REF within CHARGE
XRT2 RT DIV VSS rhigh w=0.5u l=150u b=36
XRB DIV VSS VSS rhigh w=0.5u l=150u b=36

* filter, corner near 0.1 Hz
* The pseudo-resistor's gate follows a replica diode on DIV, so its conductance is the replica's
* current scaled by W/L and stays near 5 pS over process and temperature. Every device on REF
* has thick oxide, since a thin gate leaks tens of femtoamps there at ff and 70 C.
XMBI VG VPFIX VDDG VDDG sg13_lv_pmos w=0.3u l=300u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ W/L 1/100 of the diode's: 0.1 nA, 1.5 mV on DIV
XMR VG VG DIV VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ replica, weak inversion
XMPR REF VG DIV VSS sg13_hv_nmos w=0.3u l=60u as=0.05p ad=0.05p ps=0.64u pd=0.64u $ W/L 1/200 of the replica: 0.13 to 0.25 TOhm
XMBY REF PRECHARGE DIV VSS sg13_hv_nmos w=0.6u l=0.45u as=0.1p ad=0.1p ps=1.54u pd=1.54u $ shorts the filter in CHARGE and power-down. Its drain junction leaks most of REF's 1 fA at 70 C, so it is no wider than REF's settling needs
XCREF REF VSS cap_cmim w=96.6u l=96.6u $ 14 pF, and 3.5 pF more from the pair's gate. 20 pF no longer settles within CHARGE at ss 0 C

* input pair and tail
* Thick oxide puts no gate current on REF. The wells sit on TAIL, which follows REF, because a
* well on VDDG couples a tenth of any supply ripple into REF through the gate's 1.4 pF to the
* well. W/L 200 keeps TAIL 0.25 V below VDDG at ss 0 C.
XMT TAIL VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=15.75u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ quarter length: 4 x IBIAS, the pair's shot noise halved in power
XMA X REF TAIL TAIL sg13_hv_pmos w=400u l=2u ng=40 as=68p ad=68p ps=480u pd=480u $ 800 um2, half the flicker of the thin-oxide 400 um2 pair; fingers of 10u
XMB D FB TAIL TAIL sg13_hv_pmos w=400u l=2u ng=40 as=68p ad=68p ps=480u pd=480u

* mirror load
* 343 um2 a side for flicker. The gate area on D sets the mirror pole, so Cc is 12 pF and the
* crossover stays near 5 kHz.
XMD1 D D D1 VSS sg13_lv_nmos w=2u l=57.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series: W/L 1/86 at 2 x IBIAS
XMD2 D1 D D2 VSS sg13_lv_nmos w=2u l=57.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 D2 D VSS VSS sg13_lv_nmos w=2u l=57.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMM1 X D M1 VSS sg13_lv_nmos w=2u l=57.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMM2 M1 D M2 VSS sg13_lv_nmos w=2u l=57.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMM3 M2 D VSS VSS sg13_lv_nmos w=2u l=57.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage
XML VCM VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=31.5u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ half length: 2 x IBIAS, since the pin takes no DC current
XMN1 VCM X N1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 1/20: X rests 50 mV below D. W/L 1/86 halves the phase margin with its gate on X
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
* forty times larger, and with the full Rz the local loop of XMNB, Cc and Rz has a gain of several tens.
* With a bare VCM pin it rings near 1 MHz and the buffer oscillates, so BST puts 400 kOhm
* across Rz while the boost current flows.
XRZ X Z VSS rhigh w=0.5u l=58u b=19 $ 3.5 MOhm, near 1/gm2 at half the output current
XMRZ X BST ZB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ under 7 kOhm on, and in normal mode its gate sits below its source
XRZB ZB Z VSS rhigh w=0.5u l=67u b=1 $ 400 kOhm
XCC Z VCM cap_cmim w=89.4u l=89.4u $ 12 pF

* estimated wire loads
XCW1 DIV VSS cparasitic c=20f
XCW2 RT VSS cparasitic c=10f
XCW11 VG VSS cparasitic c=2f
XCW3 TAIL VSS cparasitic c=5f
XCW4 X VSS cparasitic c=5f
XCW5 D VSS cparasitic c=3f
XCW6 Z VSS cparasitic c=2f
XCW7 PB2 VSS cparasitic c=2f
XCW8 NB1 VSS cparasitic c=2f
XCW9 VCM VSS cparasitic c=10f
XCW10 ZB VSS cparasitic c=2f
.ends midrail_buffer
