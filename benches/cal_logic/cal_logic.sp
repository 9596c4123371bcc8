Anstel calibration logic through d_cosim against an emulated latch decision
* One power-up run for one boundary code. cal_logic.py puts the signoff header,
* the logic subcircuit and the kit buffers in front, and sets best.

.param best=32
.csparam half={vdd/2}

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
tran 100p 3u

* A failed meas keeps the value set before it, so every measure starts at -1,
* which the script reads as a run that went wrong.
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
let t_look = t_edge + 0.9u
if t_done gt 0
  let t_look = t_done + 2e-9
end
let code_reset = -1
let cal_reset = -1
let code_done = -1
meas tran code_reset find v(applied) at=0.9u
meas tran cal_reset find v(cal) at=0.9u
meas tran code_done find v(applied) at=$&t_look
let last = length(time) - 1
let code_end = v(applied)[last]
let done_end = v(done)[last]
let valid_end = v(valid)[last]
let cal_end = v(cal)[last]
echo "t_edge = $&t_edge"
echo "t_release = $&t_release"
echo "t_done = $&t_done"
echo "t_cal = $&t_cal"
echo "t_valid = $&t_valid"
echo "code_reset = $&code_reset"
echo "cal_reset = $&cal_reset"
echo "code_done = $&code_done"
echo "code_end = $&code_end"
echo "done_end = $&done_end"
echo "valid_end = $&valid_end"
echo "cal_end = $&cal_end"
.endc

.end
