* bias: tree and one transconductor at DC
.include ../cells/bias_tree.spice

VDD VDDG 0 {vdd}
.include common/ibias.inc
XTREE VDDG 0 IBIAS VTAIL VPFIX bias_tree
VTL VDDG VDDT 0
XDUT VDDT 0 VTAIL P O X scp_transconductor
VP P 0 0.4
VX X 0 0.4
BTEMP TK 0 V={temper+273.15}
RTEMP TK 0 1meg

.control
op
let ut=8.617333e-5*v(tk)
let itail=i(vtl)
let ibias_ratio=@n.xmbcc.nsg13_lv_nmos[ids]/(10e-9*v(tk)/300.15)
let slope_factor=@n.xdut.xma.nsg13_lv_pmos[ids]/(@n.xdut.xma.nsg13_lv_pmos[gm]*ut)
let sink_ratio_o=@n.xdut.xmoa1.nsg13_lv_nmos[ids]/@n.xdut.xma.nsg13_lv_pmos[ids]
let sink_ratio_x=@n.xdut.xmxb1.nsg13_lv_nmos[ids]/@n.xdut.xmd.nsg13_lv_pmos[ids]
let tail_na=itail*1e9
let offset_mv=(v(o)-v(p))*1000
let vtail_v=v(vtail)
let vpfix_v=v(vpfix)
print ibias_ratio slope_factor sink_ratio_o sink_ratio_x tail_na offset_mv vtail_v vpfix_v
rusage time
.endc
