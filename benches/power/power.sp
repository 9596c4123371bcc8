Anstel supply power while converting at 50 MHz

.include $ROOT/ip/core.spice
.include $ROOT/ip/anstel.spice

.csparam half={vdd/2}
.csparam supply_level={vdd}

* supplies
* The counter flip-flop has its own supply to keep its internal power out of the
* figure. The current into its clock pin still comes from DOUT.
vsupply vdd 0 {vdd}
iref vdd iref 10u
vload load_vdd 0 {vdd}

* input and calibration levels
* The input sits at 0.35 V, where the steered ramp current is largest.
.param vin_level=0.35
vin vin_source 0 {vin_level}
rin vin_source vin 1k
vhigh high_source 0 0.85
rhigh high_source vrefhi 1k
vlow low_source 0 0.35
rlow low_source vreflo 1k

* clocks
* 15 periods cover the settling and the averaging window, then both clocks stay
* low for the idle current.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n 15)
rclk clk_source clk 50
vclk_cal clk_cal_source 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n 15)
rclk_cal clk_cal_source clk_cal 50

* code 32, conversion mode
vtrim trim_source 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim_source trim5 1k
rcal cal 0 1k

xconverter vdd 0 iref vin vrefhi vreflo clk clk_cal trim0 trim1 trim2 trim3 trim4 trim5
+ cal cmp dout anstel

* counter load
xcounter counter_q counter_qn dout 0 load_vdd load_vdd 0 sg13g2_dfrbp_1
cdout dout 0 10f

.control
set num_threads=1
save v(clk) v(dout) i(vsupply)
tran 50p 420n

* conversions in the window
* Ten rises spread over nine periods mean one conversion a period.
let conversions_ok = 0
let first = -1
let tenth = -1
meas tran first when v(dout)=$&half rise=1 td=100n
meas tran tenth when v(dout)=$&half rise=10 td=100n
if (first gt 0) & (tenth lt 300n) & (abs(tenth - first - 180n) lt 1n)
  let conversions_ok = 1
else
  echo "ERROR: DOUT did not rise once a period in the window"
end

* converting
let supply_current = 1
meas tran supply_current avg i(vsupply) from=100n to=300n
if (supply_current lt 0) & (conversions_ok gt 0)
  let power_mw = -supply_current * supply_level * 1e3
  echo "power_mw = $&power_mw"
else
  echo "ERROR: the supply current while converting was not measured"
end

* idle with clk low
let idle_current = 1
meas tran idle_current avg i(vsupply) from=320n to=420n
set transient = $curplot
let last = length(time) - 1
let dout_end = v(dout)[last]
let clk_end = v(clk)[last]
if (idle_current lt 0) & (dout_end lt half) & (clk_end lt half)
  let idle_ua = -idle_current * 1e6
  echo "idle_ua = $&idle_ua"
else
  echo "ERROR: the idle current was not measured"
end

* block currents at the operating point with the clocks low, and the ramp current at three
* inputs; the ramp current flows through the output cascode xk whether steered or not
setplot $transient
foreach level 0.35 0.6 0.85
  alterparam vin_level = $level
  reset
  op
  let ramp_ua = 1e6*@n.xconverter.xcore.xds.xk.nsg13_lv_nmos[ids]
  echo "vin $level: ramp current $&ramp_ua ua"
  if $level eq 0.35
    let conditioner = 0
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xm1.nsg13_lv_pmos[ids])
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xm4.nsg13_lv_pmos[ids])
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xmx.nsg13_lv_pmos[ids])
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xmp.nsg13_lv_pmos[ids])
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xmpc.nsg13_lv_pmos[ids])
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xps1.nsg13_lv_pmos[ids])
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xps2.nsg13_lv_pmos[ids])
    let conditioner = conditioner + abs(@n.xconverter.xcore.xcs.xpb.nsg13_lv_pmos[ids])
    let conditioner_r = 0
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xm1.nsg13_lv_pmos[ids])
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xm4.nsg13_lv_pmos[ids])
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xmx.nsg13_lv_pmos[ids])
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xmp.nsg13_lv_pmos[ids])
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xmpc.nsg13_lv_pmos[ids])
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xps1.nsg13_lv_pmos[ids])
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xps2.nsg13_lv_pmos[ids])
    let conditioner_r = conditioner_r + abs(@n.xconverter.xcore.xcr.xpb.nsg13_lv_pmos[ids])
    let comparator = 0
    let comparator = comparator + abs(@n.xconverter.xcore.xds.xcla.nsg13_lv_pmos[ids])
    let comparator = comparator + abs(@n.xconverter.xcore.xds.xclb.nsg13_lv_pmos[ids])
    let comparator = comparator + abs(@n.xconverter.xcore.xds.xcop.nsg13_lv_pmos[ids])
    let comparator = comparator + abs(@n.xconverter.xcore.xds.xcmp.nsg13_lv_pmos[ids])
    let total = -i(vsupply)
    let rest = total - conditioner - ramp_ua*1e-6 - comparator
    let total_ua = 1e6*total
    let conditioner_ua = 1e6*conditioner
    let conditioner_r_ua = 1e6*conditioner_r
    let comparator_ua = 1e6*comparator
    let rest_ua = 1e6*rest
    echo "op at 0.35 v: total $&total_ua ua, signal conditioner $&conditioner_ua ua, signal ramp $&ramp_ua ua, signal comparator $&comparator_ua ua, reference conditioner $&conditioner_r_ua ua, bias, dac units, buffers and the rest $&rest_ua ua"
  end
end
.endc

.end
