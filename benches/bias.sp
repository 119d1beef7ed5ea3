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

* Start the lines one Vsg below the supply. At ss, 1.32 V, 70 C every stepping method of the
* operating point failed from zero, and its transient fallback settled on a false state.
.nodeset v(vtail)={vdd-0.38} v(vpfix)={vdd-0.4}

BTEMP TK 0 V={temper+273.15}
RTEMP TK 0 1meg

.control
save all @n.xmbrc.nsg13_lv_nmos[ige] @n.xmbr.nsg13_lv_nmos[ige] @n.xmbcc.nsg13_lv_nmos[ige] @n.xmbc.nsg13_lv_nmos[ige]
op
let ut=8.617333e-5*v(tk)
let ideal=10e-9*v(tk)/300.15
let ibias_ratio=i(vib)/ideal
let tail_ratio=i(vtl)/ideal
let mirror_gates=@n.xmbrc.nsg13_lv_nmos[ige]+@n.xmbr.nsg13_lv_nmos[ige]+@n.xmbcc.nsg13_lv_nmos[ige]+@n.xmbc.nsg13_lv_nmos[ige]
let ibias_gate_percent=100*mirror_gates/ideal

* quad devices
* The gates on P and O leak out of the quad at ff and 70 C. Those on O are taken to
* equal those on P, which sit at the same level.
let gate=i(vp)
let quad=(i(vtl)-2*gate)/4
let sink_ratio_o=1-(i(vo)-gate)/quad
let sink_ratio_x=1-i(vx)/quad

let tail_na=i(vtl)*1e9
let gate_pa=gate*1e12
let vtail_v=v(vtail)
let vpfix_v=v(vpfix)
let ibias_v=v(ibias)

* the copy into the fixed line is exact when its drain NCOPY sits at the diode's VTAIL
let ncopy_offset_mv=1e3*(v(xtree.ncopy)-v(vtail))

* headroom of the bench's cascoded IBIAS sink: the smaller of its cascode's and its bottom
* device's Vds, less the 4 UT that a subthreshold drain needs to be saturated
let sink_cascode_vds_mv=1e3*(v(ibias)-v(nbc))
let sink_bottom_vds_mv=1e3*v(nbc)
let ibias_sink_headroom_mv=1e3*(v(nbc)-4*ut)
if sink_cascode_vds_mv < sink_bottom_vds_mv
  let ibias_sink_headroom_mv=1e3*(v(ibias)-v(nbc)-4*ut)
end

* steps of O for the slope factor
* Separate operating points, because the first point of a dc sweep from 0.3995 V
* converged to a wrong solution at ss, 1.08 V, 0 C.
alter vo dc=0.4005
op
let above=i(vo)
alter vo dc=0.3995
op
let below=i(vo)

* A step of O moves two of the four devices against the other two, so the output
* current changes by the gm of one device times the mean of 1 and the O sink ratio.
let gm_cell=(below-op2.above)/1e-3
let slope_factor=op1.quad*(1+op1.sink_ratio_o)/(2*gm_cell*op1.ut)
setplot op1
let slope_factor=op3.slope_factor
print ibias_ratio ibias_gate_percent tail_ratio slope_factor sink_ratio_o sink_ratio_x tail_na gate_pa vtail_v vpfix_v ibias_v ncopy_offset_mv ibias_sink_headroom_mv sink_cascode_vds_mv sink_bottom_vds_mv
rusage time
.endc
