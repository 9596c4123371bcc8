anstel conditioner and bias mirror loop gains at their break ports over the input range

.param vin_level=0.6
.param cal_on=0

vdd vdd 0 {vdd}

* bias, with the reference branches off as while converting, then on as while
* calibrating, when their gates load the shared lines
iref vdd iref 10u
vcal cal 0 {cal_on*vdd}
xbias iref cal ia ia_r ib ib_r it it_r iota iota_r ic ic_r ngo_drive ngi vdd 0 bias_mirror
vsink_a ia_r vdd 0
vsink_b ib_r vdd 0
vsink_t it_r vdd 0
vsource_iota iota_r 0 0
vsource_c ic_r 0 0

* trim dac at code 32
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
rcode0 code_low d0 1k
rcode1 code_low d1 1k
rcode2 code_low d2 1k
rcode3 code_low d3 1k
rcode4 code_low d4 1k
rcode5 code_high d5 1k
xdac d0 d1 d2 d3 d4 d5 gate gate_r trim trim_r vdd 0 trim_dac
vgate_r gate_r 0 0
vtrim_r trim_r vdd 0

* input
vin vin_source 0 {vin_level}
rin vin_source vin 1k

* conditioner, the input loop broken between go and gi, the node-x loop between do and di
* method: Middlebrook double injection at each break, T = (Tv*Ti - 1)/(Tv + Ti + 2), with
* the other loop closed
xcond vin ia ib iota vdd iout go_drive gi do_drive di vdd 0 conditioner
vdrive0 go_drive go dc 0
vbreak0 gi go dc 0 ac 0
iinject0 0 go dc 0 ac 0
vdrive1 do_drive do dc 0
vbreak1 di do dc 0 ac 0
iinject1 0 do dc 0 ac 0

* the bias mirror's gate-line loop, broken between the follower's output ngo and the gate
* line ngi. it does not depend on the input, and is measured at each level all the same
vdrive2 ngo_drive ngo dc 0
vbreak2 ngi ngo dc 0 ac 0
iinject2 0 ngo dc 0 ac 0

* load
vlaunch launch 0 0
xcell launch iout gate it ic trim vdd vdd out vdd 0 delay_cell

.control
set num_threads=1
save v(go) v(gi) v(do) v(di) v(ngo) v(ngi) i(vdrive0) i(vbreak0) i(vdrive1) i(vbreak1) i(vdrive2) i(vbreak2)

let margin_least = 1e9
let bias_least = 1e9
let unity_at_least = -1
let gain_least = 1e9
let failed = 0

foreach cal_state 0 1
alterparam cal_on = $cal_state
foreach level 0.35 0.6 0.85
  alterparam vin_level = $level
  reset
  foreach index 0 1 2
  if $index eq 0
    set loop_name = input
    set node_out = go
    set node_in = gi
  end
  if $index eq 1
    set loop_name = x
    set node_out = do
    set node_in = di
  end
  if $index eq 2
    set loop_name = bias
    set node_out = ngo
    set node_in = ngi
  end

  * voltage then current injection
  alter vbreak$index acmag = 1
  alter iinject$index acmag = 0
  ac dec 40 1 10g
  let voltage_ratio = -v($node_out)/v($node_in)
  set voltage_plot = $curplot
  alter vbreak$index acmag = 0
  alter iinject$index acmag = 1
  ac dec 40 1 10g
  let current_ratio = i(vdrive$index)/i(vbreak$index)
  alter iinject$index acmag = 0
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  let gain_db = loop_db[0]
  if (gain_db lt gain_least) & ($index lt 2)
    let gain_least = gain_db
  end

  * The Bode margin holds only if the phase never leads while the gain is above 0 dB.
  * A lead means that the broken network has right-half-plane poles.
  let lead = vecmax(loop_deg*(loop_db gt 0) - 1e3*(loop_db le 0))
  let trusted = lead le 10

  * A failed meas keeps its old value, so each one starts at -1 and is checked.
  let unity_first = -1
  let unity_last = -1
  meas ac unity_first when loop_db=0 fall=1
  meas ac unity_last when loop_db=0 cross=last
  if unity_first le 0
    echo "error: no unity-gain crossing at cal $cal_state, vin = $level, $loop_name loop"
    let failed = 1
  else
    let phase_first = -1e9
    let phase_last = -1e9
    meas ac phase_first find loop_deg at=$&unity_first
    meas ac phase_last find loop_deg at=$&unity_last
    if phase_first lt -1e8
      echo "error: no phase at the crossing at cal $cal_state, vin = $level, $loop_name loop"
      let failed = 1
    end
    if phase_last lt -1e8
      let phase_last = phase_first
      let unity_last = unity_first
    end
    let margin = 180 + phase_first
    let unity = unity_first
    if 180 + phase_last lt margin
      let margin = 180 + phase_last
      let unity = unity_last
    end
    let unity_mhz = unity/1e6
    if trusted
      echo "cal $cal_state, vin $level, $loop_name loop: gain $&gain_db dB, crossing $&unity_mhz MHz, margin $&margin deg"
    else
      echo "error: phase leads by $&lead deg above 0 dB at cal $cal_state, vin = $level, $loop_name loop (gain $&gain_db dB, crossing $&unity_mhz MHz)"
      let failed = 1
    end
    if $index eq 2
      if margin lt bias_least
        let bias_least = margin
      end
    else
      if margin lt margin_least
        let margin_least = margin
        let unity_at_least = unity_mhz
      end
    end
  end
  end
end
end

echo "dc_gain_db = $&gain_least"
if failed eq 0
  echo "phase_margin_deg = $&margin_least"
  echo "unity_gain_mhz = $&unity_at_least"
  echo "bias_margin_deg = $&bias_least"
end
.endc
.end
