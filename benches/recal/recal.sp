Anstel recalibration: a 1 us reset after DONE, then the new code against the power-up code

.include $ROOT/ip/core.spice
.include $ROOT/ip/anstel.spice
.include $ROOT/benches/common/cal_logic.spice

.csparam half={vdd/2}

* supply and reference current, as in the cal deck
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 2
iref vdd iref pwl(0 0 100n 10u)

* inputs at the calibration levels; the signal input rests at mid-range
vin vin_source 0 pwl(0 0 100n 0.6)
rin vin_source vin 1k
vhigh high_source 0 pwl(0 0 100n 0.85)
rhigh high_source vrefhi 1k
vlow low_source 0 pwl(0 0 100n 0.35)
rlow low_source vreflo 1k

* clocks
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vclk_cal clk_cal_source 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
rclk_cal clk_cal_source clk_cal 50

* reset: released at 1.495 us as in the cal deck, so the power-up search ends near 2.0 us;
* then held low for 1 us from 2.295 us, past DONE at every corner's power-up search, and
* released at 3.295 us, both edges centred between two CLK edges
.param reset_low=2.2950u
.param reset_high=3.2950u
.csparam stop_time=4.2u
vreset reset_source 0 pwl(0 0 1.4950u 0 1.4951u {vdd} {reset_low} {vdd}
+ {reset_low + 1e-10} 0 {reset_high} 0 {reset_high + 1e-10} {vdd})
rreset reset_source rst_n 50

xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 cal done valid vdd 0 cal_logic
xconverter vdd 0 iref vin vrefhi vreflo clk clk_cal trim0 trim1 trim2 trim3 trim4 trim5
+ cal cmp dout anstel
cdout dout 0 10f

.control
set num_threads=1
save v(vdd) v(rst_n) v(clk) v(cal) v(done) v(valid)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 50p $&stop_time

* A failed meas keeps its old value, so every time starts at -1 and is checked.
let t_done_first = -1
let t_reset = -1
let t_cal_again = -1
let t_release = -1
let t_done_second = -1
meas tran t_done_first when v(done)=$&half rise=1
meas tran t_reset when v(rst_n)=$&half fall=1
meas tran t_cal_again when v(cal)=$&half rise=1 td=$&t_reset
meas tran t_release when v(rst_n)=$&half rise=2
meas tran t_done_second when v(done)=$&half rise=2
let ok = 1
if (t_done_first lt 0) | (t_reset lt t_done_first)
  echo "ERROR: the power-up search did not end before the reset"
  let ok = 0
end
if (t_cal_again lt 0) | (t_cal_again gt t_release)
  echo "ERROR: CAL did not rise during the reset"
  let ok = 0
end
if (t_done_second lt t_release)
  echo "ERROR: DONE did not rise after the second release"
  let ok = 0
end

* the trim code at each DONE, read 5 ns after it
if ok gt 0
  let power_up_code = -1
  let recal_code = -1
  let undefined = 0
  let index = 0
  foreach t_read $&t_done_first $&t_done_second
    let t_at = $t_read + 5e-9
    let code = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5
      let level = -1
      meas tran level find v(trim$bit) at=$&t_at
      if (level lt -0.5) | (abs(level - half) lt 0.3 * half)
        let undefined = undefined + 1
      end
      let code = code + weight * (level gt half)
      let weight = 2 * weight
    end
    if index eq 0
      let power_up_code = code
    else
      let recal_code = code
    end
    let index = index + 1
  end
  if undefined gt 0
    echo "ERROR: a trim level after DONE is undefined"
  else
    let recal_diff = abs(recal_code - power_up_code)
    let done_first_ns = t_done_first * 1e9
    let done_second_ns = t_done_second * 1e9
    echo "power-up DONE at $&done_first_ns ns, recalibration DONE at $&done_second_ns ns"
    echo "power_up_code = $&power_up_code"
    echo "recal_code = $&recal_code"
    echo "recal_code_diff = $&recal_diff"
  end
end
.endc

.end
