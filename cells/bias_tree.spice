* Bias tree: IBIAS reference, core tail line, fixed line for the buffer and follower
.subckt bias_tree VDDG VSS IBIAS VTAIL VPFIX

* reference: IBIAS through two stacked PMOS diodes
* The pin doubles as the cascode gate line.
XMIR VDDG VSS VPFIX NCOPY bias_mirror
XMP0C IBIAS IBIAS VPFIX VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ cascode diode: the pin sits one Vsg below VPFIX
XMP1C NCAS IBIAS NCOPY VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ cascode of the copy, same size, so NCOPY sits at VPFIX

* NMOS reference, stacked diodes so that the copy sees the same drain voltage
XMN1C NCAS NCAS NREF VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ cascode diode
XMN1A NREF NREF N1A VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ seven in series, W/L 1/200 as the sinks
XMN1B N1A NREF N1B VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN1D N1B NREF N1D VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN1E N1D NREF N1E VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN1F N1E NREF N1F VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN1G N1F NREF N1G VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN1H N1G NREF VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack

* core reference
XMN2C VTAIL NCAS N2 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ cascode, same size as XMN1C
XMN2A N2 NREF N2A VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ 1:1 with the reference stack
XMN2B N2A NREF N2B VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN2D N2B NREF N2D VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN2E N2D NREF N2E VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN2F N2E NREF N2F VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN2G N2F NREF N2G VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack
XMN2H N2G NREF VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ stack

* core tail line
XMPT VTAIL VTAIL VDDG VDDG sg13_lv_pmos w=8.64u l=63u as=2.94p ad=2.94p ps=17.96u pd=17.96u $ tails (W=18.9u) take 2.19 of its current, trimmed for 98 Hz

* estimated wire loads
XCW1 NCOPY VSS cparasitic c=2f
XCW2 NREF VSS cparasitic c=3f
XCW3 NCAS VSS cparasitic c=3f
XCW4 N2 VSS cparasitic c=2f
.ends bias_tree
