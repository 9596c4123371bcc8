Anstel calibration logic through d_cosim against an emulated latch decision

.include $ROOT/benches/common/cal_logic.spice

.param best=32
.csparam half={vdd/2}
.csparam period=20e-9

vsupply vdd 0 {vdd}

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 1u 0 1.0001u {vdd})
rreset reset_source rst_n 50
cclk clk 0 2f
creset rst_n 0 2f

* logic under test
xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 cal done valid vdd 0 cal_logic

* dac switch gates and wire
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f
ccal cal 0 20f
cdone done 0 10f
cvalid valid 0 10f

* converter decision
* The latch reports a span that is too long for every code below best.
bcode applied 0 v=u(v(trim0)-vdd/2) + 2*u(v(trim1)-vdd/2) + 4*u(v(trim2)-vdd/2)
+ + 8*u(v(trim3)-vdd/2) + 16*u(v(trim4)-vdd/2) + 32*u(v(trim5)-vdd/2)
bdecision decision 0 v={vdd}*u({best} - 0.5 - v(applied))
rcmp decision cmp 1k
ccmp cmp 0 2f

.control
set num_threads=1
save v(clk) v(rst_n) v(cal) v(done) v(valid) v(applied)
let failures = 0

foreach target 32 0 1 31 33 63 64 17 32
  alterparam best = $target
  reset
  tran 100p 3u

  * A failed meas leaves its name as it was, so every time starts at -1 and is
  * checked before use.
  let t_edge = -1
  let t_release = -1
  let t_done = -1
  let t_cal = -1
  let t_valid = -1
  meas tran t_edge when v(clk)=$&half rise=1
  meas tran t_release when v(rst_n)=$&half rise=1
  meas tran t_done when v(done)=$&half rise=1
  meas tran t_cal when v(cal)=$&half fall=1
  meas tran t_valid when v(valid)=$&half rise=1
  let missing = (t_edge lt 0) + (t_release lt 0) + (t_done lt 0) + (t_cal lt 0) + (t_valid lt 0)
  if missing gt 0
    echo "ERROR: a measure found nothing for best = $target"
    let failures = failures + 1
    continue
  end

  let t_look = t_done + 2e-9
  meas tran code_reset find v(applied) at=0.9u
  meas tran cal_reset find v(cal) at=0.9u
  meas tran code_done find v(applied) at=$&t_look
  let last = length(time) - 1
  let code = floor(code_done + 0.5)
  let code_end = floor(v(applied)[last] + 0.5)
  let cal_cycles = floor((t_done - t_edge) / period) - floor((t_release - t_edge) / period)
  let valid_cycles = floor((t_valid - t_edge) / period) - floor((t_done - t_edge) / period)
  let code_error = code - $target
  let skew = (t_cal - t_done) * 1e12

  * expected search result
  let expected = $target - 1
  if expected lt 0
    let expected = 0
  end

  let wrong = (code ne expected) + (code_end ne code) + (cal_cycles gt 40) + (valid_cycles ne 60)
  let wrong = wrong + (floor(code_reset + 0.5) ne 32) + (cal_reset lt half) + (abs(skew) gt 100)
  let wrong = wrong + (v(done)[last] lt half) + (v(valid)[last] lt half) + (v(cal)[last] gt half)
  if wrong gt 0
    echo "ERROR: the search went wrong for best = $target"
    let failures = failures + 1
  end

  echo "best = $target"
  echo "code = $&code"
  echo "cal_cycles = $&cal_cycles"
  echo "valid_cycles = $&valid_cycles"
  echo "code_error = $&code_error"
  echo "cal_done_skew_ps = $&skew"
end

echo "failures = $&failures"
if failures gt 0
  echo "ERROR: $&failures of the runs failed"
end
.endc

.end
