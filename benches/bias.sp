* bias: tree and one transconductor at DC, from port currents and node voltages
.include ../cells/bias_tree.spice

VDD VDDG 0 {vdd}
.include common/ibias.inc
XTREE VDDG 0 IBIASP VTAIL VPFIX bias_tree
VIB IBIASP IBIAS 0

* transconductor with its own supply lead and every signal pin held
* O sits at the level of P, so the four devices of the quad share the tail evenly.
VTL VDDG VDDT 0
XDUT VDDT 0 VTAIL P O X scp_transconductor
VP P 0 0.4
VO O 0 0.4
VX X 0 0.4

BTEMP TK 0 V={temper+273.15}
RTEMP TK 0 1meg

.control
* step of O for the slope factor
save all @n.xmbrc.nsg13_lv_nmos[ige] @n.xmbr.nsg13_lv_nmos[ige] @n.xmbcc.nsg13_lv_nmos[ige] @n.xmbc.nsg13_lv_nmos[ige]
dc vo 0.3995 0.4005 0.0005
let ut=8.617333e-5*v(tk)[1]
let ideal=10e-9*v(tk)[1]/300.15
let ibias_ratio=i(vib)[1]/ideal
let tail_ratio=i(vtl)[1]/ideal
let mirror_gates=@n.xmbrc.nsg13_lv_nmos[ige][1]+@n.xmbr.nsg13_lv_nmos[ige][1]+@n.xmbcc.nsg13_lv_nmos[ige][1]+@n.xmbc.nsg13_lv_nmos[ige][1]
let ibias_gate_percent=100*mirror_gates/ideal

* quad devices
* The gates on P and O leak out of the quad at ff and 70 C. Those on O are taken to
* equal those on P, which sit at the same level.
let gate=i(vp)[1]
let quad=(i(vtl)[1]-2*gate)/4
let sink_ratio_o=1-(i(vo)[1]-gate)/quad
let sink_ratio_x=1-i(vx)[1]/quad

* A step of O moves two of the four devices against the other two, so the output
* current changes by the gm of one device times the mean of 1 and the O sink ratio.
let gm_cell=-(i(vo)[2]-i(vo)[0])/(v(o)[2]-v(o)[0])
let slope_factor=quad*(1+sink_ratio_o)/(2*gm_cell*ut)

let tail_na=i(vtl)[1]*1e9
let gate_pa=gate*1e12
let vtail_v=v(vtail)[1]
let vpfix_v=v(vpfix)[1]
let ibias_v=v(ibias)[1]
print ibias_ratio ibias_gate_percent tail_ratio slope_factor sink_ratio_o sink_ratio_x tail_na gate_pa vtail_v vpfix_v ibias_v
rusage time
.endc
