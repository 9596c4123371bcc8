anstel conditioner operating point at the top of the input range and bias-path settling

.param vin_level=0.85 code_high=1

vdd vdd 0 {vdd}

* bias
iref vdd iref 10u
xbias iref ia ia_r ib ib_r it it_r iota iota_r ic ic_r vdd 0 bias_mirror
vsink_a ia_r vdd 0
vsink_b ib_r vdd 0
vsink_t it_r vdd 0
vsource_iota iota_r 0 0
vsource_c ic_r 0 0

* trim dac, code 32 or, for the step, 31 to 32 at 100 ns
vcode_low code_low 0 0
vcode_step code_step 0 pwl(0 0 100n 0 100.1n {vdd})
vcode_stepb code_stepb 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rcode0 code_stepb d0 1k
rcode1 code_stepb d1 1k
rcode2 code_stepb d2 1k
rcode3 code_stepb d3 1k
rcode4 code_stepb d4 1k
rcode5 code_step d5 1k
xdac d0 d1 d2 d3 d4 d5 iout gate_r trim_dac_out trim_r vdd 0 trim_dac
vgate_r gate_r 0 0
vtrim_r trim_r vdd 0
vtrim trim_dac_out trim 0

* input, stepped down by 10 mV at 1 us for the small-signal settling
vin vin_source 0 pwl(0 {vin_level} 1u {vin_level} 1.0001u {vin_level - 0.01})
rin vin_source vin 1k

* conditioner, loop closed
xcond vin ia ib iota iout go go vdd 0 conditioner

* load, ramp current steered to vdd while the launch is low
vlaunch launch 0 0
xcell launch iout it ic trim vdd out vdd 0 delay_cell

.control
set num_threads=1

* headroom of x at the top of the input range, saturation margins over the range; the x
* supply device and the transconductor's output device (xl2) may run in triode, because
* the loop sets the current of m2 and not their drain voltages, so they are left out, as
* are the diode-connected devices
let sat_margin_mv = 1e3
foreach level 0.35 0.6 0.85
  alterparam vin_level = $level
  reset
  op
  let x_headroom_mv = (v(vdd) - v(xcond.x))*1e3
  let margin_mv = (abs(@n.xcond.xm2.nsg13_lv_pmos[vds]) - abs(@n.xcond.xm2.nsg13_lv_pmos[vdss]))*1e3
  echo "vin $level: xm2 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xm4.nsg13_lv_pmos[vds]) - abs(@n.xcond.xm4.nsg13_lv_pmos[vdss]))*1e3
  echo "vin $level: xm4 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xi1.nsg13_lv_nmos[vds]) - abs(@n.xcond.xi1.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xi1 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xi2.nsg13_lv_nmos[vds]) - abs(@n.xcond.xi2.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xi2 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xt1.nsg13_lv_nmos[vds]) - abs(@n.xcond.xt1.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xt1 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xt2.nsg13_lv_nmos[vds]) - abs(@n.xcond.xt2.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xt2 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
end
echo "x_headroom_mv = $&x_headroom_mv"
echo "sat_margin_mv = $&sat_margin_mv"

* ramp current, mirror plus dac, after the code step and after the input step
save v(vin) i(vtrim) @n.xcell.xmo.nsg13_lv_nmos[ids]
tran 1n 4u
let ramp = abs(@n.xcell.xmo.nsg13_lv_nmos[ids]) + abs(i(vtrim))
let last = length(time) - 1
let ramp_start = -1
let ramp_code = -1
let ramp_final = ramp[last]
meas tran ramp_start find ramp at=99n
meas tran ramp_code find ramp at=990n
* input settling, the last moment outside 1% of the change
let input_tolerance = 0.01*abs(ramp_final - ramp_code)
let outside_input = (abs(ramp - ramp_final) gt input_tolerance) * (time gt 1u)
let input_settle_ns = (vecmax(outside_input*time) - 1e-6)*1e9

* the code step passes a major carry, so the current dips before it settles; the
* settling time is the last moment outside 0.1 code of the new value
let code_tolerance = 0.1*abs(ramp_code - ramp_start)
let outside = (abs(ramp - ramp_code) gt code_tolerance) * (time gt 100n) * (time lt 990n)
let code_settle_ns = (vecmax(outside*time) - 100e-9)*1e9
let code_step_pct = 100*(ramp_code - ramp_start)/ramp_start
echo "code_step_pct = $&code_step_pct"
echo "code_settle_ns = $&code_settle_ns"
echo "input_settle_ns = $&input_settle_ns"
.endc
.end
