* power: VDDA power of the whole macro in the ON state, IBIAS included
.include common/macro_on.inc
VSIG NS NREF 0

.control
* Currents come from terminal currents of the header, the follower's sources and the
* bench's IBIAS sink. The model reports PMOS terminal currents with the sign
* reversed, so a PMOS that feeds its drain reads positive there.
save v(vdda) v(xdut.vddg) v(vcm) v(out) vdda#branch
save @n.xdut.xsw.xmh2.nsg13_lv_pmos[ide] @n.xmbcc.nsg13_lv_nmos[ide]
save @n.xdut.xfol.xmc1.nsg13_lv_pmos[ide] @n.xdut.xfol.xmc2.nsg13_lv_pmos[ide]
save @n.xdut.xfol.xmc3.nsg13_lv_pmos[ide] @n.xdut.xfol.xmc4.nsg13_lv_pmos[ide]
tran 20u 10m

let total = -vdda#branch*1e9
let vddg = @n.xdut.xsw.xmh2.nsg13_lv_pmos[ide]*1e9
let follower = (@n.xdut.xfol.xmc1.nsg13_lv_pmos[ide] + @n.xdut.xfol.xmc2.nsg13_lv_pmos[ide] + @n.xdut.xfol.xmc3.nsg13_lv_pmos[ide] + @n.xdut.xfol.xmc4.nsg13_lv_pmos[ide])*1e9
let ibias = @n.xmbcc.nsg13_lv_nmos[ide]*1e9
let switches = total - vddg
let rest = vddg - follower

* average over the second half, and the drift against the first half
meas tran vdda_v avg v(vdda) from=5m to=10m
meas tran second_half_na avg total from=5m to=10m
meas tran first_half_na avg total from=0 to=5m
meas tran vddg_na avg vddg from=5m to=10m
meas tran output_follower_na avg follower from=5m to=10m
meas tran switch_bank_na avg switches from=5m to=10m
meas tran ibias_na avg ibias from=5m to=10m
meas tran tree_core_buffer_na avg rest from=5m to=10m
meas tran vddg_v avg v(xdut.vddg) from=5m to=10m
meas tran vcm_v avg v(vcm) from=5m to=10m
meas tran out_v avg v(out) from=5m to=10m
let header_drop_mv = (vdda_v - vddg_v)*1e3
let power_drift_na = second_half_na - first_half_na
print header_drop_mv power_drift_na

* The figure is left out unless the macro is really on, so the row fails.
if header_drop_mv < 10 & vcm_v > 0.3 & vcm_v < 0.5 & out_v > vcm_v + 0.1 & out_v < vddg_v - 0.1
  let active_power_nw = second_half_na*vdda_v
  print active_power_nw
else
  echo power: the macro is not in the ON state
end
rusage time
.endc
