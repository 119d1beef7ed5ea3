* PMOS source-coupled follower with mirror loads and a complementary output
.subckt scp_transconductor VDDG VSS VTAIL P O X

* tail, four units of the bias mirror's diode in parallel: 2 x its current
* Gate area on the tail line is kept small, since its gate current at ff and 70 C
* comes out of the diode. The tail noise cancels at O and X.
XMT1 T VTAIL VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit W 2u, L 20u, one finger
XMT2 T VTAIL VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3 T VTAIL VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 T VTAIL VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* source-coupled quad in two pairs, wells on the common source
XMA NA P T T sg13_lv_pmos w=8u l=80u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 640 um2 each for flicker, W/L 1/10 keeps the diode side saturated at ff 70 C
XMB O O T T sg13_lv_pmos w=8u l=80u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gate on its own output
XMC X P T T sg13_lv_pmos w=8u l=80u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ complementary output, source side
XMD NB O T T sg13_lv_pmos w=8u l=80u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ complementary output, sink side

* mirror of the free drain into O
XMNA1 NA NA SA1 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ mirror diode: seven in series, W/L 1/200 keeps Vgs >= 4 UT at ff 70 C
XMNA2 SA1 NA SA2 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNA3 SA2 NA SA3 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNA4 SA3 NA SA4 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNA5 SA4 NA SA5 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNA6 SA5 NA SA6 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNA7 SA6 NA VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMOA1 O NA SO1 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ sink at O, copy of the free drain, so the tail and its noise cancel
XMOA2 SO1 NA SO2 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMOA3 SO2 NA SO3 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMOA4 SO3 NA SO4 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMOA5 SO4 NA SO5 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMOA6 SO5 NA SO6 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMOA7 SO6 NA VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack

* mirror of the second O-side device into X
XMNB1 NB NB SB1 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ mirror diode of the complementary output
XMNB2 SB1 NB SB2 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNB3 SB2 NB SB3 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNB4 SB3 NB SB4 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNB5 SB4 NB SB5 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNB6 SB5 NB SB6 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMNB7 SB6 NB VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMXB1 X NB SX1 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ sink at X
XMXB2 SX1 NB SX2 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMXB3 SX2 NB SX3 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMXB4 SX3 NB SX4 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMXB5 SX4 NB SX5 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMXB6 SX5 NB SX6 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMXB7 SX6 NB VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
.ends scp_transconductor
