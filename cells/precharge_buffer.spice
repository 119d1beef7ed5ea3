* Precharge buffer: a gated unity-gain copy of IN for C1 and C2 during CHARGE
.subckt precharge_buffer VDDG VSS VPFIX BSTB PRECHARGE PRECHARGE_B IN OUT FB

* tail, on only while BOOST is high and RELEASE low
* PRECHARGE_B is low in power-down, so that switch sits on top with no gate voltage. BSTB is
* at VDDA there, and its switch is kept small because its gate oxide then leaks.
XMSP PS PRECHARGE_B VDDG VDDG sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB PT BSTB PS VDDG sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.07 um2 of gate, about 30 pA at 1.32 V, ff 70 C in power-down
XMT TAIL VPFIX PT VDDG sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ same device as the buffer's boost, 0.75 to 1 uA: 300 pF slews 0.4 V in under 0.2 ms

* input pair, no DC current from IN
* Wells on VDDG, as in the mid-rail buffer, so that the tail's step at turn-on stays off IN.
XMA D IN TAIL VDDG sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 200 um2 for offset; 2 pF on IN recovers through 100 kOhm in a microsecond
XMB OUT FB TAIL VDDG sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ FB is tied to OUT at the top level

* cascoded mirror load
* The cascode holds the copy's drain at the diode's own Vds, so the copy does not
* depend on where OUT sits in the input range. A plain mirror left 4 to 11 mV of offset.
XMD DC DC VSS VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 100 um2 for offset
XMDC D D DC VSS sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMM MC DC VSS VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMMC MO D MC VSS sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ output floor one Vgs plus 0.1 V

* mirror off and OUT held at IN outside CHARGE
* With OUT left to the mirror's leakage it fell to 5 mV after RELEASE, and the off gates then
* drew enough from VA, VB and VO to move the core's operating point by several millivolts.
* Held at IN, the gates see only the followers' offsets.
XMOFF D PRECHARGE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum area: on in the ON state, where its gate oxide leaks
XMOFFC DC PRECHARGE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ both mirror devices off, so their stack leaks little into OUT
XMSO OUT PRECHARGE MO VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the off mirror leaks 10 nA at ff 70 C, which the hold switch would draw from IN; 0.13 nA of gate leakage in power-down
XMHOLD OUT PRECHARGE_B IN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off in power-down and during CHARGE

* estimated wire loads
XCW1 TAIL VSS cparasitic c=5f
XCW2 D VSS cparasitic c=3f
XCW6 DC VSS cparasitic c=2f
XCW7 MC VSS cparasitic c=2f
XCW8 MO VSS cparasitic c=2f
XCW3 OUT VSS cparasitic c=20f
XCW4 PS VSS cparasitic c=2f
XCW5 PT VSS cparasitic c=2f
.ends precharge_buffer
