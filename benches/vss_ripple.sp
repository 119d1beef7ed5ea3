* vss_ripple: 50 Hz on the macro's VSS against the bench ground, OUT against VSS, input at VCM
.include ../cells/fusedlowpass.spice

* The digital side, the IBIAS reference and the front end sit on the bench ground, and the
* sampling capacitor on the macro's VSS, as a ground drop in the VSS line would leave them.
VDDA VDDA 0 {vdd}
VSSM VSSM 0 dc 0 ac 1
VDDD VDDD 0 {vdd_digital}
VON CTLON 0 {vdd_digital}
XBON BIAS_ON CTLON VDDD 0 sg13g2_buf_1
XREL RELEASE CTLON VDDD 0 sg13g2_buf_1
XBST BOOST 0 VDDD 0 sg13g2_buf_1
.include common/ibias.inc

XDUT VDDA VSSM IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass
XCL OUT VSSM cap_cmim w=25.8u l=25.8u

* front end referred to VCM
EREF NREF 0 VCM 0 1
RIN NREF IN 100k

.control
op
ac lin 1 50 50
let vss_rejection_50hz_db=-db(v(out)-v(vssm))
let vss_rejection_vcm_50hz_db=-db(v(out)-v(vcm))
print vss_rejection_50hz_db vss_rejection_vcm_50hz_db
rusage time
.endc
