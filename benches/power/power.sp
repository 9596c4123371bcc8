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
vin vin_source 0 0.6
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
let last = length(time) - 1
let dout_end = v(dout)[last]
let clk_end = v(clk)[last]
if (idle_current lt 0) & (dout_end lt half) & (clk_end lt half)
  let idle_ua = -idle_current * 1e6
  echo "idle_ua = $&idle_ua"
else
  echo "ERROR: the idle current was not measured"
end
.endc

.end
