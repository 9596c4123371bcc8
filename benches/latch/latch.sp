anstel time comparator: buffered edges into the strongarm latch
.param skew_ps=0
.param vdd=1.2

* supply through 1 ohm and a decap, because an ideal source on the net stalled
* the time step at some source corners (timestep too small on vdd#branch)
vdd vdd_src 0 {vdd}
rsupply vdd_src vdd 1
csupply vdd 0 10p

* counter reset
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_src rstb 50

* reference chain
vref ref_src 0 pulse({vdd} 0 3n 100p 100p 10n 20n)
rref ref_src ref_drive 50
xref_inv ref_in ref_drive vdd 0 sg13g2_inv_1
xref_buf ref_in ref_out ref_tap ref_ck vdd 0 out_buffer
xref_count ref_count ref_count_n ref_out ref_count_n rstb vdd 0 sg13g2_dfrbp_1
cref_wire ref_out 0 10f

* signal chain, late by skew_ps
vsig sig_src 0 pulse({vdd} 0 {3n+skew_ps*1e-12} 100p 100p 10n 20n)
rsig sig_src sig_drive 50
xsig_inv sig_in sig_drive vdd 0 sg13g2_inv_1
xsig_buf sig_in sig_out sig_tap sig_ck vdd 0 out_buffer
xsig_count sig_count sig_count_n sig_out sig_count_n rstb vdd 0 sg13g2_dfrbp_1
csig_wire sig_out 0 10f

* latch, and a second one with its inputs held low as the dummy on the signal clock
xlatch ref_ck sig_tap ref_tap q vdd 0 strongarm
xdummy sig_ck 0 0 dummy_q vdd 0 strongarm
xq_load q_load q vdd 0 sg13g2_inv_1

* defined start, q low
.ic v(xlatch.hold)=0 v(xlatch.holdb)={vdd} v(xdummy.hold)=0 v(xdummy.holdb)={vdd}

.control
set num_threads=1
save v(vdd) v(ref_in) v(ref_out) v(sig_out) v(ref_ck) v(q) v(xlatch.op) v(xlatch.on)

* loop state is made before the first run, because a vector made later belongs
* to that run's plot and goes with destroy
let sweep_points = 11
let bisect_steps = 14
let runs = sweep_points + bisect_steps + 1
let run = 0
let ok = 1
let flips = 0
let last_late = 0
let early_skew = -50
let late_skew = 50
let skew = 0
let supply = 0
let eval_p = 0
let eval_n = 0
let q_held = 0
let low = 0
let mid = 0
let high = 0
let late = 0
let early = 0
let t_in = 0
let t_out = 0
let t10_ref = 0
let t90_ref = 0
let t10_sig = 0
let t90_sig = 0
let t_clock = 0
let t_valid = 0

while run lt runs
  if run lt sweep_points
    let skew = -50 + 10 * run
  else
    let skew = (early_skew + late_skew) / 2
    if run eq runs - 1
      let skew = skew + 1
    end
  end
  alterparam skew_ps = $&skew
  reset
  tran 5p 20n

  * decision, read before and after precharge. a failed meas keeps its old
  * value, so each one is preset to an impossible value and checked.
  let supply = -10
  let eval_p = -10
  let eval_n = -10
  let q_held = -10
  meas tran supply find v(vdd) at=1n
  meas tran eval_p find v(xlatch.op) at=12n
  meas tran eval_n find v(xlatch.on) at=12n
  meas tran q_held find v(q) at=19.5n
  if supply lt 0 or eval_p lt -1 or eval_n lt -1 or q_held lt -1
    echo "latch bench: decision measures failed at skew $&skew ps"
    let ok = 0
    break
  end
  let low = 0.1 * supply
  let mid = 0.5 * supply
  let high = 0.9 * supply
  let late = eval_n lt low and eval_p gt high and q_held gt high
  let early = eval_p lt low and eval_n gt high and q_held lt low
  if late + early ne 1
    echo "latch bench: no valid decision at skew $&skew ps"
    let ok = 0
    break
  end

  * sweep brackets the flip, bisection narrows it
  if run lt sweep_points
    if run eq 0 and late eq 1
      echo "latch bench: late decision at -50 ps"
      let ok = 0
      break
    end
    if run gt 0 and late ne last_late
      let flips = flips + 1
      let early_skew = skew - 10
      let late_skew = skew
    end
    let last_late = late
    if run eq sweep_points - 1 and flips ne 1
      echo "latch bench: $&flips flips over -50 ps to 50 ps"
      let ok = 0
      break
    end
  else
    if run lt runs - 1
      if late eq 1
        let late_skew = skew
      else
        let early_skew = skew
      end
    end
  end

  * last run, 1 ps late of the balance point
  if run eq runs - 1
    if late eq 0
      echo "latch bench: 1 ps late of the balance point decided early"
      let ok = 0
      break
    end
    let t_in = -1
    let t_out = -1
    let t10_ref = -1
    let t90_ref = -1
    let t10_sig = -1
    let t90_sig = -1
    let t_clock = -1
    let t_valid = -1
    meas tran t_in when v(ref_in)=mid rise=1
    meas tran t_out when v(ref_out)=mid rise=1
    meas tran t10_ref when v(ref_out)=low rise=1
    meas tran t90_ref when v(ref_out)=high rise=1
    meas tran t10_sig when v(sig_out)=low rise=1
    meas tran t90_sig when v(sig_out)=high rise=1
    meas tran t_clock when v(ref_ck)=mid rise=1
    meas tran t_valid when v(q)=high rise=last
    if t_in lt 0 or t_out lt 0 or t10_ref lt 0 or t90_ref lt 0 or t10_sig lt 0 or t90_sig lt 0 or t_clock lt 0 or t_valid lt 0
      echo "latch bench: timing measures failed"
      let ok = 0
      break
    end
  end

  destroy all
  let run = run + 1
end

if ok eq 1
  let balance_ps = (early_skew + late_skew) / 2
  let edge_ps = 1e12 * (t90_ref - t10_ref)
  if t90_sig - t10_sig gt t90_ref - t10_ref
    let edge_ps = 1e12 * (t90_sig - t10_sig)
  end
  let buffer_delay_ps = 1e12 * (t_out - t_in)
  let resolve_ns = 1e9 * (t_valid - t_clock)
  print balance_ps
  print edge_ps
  print buffer_delay_ps
  print resolve_ns
end
.endc
.end
