* Bias tree: IBIAS reference, core tail line, fixed line for the buffer and follower
.subckt bias_tree VDDG VSS IBIAS VTAIL VPFIX

* tail line
* The mirror's diode sits on VTAIL itself, so each core tail is a whole-unit copy of it
* with no NMOS leg between. IBIAS reaches the diode through a cascode diode, so the pin
* doubles as the cascode gate line one Vsg below VTAIL.
* The cascode pair is wide and short (W/L 20, against 0.1 for a unit) so that its Vsg is
* small and the pin leaves a cascoded sink room to stay saturated: at 2 um by 20 um the pin sat
* 0.23 V above VSS at ss, 1.08 V, 0 C, and the bench's sink left saturation. Two fingers of
* 7 um, 9.8 um2 of gate each device, a quarter of a unit's. The devices' drain junction and
* gate-drain overlap leak into NCAS with the supply at ff and 70 C, so the width is no more
* than the pin needs: 20 um by 1 um lifted the pin 4 mV more and cost 0.9 dB more of the
* rejection at fast_hot, and its model-bench operating points failed at ss, 0 C.
XMIR VDDG VSS VTAIL NCOPY bias_mirror
XMP0C IBIAS IBIAS VTAIL VDDG sg13_lv_pmos w=14u l=0.7u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ its gate current adds to the pin, not to a copy
XMP1C NCAS IBIAS NCOPY VDDG sg13_lv_pmos w=14u l=0.7u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ same device, so NCOPY sits at VTAIL

* NMOS reference, stacked diodes so that the copy sees the same drain voltage
XMN1C NCAS NCAS NREF VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ cascode diode
XMN1A NREF NREF N1A VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ seven in series, W/L 1/200 as the sinks
XMN1B N1A NREF N1B VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN1D N1B NREF N1D VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN1E N1D NREF N1E VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN1F N1E NREF N1F VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN1G N1F NREF N1G VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN1H N1G NREF VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u

* 1:1 copy into the VPFIX diode
XMN2C VPFIX NCAS N2 VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ cascode, same size as XMN1C
XMN2A N2 NREF N2A VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN2B N2A NREF N2B VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN2D N2B NREF N2D VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN2E N2D NREF N2E VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN2F N2E NREF N2F VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN2G N2F NREF N2G VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMN2H N2G NREF VSS VSS sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u

* fixed line for the buffer and follower
* Their current sources were sized against this device, and their 2300 um2 of gate
* no longer hangs on the tail line.
XMPF VPFIX VPFIX VDDG VDDG sg13_lv_pmos w=6.3u l=63u as=2.14p ad=2.14p ps=13.28u pd=13.28u

* estimated wire loads
XCW1 NCOPY VSS cparasitic c=2f
XCW2 NREF VSS cparasitic c=3f
XCW3 NCAS VSS cparasitic c=3f
XCW4 N2 VSS cparasitic c=2f
XCW5 VTAIL VSS cparasitic c=10f
.ends bias_tree
