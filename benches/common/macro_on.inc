* Macro in the ON state: static controls from kit buffers on VDDD, IBIAS, 1 pF load
* The deck defines VSIG from NREF (which follows VCM) to NS.
.include ../../cells/fusedlowpass.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd_digital}
VON CTLON 0 {vdd_digital}
XBON BIAS_ON CTLON VDDD 0 sg13g2_buf_1
XREL RELEASE CTLON VDDD 0 sg13g2_buf_1
XBST BOOST 0 VDDD 0 sg13g2_buf_1
.include ibias.inc

XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass
XCL OUT 0 cap_cmim w=25.8u l=25.8u

* input from VCM through the front end's 100 kOhm
EREF NREF 0 VCM 0 1
RIN NS IN 100k
