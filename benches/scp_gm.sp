* scp_gm: transconductance of one transconductor at the bias tree's tail current

VDD VDDG 0 {vdd}

* tail gate from a bench diode of two units on the PTAT reference, so the tail runs at 2 x 10 nA at 27 C
BREF VTAIL 0 I={10n*(temper+273.15)/300.15}
XMD1 VTAIL VTAIL VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 VTAIL VTAIL VDDG VDDG sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XDUT VDDG 0 VTAIL P O X scp_transconductor
VP P 0 0.4
VO O 0 0.4
VX X 0 0.4

.control
dc VP 0.399 0.401 0.002
let gm_ns = (i(vo)[1] - i(vo)[0]) / 0.002 * 1e9
print gm_ns
rusage time
.endc
.end
