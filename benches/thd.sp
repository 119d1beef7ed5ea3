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
save v(out) v(in) v(xdut.va) v(xdut.vb) v(xdut.vo)
tran 20u 300m 0 50u
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(out) v(in)
* C1 and C2 of biquad_core; XOUT carries the current of C1, XIN, XREP and XC2 that of C2
let c1=295.4p
let c2=147.7p
let i_c1=abs(c1*deriv(v(xdut.vo)))
let i_c2=abs(c2*deriv(v(xdut.va)-v(xdut.vb)))
meas tran peak_c1 max i_c1 from=100m to=300m
meas tran peak_c2 max i_c2 from=100m to=300m
let peak_over_ceiling_xin=peak_c2/op1.ceiling
let peak_over_ceiling_xrep=peak_c2/op1.ceiling
let peak_over_ceiling_xc2=peak_c2/op1.ceiling
let peak_over_ceiling_xout=peak_c1/op1.ceiling
print peak_over_ceiling_xin peak_over_ceiling_xrep peak_over_ceiling_xc2 peak_over_ceiling_xout
rusage time
.endc
