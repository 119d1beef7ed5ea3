* overload: the input held off VCM for 50 ms from the ON state, then returned
.include common/macro_on.inc

* input step against VCM, swept over both signs by make overload
.param overload=0.3
.param overload_start=1m
.param overload_length=50m
.param overload_edge=10u
VSIG NS NREF pwl(0 0 {overload_start} 0 {overload_start+overload_edge} {overload}
+ {overload_start+overload_edge+overload_length} {overload} {overload_start+2*overload_edge+overload_length} 0)

.control
* settled output from the ON state's operating point
op
let settled=v(out)
save out ns nref
tran 1u 111m 0 50u
let drive=v(ns)-v(nref)
let target=0*v(out)+op1.settled
set wr_singlescale
set wr_vecnames
wrdata overload.dat out drive target
rusage time
.endc
