anstel core start-up from a supply ramp

.include $ROOT/ip/core.spice

.csparam vdd_90={0.9*vdd}

* supply, 0 v to vdd in 100 ns
vsupply supply_source 0 pwl(0 0 100n {vdd})
rsupply supply_source vdd 1

* reference current, ramping with the supply
iref vdd iref pwl(0 0 100n 10u)
rref vdd iref 10meg
cref vdd iref 0.1p
xbias iref vdd ia_s ia_r ib_s ib_r it_s it_r iota_s iota_r ic_s ic_r ng ng vdd 0 bias_mirror

* the reference path starts with the supply, as during reset

* inputs at the calibration levels
vin_s vin_s_source 0 0.85
rin_s vin_s_source vin_s 1k
vin_r vin_r_source 0 0.35
rin_r vin_r_source vin_r 1k

* launches idle
vlaunch launch_idle 0 0
rlaunch_s launch_idle launch_s 50
rlaunch_r launch_idle launch_r 50

* trim code 32, high bits from the ramping rail
rcode0 0 d0 1k
rcode1 0 d1 1k
rcode2 0 d2 1k
rcode3 0 d3 1k
rcode4 0 d4 1k
rcode5 vdd d5 1k

xcore vin_s vin_r launch_s launch_r ia_s ia_r ib_s ib_r iota_s iota_r it_s it_r ic_s ic_r
+ d0 d1 d2 d3 d4 d5 vdd out_s out_r gx_s gx_s dx_s dx_s gx_r gx_r dx_r dx_r vdd 0 core

.control
set num_threads=1
save v(vdd) i(vsupply) v(xcore.xcs.x) v(xcore.xcr.x) @n.xcore.xds.xk.nsg13_lv_nmos[ids] @n.xcore.xdr.xk.nsg13_lv_nmos[ids]
tran 1n 2.5u

* starving currents of both cells, each within 1% of its final value
let ramp_s = @n.xcore.xds.xk.nsg13_lv_nmos[ids]
let ramp_r = @n.xcore.xdr.xk.nsg13_lv_nmos[ids]
let last = length(time) - 1
let final_s = ramp_s[last]
let final_r = ramp_r[last]
let headroom_s = v(vdd)[last] - v(xcore.xcs.x)[last]
let headroom_r = v(vdd)[last] - v(xcore.xcr.x)[last]
let t_90 = -1
meas tran t_90 when v(vdd)=$&vdd_90 rise=1

* last time outside the band
let late_s = vecmax(time*(abs(ramp_s - final_s) gt 0.01*abs(final_s)))
let late_r = vecmax(time*(abs(ramp_r - final_r) gt 0.01*abs(final_r)))
let settle = late_s
if late_r gt settle
  let settle = late_r
end
let settle_ns = (settle - t_90)*1e9
if settle_ns lt 0
  let settle_ns = 0
end
let headroom_mv = 1e3*headroom_s
if headroom_r lt headroom_s
  let headroom_mv = 1e3*headroom_r
end
let final_s_ua = 1e6*final_s
let final_r_ua = 1e6*final_r
let late_s_ns = late_s*1e9
let late_r_ns = late_r*1e9
let peak_ma = -1e3*vecmin(i(vsupply))
let final_ma = -1e3*i(vsupply)[last]
echo "ramp currents $&final_s_ua ua and $&final_r_ua ua, last outside 1% at $&late_s_ns ns and $&late_r_ns ns"
echo "supply current peak $&peak_ma ma, settled $&final_ma ma"
if settle gt time[last] - 200n
  echo "outputs still outside the band near the end of the run, so settle_ns is a lower bound"
end

if (t_90 gt 0) & (final_s gt 0) & (final_r gt 0)
  echo "settle_ns = $&settle_ns"
else
  echo "error: the supply never reached 90%, or a cell carries no current"
end
echo "x_headroom_mv = $&headroom_mv"
.endc
.end
