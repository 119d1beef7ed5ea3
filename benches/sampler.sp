* sampler: OUT into an ADC sampler that resets its 1 pF to VSS before each acquisition
.include common/macro_on.inc
VSIG NS NREF dc 0
.param acquisition=20u

* sampler controls at 1 kS/s: reset for 10 us, then acquire until the sampling instant
* The bench's own 1 pF load stays on OUT, as the ADC's wiring would.
.param period=1m reset_width=10u
VRST RST 0 pulse(0 {vdd} {0.5m} 1n 1n {reset_width} {period})
VACQ ACQ 0 pulse(0 {vdd} {0.5m+reset_width+2n} 1n 1n {acquisition} {period})
VACQB ACQB 0 pulse({vdd} 0 {0.5m+reset_width+2n} 1n 1n {acquisition} {period})

* sampling gate and reset switch
XMSN OUT ACQ HOLD 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP OUT ACQB HOLD VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRS HOLD RST 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCS HOLD 0 cap_cmim w=25.8u l=25.8u

.control
save out hold
foreach time 2u 5u 10u 20u 50u 100u 200u
  alterparam acquisition=$time
  reset
  tran 0.2u 1.8m 0 1u

  * error of the second sample against OUT just before its acquisition
  meas tran out_before find v(out) at=1.499m
  let sample_time = 1.5m + 10u + 2n + $time
  meas tran held find v(hold) at=sample_time
  let error_{$time}_mv = (held - out_before)*1e3
  print error_{$time}_mv
end
rusage time
.endc
