* Subthreshold gm-C biquad: four SCP followers, C1 = 2 C2
.subckt biquad_core VDDG VSS VTAIL IN VA VB VO

* followers, each with one gate on its own output
* XREP and XC2 copy VO onto VB, so that C2 hangs on a copy of the output and XOUT carries
* only the current of C1.
XIN VDDG VSS VTAIL IN VA VC scp_transconductor
XREP VDDG VSS VTAIL VO VC VSS scp_transconductor
XC2 VDDG VSS VTAIL VC VB VSS scp_transconductor
XOUT VDDG VSS VTAIL VA VO VSS scp_transconductor

* C1 = 300 pF from VO to ground, twelve 25 pF plates
XCA1 VO VSS cap_cmim w=129.1u l=129.1u $ 25 pF at 1.5 fF/um2; C1 and C2 set the noise floor, about 2 n kT/C a node
XCA2 VO VSS cap_cmim w=129.1u l=129.1u
XCA3 VO VSS cap_cmim w=129.1u l=129.1u
XCA4 VO VSS cap_cmim w=129.1u l=129.1u
XCA5 VO VSS cap_cmim w=129.1u l=129.1u
XCA6 VO VSS cap_cmim w=129.1u l=129.1u
XCA7 VO VSS cap_cmim w=129.1u l=129.1u
XCA8 VO VSS cap_cmim w=129.1u l=129.1u
XCA9 VO VSS cap_cmim w=129.1u l=129.1u
XCA10 VO VSS cap_cmim w=129.1u l=129.1u
XCA11 VO VSS cap_cmim w=129.1u l=129.1u
XCA12 VO VSS cap_cmim w=129.1u l=129.1u

* C2 = 150 pF from VA to VB, bottom plates on VB
XCB1 VA VB cap_cmim w=129.1u l=129.1u
XCB2 VA VB cap_cmim w=129.1u l=129.1u
XCB3 VA VB cap_cmim w=129.1u l=129.1u
XCB4 VA VB cap_cmim w=129.1u l=129.1u
XCB5 VA VB cap_cmim w=129.1u l=129.1u
XCB6 VA VB cap_cmim w=129.1u l=129.1u

* estimated wire loads
XCW1 VC VSS cparasitic c=10f
.ends biquad_core
