* Supply header, precharge gates, power-down clamps and their VDDA drivers
.subckt switch_bank VDDA VSS BIAS_ON RELEASE BOOST VDDG VDDR BST BSTB PRECHARGE PRECHARGE_B VCM VPRE OUT VA VB VO

* Level shifters from VDDD to VDDA. The macro has no VDDD pin, so the complements
* of RELEASE and BOOST are made by inverters that take their supply from the
* BIAS_ON pin, which sits at VDDD whenever those two can be high. SLEEP resets
* both shifters in power-down. BIAS_ON itself has no such helper, so its shifter
* is reset through a stack with gates on VDDA and source on the pin. That stack
* conducts a fraction of a nanoamp while BIAS_ON is high and VDDD sits 0.24 V
* below VDDA at ff 70 C, and nothing in any other case.

* BIAS_ON shifter
XMBA1 BIAS_LO BIAS_ON BIAS_SA VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width: off in power-down
XMBA2 BIAS_SA BIAS_ON VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBB1 BIAS_HI VDDA BIAS_SB1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ three in series: 0.36 nA with the pin 0.24 V below VDDA at ff 70 C, one alone takes 1.3 nA
XMBB2 BIAS_SB1 VDDA BIAS_SB2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBB3 BIAS_SB2 VDDA BIAS_ON VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBP1 BIAS_PL BIAS_HI VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ short: on in power-down, least gate area
XMBP2 BIAS_LO BIAS_HI BIAS_PL VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBP3 BIAS_PH BIAS_LO VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L 0.5u: off in power-down, leaks 15x less than L 0.13u
XMBP4 BIAS_HI BIAS_LO BIAS_PH VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* complements at VDDD
XMRIP RELEASE_N RELEASE BIAS_ON BIAS_ON sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ own well on the pin
XMRIN RELEASE_N RELEASE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXIP BOOST_N BOOST BIAS_ON BIAS_ON sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXIN BOOST_N BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* RELEASE shifter
XMRA1 RELEASE_LO RELEASE RELEASE_SA VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRA2 RELEASE_SA RELEASE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRB1 RELEASE_HI RELEASE_N RELEASE_SB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRB2 RELEASE_SB RELEASE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRC1 RELEASE_HI SLEEP RELEASE_SC VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRC2 RELEASE_SC SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRP1 RELEASE_PL RELEASE_HI VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRP2 RELEASE_LO RELEASE_HI RELEASE_PL VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRP3 RELEASE_PH RELEASE_LO VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRP4 RELEASE_HI RELEASE_LO RELEASE_PH VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BOOST shifter
XMXA1 BOOST_LO BOOST BOOST_SA VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXA2 BOOST_SA BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXB1 BOOST_HI BOOST_N BOOST_SB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXB2 BOOST_SB BOOST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXC1 BOOST_HI SLEEP BOOST_SC VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXC2 BOOST_SC SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXP1 BOOST_PL BOOST_HI VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXP2 BOOST_LO BOOST_HI BOOST_PL VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXP3 BOOST_PH BOOST_LO VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXP4 BOOST_HI BOOST_LO BOOST_PH VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SLEEP, high in power-down
* Inverters are two-high stacks. A PMOS that is off in power-down has L 0.5u,
* one that is on keeps the least gate area, since its gate oxide leaks.
XMSP1 SLEEP_P BIAS_HI VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ on in power-down
XMSP2 SLEEP BIAS_HI SLEEP_P VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN2 SLEEP BIAS_HI SLEEP_N VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off in power-down
XMSN1 SLEEP_N BIAS_HI VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PRECHARGE, high while RELEASE is low
XMPP1 PRECHARGE_P RELEASE_HI VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPP2 PRECHARGE RELEASE_HI PRECHARGE_P VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPN2 PRECHARGE RELEASE_HI PRECHARGE_N VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPN1 PRECHARGE_N RELEASE_HI VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PRECHARGE_B
XMQP1 PRECHARGE_BP RELEASE_LO VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off in power-down
XMQP2 PRECHARGE_B RELEASE_LO PRECHARGE_BP VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQN2 PRECHARGE_B RELEASE_LO PRECHARGE_BN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQN1 PRECHARGE_BN RELEASE_LO VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BST
XMTP1 BST_P BOOST_LO VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP2 BST BOOST_LO BST_P VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN2 BST BOOST_LO BST_N VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN1 BST_N BOOST_LO VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BSTB
XMUP1 BSTB_P BOOST_HI VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUP2 BSTB BOOST_HI BSTB_P VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN2 BSTB BOOST_HI BSTB_N VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN1 BSTB_N BOOST_HI VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* VDDG header
XMH1 HEADER SLEEP VDDA VDDA sg13_lv_pmos w=7u l=0.4u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ two in series: 8.4 mV at 3.7 uA at ss 70 C, the most boost has drawn, and 0.6 nA off at ff 70 C. L 0.4u leaks least for a given drop
XMH2 VDDG SLEEP HEADER VDDA sg13_lv_pmos w=7u l=0.4u as=2.38p ad=2.38p ps=14.68u pd=14.68u
* VDDR header, the reference divider's own supply
* It carries the divider's 22 nA alone, so the boost's current never moves the ratio.
* The divider pulls VDDR to VSS in power-down.
XMR1 HEADER_R SLEEP VDDA VDDA sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two in series as the main header: 2 uV of drop, 0.04 nA off at ff 70 C
XMR2 VDDR SLEEP HEADER_R VDDA sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VDDG pull-down: with the header off, every node of the gated blocks would float on
* femtoamp leakage, and at ss 0 C the operating point of power-down did not converge
* The resistor and the rail capacitor slow VDDG's fall at power-down to tens of microseconds.
* The bare stack emptied the rail in 0.1 us, and the gates and wells on it kicked VCM to -62 mV.
XRDG VDDG VDDG_R VSS rhigh w=0.5u l=150u b=19 $ 10 MOhm: 6 mV on VDDG from the header's 0.6 nA off at ff 70 C
XCDG VDDG VSS cap_cmim w=115u l=115u $ 20 pF: the gated blocks' 0.2 uA then empty the rail in about 0.1 ms
XMDG1 VDDG_R SLEEP VDDG_D VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum area: its gate oxide leaks while on, and it only holds leakage
XMDG2 VDDG_D SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series: off while the macro runs

* power-down clamps
XMCV1 VCM SLEEP CLAMP_V VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum area: gate oxide leaks while on
XMCV2 CLAMP_V SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCO1 OUT SLEEP CLAMP_O VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCO2 CLAMP_O SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* VA, VB and VO empty through the precharge clamp at power-down. Through the bare clamp they fell
* in microseconds and pulled IN, which only the front end's 100 kOhm holds, 24 mV below VSS
* through XIN's gates, so the clamp has a resistor in series.
XRCP VPRE CLAMP_R VSS rhigh w=0.5u l=150u b=1 $ 1 MOhm: C1 and C2 empty in about 0.5 ms
XMCP1 CLAMP_R SLEEP CLAMP_P VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds VA, VB and VO through the gates
XMCP2 CLAMP_P SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* precharge gates
* The PMOS wells sit on VDDG, so their junctions carry no bias in power-down.
* Gate tunneling of the NMOS at VDDA is the largest single power-down current.
XMGAN VA PRECHARGE VPRE VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.2 kOhm at tt, 7.3 kOhm at ss 0 C (node at 0.4 V), 0.28 nA of gate leakage in power-down at ff 70 C
XMGAP VA PRECHARGE_B VPRE VDDG sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small: barely on at 0.4 V, and its junctions leak into the node
* VB's gate stays open during CHARGE. XC2 then charges C2 to the core's own offset from VO,
* 17 mV at fast_hot_wcs, which a shared precharge level would leave for the filter to settle.
XMGBN VB SLEEP VPRE VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds VB at VSS in power-down only
XMGON VO PRECHARGE VPRE VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGOP VO PRECHARGE_B VPRE VDDG sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
XCW1 BIAS_HI VSS cparasitic c=2f
XCW2 BIAS_LO VSS cparasitic c=2f
XCW3 RELEASE_HI VSS cparasitic c=2f
XCW4 RELEASE_LO VSS cparasitic c=2f
XCW5 BOOST_HI VSS cparasitic c=2f
XCW6 BOOST_LO VSS cparasitic c=2f
XCW7 SLEEP VSS cparasitic c=10f
XCW8 PRECHARGE VSS cparasitic c=10f
XCW9 PRECHARGE_B VSS cparasitic c=10f
XCW10 HEADER VSS cparasitic c=2f
XCW11 HEADER_R VSS cparasitic c=1f
XCW12 VDDR VSS cparasitic c=5f
.ends switch_bank
