* fusedlowpass: the analog macro
.include bias_tree.spice
.include biquad_core.spice

.subckt fusedlowpass VDDA VSS IBIAS IN OUT VCM BIAS_ON RELEASE BOOST
XSW VDDA VSS BIAS_ON RELEASE BOOST VDDG VDDR BST BSTB PRECHARGE PRECHARGE_B VCM VPRE OUT VA VB VO switch_bank
XTREE VDDG VSS IBIAS VTAIL VPFIX bias_tree
XCORE VDDG VSS VTAIL IN VA VB VO biquad_core
XBUF VDDG VSS VDDR VPFIX BST BSTB PRECHARGE VCM VCM midrail_buffer
XPRE VDDG VSS VPFIX BSTB PRECHARGE PRECHARGE_B IN VPRE VPRE precharge_buffer
XFOL VDDG VSS VPFIX VO OUT output_follower
.ends fusedlowpass
