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
xbias iref ia_s ia_r ib_s ib_r it_s it_r iota_s iota_r ic_s ic_r vdd 0 bias_mirror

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
+ d0 d1 d2 d3 d4 d5 vdd out_s out_r gx_s gx_s gx_r gx_r vdd 0 core

* replica of the ictrl diode for its i/gm
vreplica replica 0 0
xreplica replica replica 0 0 sg13_lv_nmos w=2u l=0.5u ng=2

.control
set num_threads=1
save v(vdd) v(xcore.iout_s) v(xcore.iout_r) v(xcore.xcs.x) v(xcore.xcr.x) i(vreplica)
tran 1n 2.5u
set transient = $curplot

let last = length(time) - 1
let final_s = v(xcore.iout_s)[last]
let final_r = v(xcore.iout_r)[last]
let headroom_s = v(vdd)[last] - v(xcore.xcs.x)[last]
let headroom_r = v(vdd)[last] - v(xcore.xcr.x)[last]
let t_90 = -1
meas tran t_90 when v(vdd)=$&vdd_90 rise=1

* 1% of current is 0.01*i/gm of the ictrl diode, from a replica diode's ops at final +-0.5 mv
let step = 1e-3
let below_s = final_s - step/2
let above_s = final_s + step/2
let below_r = final_r - step/2
let above_r = final_r + step/2
set below_s = $&below_s
set above_s = $&above_s
set below_r = $&below_r
set above_r = $&above_r
alter vreplica dc = $below_s
op
set current_below_s = $&i(vreplica)
alter vreplica dc = $above_s
op
set current_above_s = $&i(vreplica)
alter vreplica dc = $below_r
op
set current_below_r = $&i(vreplica)
alter vreplica dc = $above_r
op
set current_above_r = $&i(vreplica)
setplot $transient
let tolerance_s = 0.01*step*($current_above_s + $current_below_s)/2/($current_above_s - $current_below_s)
let tolerance_r = 0.01*step*($current_above_r + $current_below_r)/2/($current_above_r - $current_below_r)

* last time outside the band
let late_s = vecmax(time*(abs(v(xcore.iout_s) - final_s) gt tolerance_s))
let late_r = vecmax(time*(abs(v(xcore.iout_r) - final_r) gt tolerance_r))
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
let band_s_uv = 1e6*tolerance_s
let band_r_uv = 1e6*tolerance_r
let late_s_ns = late_s*1e9
let late_r_ns = late_r*1e9
echo "ictrl final $&final_s v and $&final_r v, bands $&band_s_uv uv and $&band_r_uv uv"
echo "last outside the band at $&late_s_ns ns and $&late_r_ns ns"
if settle gt time[last] - 200n
  echo "outputs still outside the band near the end of the run, so settle_ns is a lower bound"
end

if t_90 gt 0
  echo "settle_ns = $&settle_ns"
else
  echo "error: the supply never reached 90%"
end
echo "x_headroom_mv = $&headroom_mv"
.endc
.end
