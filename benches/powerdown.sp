* powerdown: VDDA current of the whole macro with every control low
.include ../cells/fusedlowpass.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd_digital}
.include common/ibias.inc

* sequencer in OFF, through kit buffers on VDDD
XBBIAS BIAS_ON 0 VDDD 0 sg13g2_buf_1
XBRELEASE RELEASE 0 VDDD 0 sg13g2_buf_1
XBBOOST BOOST 0 VDDD 0 sg13g2_buf_1

XDUT VDDA 0 IBIAS IN OUT VCM BIAS_ON RELEASE BOOST fusedlowpass
RIN VCM IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
* Terminal currents of the switch bank's devices on VDDA give the split. The
* model reports PMOS terminal currents with the sign reversed, so a PMOS that
* draws from VDDA reads negative.
save vdda#branch
save @n.xdut.xsw.xmh1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmh1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmsp1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmsp1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmpp1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmpp1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmqp1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmqp1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmtp1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmtp1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmup1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmup1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmbp1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmbp1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmbp3.nsg13_lv_pmos[ise] @n.xdut.xsw.xmbp3.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmrp1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmrp1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmrp3.nsg13_lv_pmos[ise] @n.xdut.xsw.xmrp3.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmxp1.nsg13_lv_pmos[ise] @n.xdut.xsw.xmxp1.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmxp3.nsg13_lv_pmos[ise] @n.xdut.xsw.xmxp3.nsg13_lv_pmos[ibe]
save @n.xdut.xsw.xmbb1.nsg13_lv_nmos[ige] @n.xdut.xsw.xmbb2.nsg13_lv_nmos[ige] @n.xdut.xsw.xmbb3.nsg13_lv_nmos[ige]
save v(vdda) v(xdut.xsw.sleep) v(xdut.precharge) v(xdut.bst) v(vcm) v(out) v(xdut.vpre)
tran 20u 4m

let total = -vdda#branch*1e9
let header = -(@n.xdut.xsw.xmh1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmh1.nsg13_lv_pmos[ibe])*1e9
let sleep = -(@n.xdut.xsw.xmsp1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmsp1.nsg13_lv_pmos[ibe])*1e9
let precharge = -(@n.xdut.xsw.xmpp1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmpp1.nsg13_lv_pmos[ibe] + @n.xdut.xsw.xmqp1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmqp1.nsg13_lv_pmos[ibe])*1e9
let boost = -(@n.xdut.xsw.xmtp1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmtp1.nsg13_lv_pmos[ibe] + @n.xdut.xsw.xmup1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmup1.nsg13_lv_pmos[ibe])*1e9
let shift_bias = -(@n.xdut.xsw.xmbp1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmbp1.nsg13_lv_pmos[ibe] + @n.xdut.xsw.xmbp3.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmbp3.nsg13_lv_pmos[ibe])*1e9
let shift_bias = shift_bias + (@n.xdut.xsw.xmbb1.nsg13_lv_nmos[ige] + @n.xdut.xsw.xmbb2.nsg13_lv_nmos[ige] + @n.xdut.xsw.xmbb3.nsg13_lv_nmos[ige])*1e9
let shift_release = -(@n.xdut.xsw.xmrp1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmrp1.nsg13_lv_pmos[ibe] + @n.xdut.xsw.xmrp3.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmrp3.nsg13_lv_pmos[ibe])*1e9
let shift_boost = -(@n.xdut.xsw.xmxp1.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmxp1.nsg13_lv_pmos[ibe] + @n.xdut.xsw.xmxp3.nsg13_lv_pmos[ise] + @n.xdut.xsw.xmxp3.nsg13_lv_pmos[ibe])*1e9
let shifters = shift_bias + shift_release + shift_boost
let rest = total - header - sleep - precharge - boost - shifters

* controls must be in the OFF state, and VCM, OUT and the precharge node held at VSS
meas tran vdda_v avg v(vdda) from=2m to=4m
meas tran sleep_v avg v(xdut.xsw.sleep) from=2m to=4m
meas tran precharge_v avg v(xdut.precharge) from=2m to=4m
meas tran bst_v avg v(xdut.bst) from=2m to=4m
meas tran vcm_v avg v(vcm) from=2m to=4m
meas tran out_v avg v(out) from=2m to=4m
meas tran vpre_v avg v(xdut.vpre) from=2m to=4m
let vcm_mv = vcm_v*1e3
let out_mv = out_v*1e3
let vpre_mv = vpre_v*1e3
print vcm_mv out_mv vpre_mv

* average over the second half, and the drift against the first half
meas tran second_half_na avg total from=2m to=4m
meas tran first_half_na avg total from=0 to=2m
meas tran header_na avg header from=2m to=4m
meas tran precharge_drive_na avg precharge from=2m to=4m
meas tran sleep_drive_na avg sleep from=2m to=4m
meas tran boost_drive_na avg boost from=2m to=4m
meas tran shifters_na avg shifters from=2m to=4m
meas tran other_na avg rest from=2m to=4m
let powerdown_drift_na = second_half_na - first_half_na
print powerdown_drift_na

* The figure is left out unless the macro is really off, so the row fails.
if sleep_v > 0.95*vdda_v & precharge_v > 0.95*vdda_v & bst_v < 0.05*vdda_v & abs(vcm_mv) < 10 & abs(out_mv) < 10 & abs(vpre_mv) < 10
  let powerdown_current_na = second_half_na
  print powerdown_current_na
else
  echo powerdown: the controls or the clamped nodes are not in the OFF state
end
rusage time
.endc
