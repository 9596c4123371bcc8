Anstel calibration from power-up, search logic in d_cosim

.include $ROOT/ip/core.spice
.include $ROOT/ip/anstel.spice
.include $ROOT/benches/common/cal_logic.spice

.csparam half={vdd/2}
.csparam ninety={0.9*vdd}
.csparam span_target=2e-9

* supply and reference current
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 2
iref vdd iref pwl(0 0 100n 10u)

* conversion schedule
* The input step is placed for the logic's VALID_DELAY, 10 periods after the first
* valid conversion, because a source cannot wait for VALID. The measures check it.
.param valid_cycles=25
.param done_time=2.01u
.param step_time={done_time + (valid_cycles + 11) * 20e-9 + 15e-9}

* The conversions after the step run for 30 cycles, about twice the 320 ns to 360 ns in
* which they settle to 0.1% of span, so a tail past that would show; the conversion at
* 0.85 V follows them.
.param step_wait=0.6u
.csparam wait_after_step={step_wait}
.csparam stop_time={step_time + step_wait + 30e-9}

* input and calibration levels
* They ramp with the supply so that no pin is driven above a dead rail.
vin vin_source 0 pwl(0 0 100n 0.35 {step_time} 0.35 {step_time + 1e-10} 0.85)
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

* reset
* The IREF pin settles about 330 ns after the supply ramp at tt, so reset is released
* 1 us after 495 ns, centred between two CLK edges; the deck prints the hold from the
* later of the supply and IREF settling.
vreset reset_source 0 pwl(0 0 1.4950u 0 1.4951u {vdd})
rreset reset_source rst_n 50

xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 cal done valid vdd 0 cal_logic
xconverter vdd 0 iref vin vrefhi vreflo clk clk_cal trim0 trim1 trim2 trim3 trim4 trim5
+ cal cmp dout anstel

* counter load
xcounter counter_q counter_qn dout 0 rst_n vdd 0 sg13g2_dfrbp_1
cdout dout 0 10f

.control
set num_threads=1
save v(vdd) v(iref) v(rst_n) v(clk) v(dout) v(vin_source) v(cal) v(done) v(valid)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 50p $&stop_time

* events
* A failed meas keeps its old value, so every time starts at -1 and is checked.
* meas rounds its result to seven digits, 1 ps at these times, so each delay is
* measured from trigger to target rather than as a difference of two times.
* The step is timed at its source, because the selector kicks the VIN pin above
* 0.6 V when it turns at DONE.
let t_supply = -1
let t_release = -1
let t_done = -1
let t_valid = -1
let t_step = -1
meas tran t_supply when v(vdd)=$&ninety rise=1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_step when v(vin_source)=0.6 rise=1
let last = length(time) - 1

* IREF has settled once its pin stays within 1% of its level at the release
let iref_level = -1
meas tran iref_level find v(iref) at=$&t_release
let outside_iref = (abs(v(iref) - iref_level) gt 0.01*iref_level) * (time lt t_release)
let t_iref = vecmax(outside_iref*time)
let t_settled = t_supply
if t_iref gt t_settled
  let t_settled = t_iref
end
if (t_supply gt 0) & (iref_level gt 0) & (t_release gt t_settled)
  let reset_hold_ns = (t_release - t_settled) * 1e9
  let iref_settle_ns = t_iref * 1e9
  echo "iref pin settled at $&iref_settle_ns ns"
  echo "reset_hold_ns = $&reset_hold_ns"
else
  echo "ERROR: the supply, IREF or the reset release was not found"
end

* search length
if (t_release gt 0) & (t_done gt t_release)
  let cal_cycles = 0
  let count = 1
  while count le 60
    let edge = -1
    meas tran edge when v(clk)=$&half rise=$&count td=$&t_release
    if (edge lt 0) | (edge gt t_done)
      break
    end
    let cal_cycles = cal_cycles + 1
    let count = count + 1
  end
  echo "cal_cycles = $&cal_cycles"
else
  echo "ERROR: DONE did not rise after the reset release"
end

* calibrated code
if t_done gt 0
  let t_read = t_done + 5n
  let code = 0
  let code_end = 0
  let undefined = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = -1
    meas tran level find v(trim$bit) at=$&t_read
    if level lt -0.5
      let undefined = undefined + 1
    end
    if abs(level - half) lt 0.3 * half
      let undefined = undefined + 1
    end
    let code = code + weight * (level gt half)
    let code_end = code_end + weight * (v(trim$bit)[last] gt half)
    let weight = 2 * weight
  end
  if undefined gt 0
    echo "ERROR: a trim level after DONE is undefined"
  else
    echo "cal_code = $&code"
    if code_end ne code
      echo "ERROR: the trim code changed after DONE, to $&code_end"
    end
  end
  if v(cal)[last] gt half
    echo "ERROR: CAL is still high at the end of the run"
  end
end

* first valid conversion at 0.35 v
let first_ok = 0
if t_valid gt t_done
  let first_launch = -1
  let first_edge = -1
  meas tran first_launch when v(clk)=$&half rise=1 td=$&t_valid
  if first_launch gt 0
    meas tran first_edge when v(dout)=$&half rise=1 td=$&first_launch
  end
  if (first_edge gt first_launch) & (first_edge lt first_launch + 15n)
    let first_delay = -1
    meas tran first_delay trig v(clk) val=$&half rise=1 td=$&t_valid targ v(dout) val=$&half rise=1 td=$&first_launch
    let first_valid_ns = first_delay * 1e9
    echo "first_valid_ns = $&first_valid_ns"
    let first_ok = 1
  else
    echo "ERROR: no DOUT edge on the first valid conversion"
  end
else
  echo "ERROR: VALID did not rise after DONE"
end

* settled conversion at 0.35 v, ten periods later
let low_ok = 0
if first_ok gt 0
  let low_start = first_launch + 190n
  let low_launch = -1
  let low_edge = -1
  meas tran low_launch when v(clk)=$&half rise=1 td=$&low_start
  if low_launch gt 0
    meas tran low_edge when v(dout)=$&half rise=1 td=$&low_launch
  end
  if (low_edge gt low_launch) & (low_edge lt low_launch + 15n) & (low_edge lt t_step)
    let low_delay = -1
    meas tran low_delay trig v(clk) val=$&half rise=1 td=$&low_start targ v(dout) val=$&half rise=1 td=$&low_launch
    let delay_low_ns = low_delay * 1e9
    let first_valid_err_ps = (first_valid_ns - delay_low_ns) * 1e3
    echo "delay_low_ns = $&delay_low_ns"
    echo "first_valid_err_ps = $&first_valid_err_ps"
    let low_ok = 1
  else
    echo "ERROR: no DOUT edge on the settled conversion at 0.35 V before the input step"
  end
end

* conversion at 0.85 v after the wait
let high_ok = 0
if t_step gt 0
  let high_start = t_step + wait_after_step
  let high_launch = -1
  let high_edge = -1
  meas tran high_launch when v(clk)=$&half rise=1 td=$&high_start
  if high_launch gt 0
    meas tran high_edge when v(dout)=$&half rise=1 td=$&high_launch
  end
  if (high_edge gt high_launch) & (high_edge lt high_launch + 15n)
    let high_delay = -1
    meas tran high_delay trig v(clk) val=$&half rise=1 td=$&high_start targ v(dout) val=$&half rise=1 td=$&high_launch
    let delay_high_ns = high_delay * 1e9
    echo "delay_high_ns = $&delay_high_ns"
    let high_ok = 1
  else
    echo "ERROR: no DOUT edge on the conversion at 0.85 V"
  end
else
  echo "ERROR: the input step was not found"
end

if (low_ok gt 0) & (high_ok gt 0)
  let span_ns = delay_high_ns - delay_low_ns
  let span_err_pct = 100 * abs(span_ns * 1e-9 - span_target) / span_target
  echo "span_ns = $&span_ns"
  echo "span_err_pct = $&span_err_pct"
else
  echo "ERROR: the span could not be measured"
end

* step response, one conversion every cycle after the full-range input step
* Every conversion must lie between the two settled delays and move toward the new one.
* The tolerance of 1 ps covers the interpolation of the edge times.
if (high_ok gt 0) & (low_ok gt 0)
  let settle_limit = 1e-3 * span_target * 1e9
  let step_settle_ns = 0
  let step_wrong_way = 0
  let previous_ns = delay_low_ns
  let count = 1
  while count le 60
    let launch = -1
    let edge = -1
    meas tran launch when v(clk)=$&half rise=$&count td=$&t_step
    if (launch lt 0) | (launch ge high_launch)
      break
    end
    meas tran edge when v(dout)=$&half rise=1 td=$&launch
    if (edge gt launch) & (edge lt launch + 15n)
      let delay = -1
      meas tran delay trig v(clk) val=$&half rise=$&count td=$&t_step targ v(dout) val=$&half rise=1 td=$&launch
      let delay_ns = delay * 1e9
      echo "step conversion $&count: $&delay_ns ns"
      if abs(delay_ns - delay_high_ns) gt settle_limit
        let step_settle_ns = (launch - t_step) * 1e9 + 20
      end
      if (delay_ns lt previous_ns - 1e-3) | (delay_ns gt delay_high_ns + 1e-3) | (delay_ns lt delay_low_ns - 1e-3)
        let step_wrong_way = step_wrong_way + 1
        echo "conversion $&count after the step at $&delay_ns ns lies outside its bounds"
      end
      let previous_ns = delay_ns
      if count eq 1
        let step_first_err_ps = (delay_ns - delay_high_ns) * 1e3
        echo "step_first_err_ps = $&step_first_err_ps"
      end
    else
      let step_settle_ns = (launch - t_step) * 1e9 + 20
    end
    let count = count + 1
  end
  echo "step_settle_ns = $&step_settle_ns"
  echo "step_wrong_way = $&step_wrong_way"
end
.endc

.end
