anstel conditioner headroom, saturation margins and bias-path settling

.param vin_level=0.85

vdd vdd 0 {vdd}

* bias: the reference branches run until the full-range step down, and turn off with it
* as at done, when cal falls and the selector passes the input
iref vdd iref 10u
vcal cal 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
xbias iref cal ia ia_r ib ib_r it it_r iota iota_r ic ic_r ng ng vdd 0 bias_mirror
vsink_a ia_r vdd 0
vsink_b ib_r vdd 0
vsink_t it_r vdd 0
vsource_iota iota_r 0 0
vsource_c ic_r 0 0

* trim dac, code 32 or, for the step, 31 to 32 at 100 ns
vcode_step code_step 0 pwl(0 0 100n 0 100.1n {vdd})
vcode_stepb code_stepb 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rcode0 code_stepb d0 1k
rcode1 code_stepb d1 1k
rcode2 code_stepb d2 1k
rcode3 code_stepb d3 1k
rcode4 code_stepb d4 1k
rcode5 code_step d5 1k
xdac d0 d1 d2 d3 d4 d5 gate gate_r trim trim_r vdd 0 trim_dac
vgate_r gate_r 0 0
vtrim_r trim_r vdd 0

* input: 10 mv down at 1 us, then the full range down at 2 us and up at 4 us
vin vin_source 0 pwl(0 {vin_level} 1u {vin_level} 1.0001u {vin_level - 0.01}
+ 2u {vin_level - 0.01} 2.0001u 0.35 4u 0.35 4.0001u 0.85)
rin vin_source vin 1k

xcond vin ia ib iota vdd iout gx gx dx dx vdd 0 conditioner

* load, the starving current leaving through the dump side while the launch is low
vlaunch launch 0 0
xcell launch iout gate it ic trim vdd dump out vdd 0 delay_cell
vdump vdd dump 0

.control
set num_threads=1

* headroom of x at the top of the input range, saturation margins over the range. mx and
* the self-cascoded mp and mpc run in triode by design, because the loops set their
* currents, and the diode-connected devices are left out as well
let sat_margin_mv = 1e3
foreach level 0.35 0.6 0.85
  alterparam vin_level = $level
  reset
  op
  let x_headroom_mv = (v(vdd) - v(xcond.x))*1e3
  echo "vin $level: x $&x_headroom_mv mV below vdd"
  let margin_mv = (abs(@n.xcond.xm2.nsg13_lv_pmos[vds]) - abs(@n.xcond.xm2.nsg13_lv_pmos[vdss]))*1e3
  echo "vin $level: xcond.xm2 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xm4.nsg13_lv_pmos[vds]) - abs(@n.xcond.xm4.nsg13_lv_pmos[vdss]))*1e3
  echo "vin $level: xcond.xm4 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xmk.nsg13_lv_pmos[vds]) - abs(@n.xcond.xmk.nsg13_lv_pmos[vdss]))*1e3
  echo "vin $level: xcond.xmk margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xmkc.nsg13_lv_pmos[vds]) - abs(@n.xcond.xmkc.nsg13_lv_pmos[vdss]))*1e3
  echo "vin $level: xcond.xmkc margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xn2.nsg13_lv_nmos[vds]) - abs(@n.xcond.xn2.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xcond.xn2 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xi1.nsg13_lv_nmos[vds]) - abs(@n.xcond.xi1.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xcond.xi1 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xi2.nsg13_lv_nmos[vds]) - abs(@n.xcond.xi2.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xcond.xi2 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xt1.nsg13_lv_nmos[vds]) - abs(@n.xcond.xt1.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xcond.xt1 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xcond.xt2.nsg13_lv_nmos[vds]) - abs(@n.xcond.xt2.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xcond.xt2 margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xbias.xna1b.nsg13_lv_nmos[vds]) - abs(@n.xbias.xna1b.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xbias.xna1b margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xbias.xna1c.nsg13_lv_nmos[vds]) - abs(@n.xbias.xna1c.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xbias.xna1c margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xbias.xnb1b.nsg13_lv_nmos[vds]) - abs(@n.xbias.xnb1b.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xbias.xnb1b margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
  let margin_mv = (abs(@n.xbias.xnb1c.nsg13_lv_nmos[vds]) - abs(@n.xbias.xnb1c.nsg13_lv_nmos[vdss]))*1e3
  echo "vin $level: xbias.xnb1c margin $&margin_mv mV"
  if margin_mv lt sat_margin_mv
    let sat_margin_mv = margin_mv
  end
end
echo "x_headroom_mv = $&x_headroom_mv"
echo "sat_margin_mv = $&sat_margin_mv"

* ramp current after the code step and after the input steps
save v(vin) i(vdump)
tran 1n 6u
let ramp = abs(i(vdump))
let ramp_start = -1
let ramp_code = -1
let ramp_small = -1
let ramp_low = -1
let ramp_high = -1
meas tran ramp_start find ramp at=99n
meas tran ramp_code find ramp at=990n
meas tran ramp_small find ramp at=1.99u
meas tran ramp_low find ramp at=3.99u
meas tran ramp_high find ramp at=5.99u

* code step through the major carry: the last moment outside 0.1 code of the new value
let code_tolerance = 0.1*abs(ramp_code - ramp_start)
let outside = (abs(ramp - ramp_code) gt code_tolerance) * (time gt 100n) * (time lt 990n)
let code_settle_ns = (vecmax(outside*time) - 100e-9)*1e9
let code_step_pct = 100*(ramp_code - ramp_start)/ramp_start

* 10 mv step: the last moment outside 1% of the change
let input_tolerance = 0.01*abs(ramp_small - ramp_code)
let outside_input = (abs(ramp - ramp_small) gt input_tolerance) * (time gt 1u) * (time lt 1.99u)
let input_settle_ns = (vecmax(outside_input*time) - 1e-6)*1e9

* full-range steps: the delay's ramp part goes as 1/ramp, and the span is the difference
* of its two settled values, so each step is settled once 1/ramp is within 0.1% of that
* difference of its final value
let span_part = abs(1/ramp_high - 1/ramp_low)
let outside_down = (abs(1/ramp - 1/ramp_low) gt 1e-3*span_part) * (time gt 2u) * (time lt 3.99u)
let full_down_ns = (vecmax(outside_down*time) - 2e-6)*1e9
let outside_up = (abs(1/ramp - 1/ramp_high) gt 1e-3*span_part) * (time gt 4u) * (time lt 5.99u)
let full_up_ns = (vecmax(outside_up*time) - 4e-6)*1e9
let full_settle_ns = full_down_ns
if full_up_ns gt full_settle_ns
  let full_settle_ns = full_up_ns
end
let ramp_low_ua = 1e6*ramp_low
let ramp_high_ua = 1e6*ramp_high
echo "ramp current $&ramp_low_ua ua at 0.35 v, $&ramp_high_ua ua at 0.85 v"
echo "full-range step to 0.1% of span: down $&full_down_ns ns, up $&full_up_ns ns"
echo "code_step_pct = $&code_step_pct"
echo "code_settle_ns = $&code_settle_ns"
echo "input_settle_ns = $&input_settle_ns"
echo "full_settle_ns = $&full_settle_ns"
.endc
.end
