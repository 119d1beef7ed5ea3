* Mid-rail reference, a filtered third of the supply, and two-stage Miller buffer with a boosted output stage
.subckt midrail_buffer VDDG VSS VDDR VPFIX BST BSTB PRECHARGE VCM FB

* divider, a third of VDDR
* A ratio of matched rhigh holds over process and temperature, so VCM keeps its DC level with
* the supply (0.36 V at 1.08 V, 0.44 V at 1.32 V). VDDR has its own switch, because the boost's
* drop across the VDDG header would put DIV 0.8 mV lower in CHARGE than in ON.
XRT1 VDDR RT VSS rhigh w=0.5u l=150u b=24 $ 12 MOhm a unit, 33 nA at 1.2 V: 8.1 MOhm from DIV charges REF's 36 pF within CHARGE
XRT2 RT DIV VSS rhigh w=0.5u l=150u b=24
XRB DIV VSS VSS rhigh w=0.5u l=150u b=24

* filter
* The pseudo-resistor's gate follows a replica on DIV, so its conductance is the replica's
* current scaled by W/L. At ff and 70 C a diode-connected replica at picoamps sat at 5 mV of
* Vds, far out of saturation, and the conductance came out seven times high. A follower now
* lifts the replica's drain one Vgs above its gate.
* Any current that the gates leave on REF crosses this conductance and shifts REF off DIV,
* so the conductance is set from the bypass's and the pair's leakage at ff and 70 C.
XMBI RD VPFIX VDDG VDDG sg13_lv_pmos w=0.3u l=300u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ W/L 1/100 of the diode's: 0.1 nA
XMR1 RD VG DIV VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ replica, five units of the pseudo-resistor
XMR2 RD VG DIV VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR3 RD VG DIV VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR4 RD VG DIV VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR5 RD VG DIV VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF VDDG RD VG VSS sg13_lv_nmos w=1u l=50u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower, W/L 1/50 as the bias units, so its Vgs passes 4 UT
XMFS1 VG NB FS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit of the bias line
XMFS2 FS NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1 REF VG PR1 VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two units in series, 1.7 to 2.9 GOhm over the corners. Their gate current over their conductance grows as L squared
XMPR2 PR1 VG DIV VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBY REF PRECHARGE DIV VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ shorts the filter in CHARGE and power-down; minimum gate, since it leaks into DIV while on
XCREF REF VSS cap_cmim w=155u l=155u $ 36 pF

* NMOS bias line, half a unit of IBIAS
XMBN1 NBP VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ two of the fixed line's unit in series
XMBN2 NB VPFIX NBP VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u
XMNB1 NB NB NB1 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series: W/L 1/50
XMNB2 NB1 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, three units: the pair's two and the cascode diode's one
XMT1 TAIL NB T1 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 T1 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3 TAIL NB T3 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4 T3 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT5 TAIL NB T5 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT6 T5 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* NMOS, wide for its length, so that Vgs stays near 0.1 V or less at ff and 70 C, where the
* gate's channel current is small.
XMA XA REF TAIL VSS sg13_lv_nmos w=6u l=3.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 20 um2 for flicker
XMB DA FB TAIL VSS sg13_lv_nmos w=6u l=3.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cascodes
* The drain overlap of a thin gate leaks in proportion to W and steeply with the drain's
* height above the gate (-1.7 pA on REF at ff and 70 C with the drain at the mirror). The
* cascodes' gate sits a diode above TAIL, twenty times denser than they are, so the pair's
* drains sit about 0.1 V above TAIL and near REF.
XMCB1 VC VPFIX VCB VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ half a unit, as the bias line
XMCB2 VCB VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u
XMCD VC VC TAIL VSS sg13_lv_nmos w=0.6u l=12u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ W/L 1/20 of the cascodes'
XMCA X VC XA VSS sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCC D VC DA VSS sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* mirror load
XMD D D VDDG VDDG sg13_lv_pmos w=2u l=50u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 um2 for flicker
XMM X D VDDG VDDG sg13_lv_pmos w=2u l=50u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage
* The driver's flicker is divided by the first stage's gain, so its devices are small. Their
* channel charge comes from VCM as they turn on, and 600 um2 of driver pulled VCM 57 mV below VSS
* when the sequence restarted from a half-empty rail. At twice the load's current density X
* sits near 30 mV below D, which the first stage's gain takes to a fraction of a millivolt.
XMP1 VCM X VDDG VDDG sg13_lv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L of the load, at a sixteenth of its area
XMP2 VCM X VDDG VDDG sg13_lv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 VCM NB S1 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four units of the bias line
XMS2 S1 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 VCM NB S3 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 S3 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 VCM NB S5 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 S5 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 VCM NB S7 VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 S7 NB VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost, four times the output stage's current
* Whole units of the sink and the driver, as fingers, so X keeps its level when the boost ends.
* A boost of 1 uA from unmatched devices moved X by 50 mV, and VCM dipped 18 mV as BOOST fell.
XMSN1 VCM BST NB2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two short switches in series, so a long device is never the off one
XMSN2 NB2 BST NBB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBS1 NBB NB NBS VSS sg13_lv_nmos w=12u l=25u ng=12 as=2.2p ad=2.2p ps=28u pd=28u $ twelve bias units as fingers of 1u
XMBS2 NBS NB VSS VSS sg13_lv_nmos w=12u l=25u ng=12 as=2.2p ad=2.2p ps=28u pd=28u
XMSP1 PB1 BSTB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP2 PB2 BSTB PB1 VDDG sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB VCM X PB2 VDDG sg13_lv_pmos w=3u l=12.5u ng=6 as=0.6p ad=0.6p ps=8u pd=8u $ six driver units as fingers of 0.5u

* Miller compensation
* Rz near 1/gm2 of the normal mode cancels the right-half-plane zero. In boost gm2 is four
* times larger, so BSTB puts 400 kOhm across Rz while the boost current flows.
XRZ X Z VSS rhigh w=0.5u l=58u b=39 $ 7 MOhm: its zero, with Cc, lifts the margin at ff and 70 C from 49 to 64 degrees
XMRZ X BSTB ZB VDDG sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ X sits high, so the switch is a PMOS
XRZB ZB Z VSS rhigh w=0.5u l=67u b=1 $ 400 kOhm
XCC Z VCM cap_cmim w=63.2u l=63.2u $ 6 pF: twice the crossover of 12 pF, and so twice the buffer's own supply rejection at 50 Hz

* estimated wire loads
XCW1 DIV VSS cparasitic c=20f
XCW2 RT VSS cparasitic c=10f
XCW11 VG VSS cparasitic c=2f
XCW16 RD VSS cparasitic c=2f
XCW17 PR1 VSS cparasitic c=1f
XCW3 TAIL VSS cparasitic c=5f
XCW4 X VSS cparasitic c=5f
XCW5 D VSS cparasitic c=3f
XCW6 Z VSS cparasitic c=2f
XCW7 PB2 VSS cparasitic c=2f
XCW8 NBB VSS cparasitic c=2f
XCW9 VCM VSS cparasitic c=10f
XCW10 ZB VSS cparasitic c=2f
XCW12 NB VSS cparasitic c=3f
XCW13 VC VSS cparasitic c=3f
XCW14 XA VSS cparasitic c=2f
XCW15 DA VSS cparasitic c=2f
.ends midrail_buffer
