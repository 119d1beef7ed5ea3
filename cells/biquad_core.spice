* Subthreshold gm-C biquad: four SCP followers, C1 = 2 C2
.subckt biquad_core VDDG VSS VTAIL IN VA VB VO

* followers, each with one gate on its own output
* XREP and XC2 copy VO onto VB, so that C2 hangs on a copy of the output and XOUT carries
* only the current of C1.
XIN VDDG VSS VTAIL IN VA VC scp_transconductor
XREP VDDG VSS VTAIL VO VC VSS scp_transconductor
XC2 VDDG VSS VTAIL VC VB VSS scp_transconductor
XOUT VDDG VSS VTAIL VA VO VSS scp_transconductor

* C1 = 295 pF from VO to ground, twelve 24.6 pF plates
XCA1 VO VSS cap_cmim w=128.1u l=128.1u $ 24.6 pF at 1.5 fF/um2, sized to centre the cutoff's corner and mismatch spread in 80 to 120 Hz
XCA2 VO VSS cap_cmim w=128.1u l=128.1u
XCA3 VO VSS cap_cmim w=128.1u l=128.1u
XCA4 VO VSS cap_cmim w=128.1u l=128.1u
XCA5 VO VSS cap_cmim w=128.1u l=128.1u
XCA6 VO VSS cap_cmim w=128.1u l=128.1u
XCA7 VO VSS cap_cmim w=128.1u l=128.1u
XCA8 VO VSS cap_cmim w=128.1u l=128.1u
XCA9 VO VSS cap_cmim w=128.1u l=128.1u
XCA10 VO VSS cap_cmim w=128.1u l=128.1u
XCA11 VO VSS cap_cmim w=128.1u l=128.1u
XCA12 VO VSS cap_cmim w=128.1u l=128.1u

* C2 = 148 pF from VA to VB, bottom plates on VB
XCB1 VA VB cap_cmim w=128.1u l=128.1u
XCB2 VA VB cap_cmim w=128.1u l=128.1u
XCB3 VA VB cap_cmim w=128.1u l=128.1u
XCB4 VA VB cap_cmim w=128.1u l=128.1u
XCB5 VA VB cap_cmim w=128.1u l=128.1u
XCB6 VA VB cap_cmim w=128.1u l=128.1u

* estimated wire loads
XCW1 VC VSS cparasitic c=10f
.ends biquad_core
