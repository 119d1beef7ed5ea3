* Reference with two thick-oxide devices, the case the device-set check must reject
.subckt thick_oxide_reference VDD VSS DIV REF VG
XMBI VG VPFIX VDD VDD sg13_lv_pmos w=0.3u l=300u
XMR VG VG DIV VSS sg13_hv_nmos w=10u l=1u
XMPR REF VG DIV VSS
+ sg13_hv_nmos w=0.3u l=60u
XMBY REF VG DIV VSS sg13_lv_nmos w=0.6u l=0.45u $ sg13_hv_nmos in a comment only
XMIR VDD VSS VG REF bias_mirror
XCREF REF VSS cap_cmim w=96.6u l=96.6u
.ends thick_oxide_reference
