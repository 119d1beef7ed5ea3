* netlist of two cells, each with a capacitor on a node named REF
.subckt midrail_buffer VDDG VSS VCM
XMA X REF TAIL TAIL sg13_hv_pmos w=400u l=2u
XCREF REF VSS cap_cmim w=96.6u l=96.6u
XCC Z VCM cap_cmim w=89.4u l=89.4u
.ends midrail_buffer
.subckt other VDDG VSS
XCREF REF VSS cap_cmim w=10u l=10u
.ends other
