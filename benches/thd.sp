* thd: 70 mVrms at 20 Hz, steady state, and each follower's peak current over its tanh ceiling
.include common/macro_on.inc

* input rms amplitude, swept outside CI by make model-sweep
.param signal_rms=70m
VSIG NS NREF dc 0 sin(0 {signal_rms*sqrt(2)} 20)

.control
op
* tanh ceiling of a follower: half its tail
* A tail is four units of the mirror's diode, which carries the current of the tree's
* cascode diode, so the ceiling is that current. No device inside the core is probed.
let ceiling=@n.xdut.xtree.xmp0c.nsg13_lv_pmos[ids]
save v(out) v(in) v(xdut.va) v(xdut.vb) v(xdut.vo) v(xdut.xcore.vc)
tran 20u 300m 0 50u
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(out) v(in)
* C1 and C2 of biquad_core
* XIN's output VA and XC2's output VB hold only C2 besides gates, so each carries C2's current,
* and XOUT's output VO carries C1's. XREP's output VC holds no capacitor: it carries what XIN's
* complementary output sends there, so its peak is read from its own input error VO - VC,
* scaled by XC2's error VC - VB, since the two are the same device carrying C2's current.
let c1=295.4p
let c2=147.7p
let i_c1=abs(c1*deriv(v(xdut.vo)))
let i_c2=abs(c2*deriv(v(xdut.va)-v(xdut.vb)))
meas tran peak_c1 max i_c1 from=100m to=300m
meas tran peak_c2 max i_c2 from=100m to=300m
let error_rep=v(xdut.vo)-v(xdut.xcore.vc)
let error_c2=v(xdut.xcore.vc)-v(xdut.vb)
meas tran rep_high max error_rep from=100m to=300m
meas tran rep_low min error_rep from=100m to=300m
meas tran c2_high max error_c2 from=100m to=300m
meas tran c2_low min error_c2 from=100m to=300m
let peak_rep=peak_c2*(rep_high-rep_low)/(c2_high-c2_low)
let peak_over_ceiling_xin=peak_c2/op1.ceiling
let peak_over_ceiling_xrep=peak_rep/op1.ceiling
let peak_over_ceiling_xc2=peak_c2/op1.ceiling
let peak_over_ceiling_xout=peak_c1/op1.ceiling
print peak_over_ceiling_xin peak_over_ceiling_xrep peak_over_ceiling_xc2 peak_over_ceiling_xout
rusage time
.endc
