anstel conditioner loop gain at its break ports over the input range

.param vin_level=0.6

vdd vdd 0 {vdd}

* bias
iref vdd iref 10u
xbias iref ia ia_r ib ib_r it it_r iota iota_r ic ic_r vdd 0 bias_mirror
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
xdac d0 d1 d2 d3 d4 d5 iout gate_r trim trim_r vdd 0 trim_dac
vgate_r gate_r 0 0
vtrim_r trim_r vdd 0

* input
vin vin_source 0 {vin_level}
rin vin_source vin 1k

* conditioner, its loop broken between go and gi
* method: Middlebrook double injection at the break, T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Voltage injection alone is not used, because the node-x supply gate is as large a
* capacitance as go's own near crossover, and Tv levels off at +4 dB at 10 GHz.
xcond vin ia ib iota iout go_drive gi vdd 0 conditioner
vdrive go_drive go dc 0
vbreak gi go dc 0 ac 1
iinject 0 go dc 0 ac 0

* load
vlaunch launch 0 0
xcell launch iout it ic trim vdd out vdd 0 delay_cell

.control
set num_threads=1
save v(go) v(gi) i(vdrive) i(vbreak)

let margin_least = 1e9
let unity_at_least = -1
let gain_least = 1e9
let failed = 0

foreach level 0.35 0.6 0.85
  alterparam vin_level = $level
  reset

  * voltage then current injection
  alter vbreak acmag = 1
  alter iinject acmag = 0
  ac dec 40 1 10g
  let voltage_ratio = -v(go)/v(gi)
  set voltage_plot = $curplot
  alter vbreak acmag = 0
  alter iinject acmag = 1
  ac dec 40 1 10g
  let current_ratio = i(vdrive)/i(vbreak)
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  let gain_db = loop_db[0]
  if gain_db lt gain_least
    let gain_least = gain_db
  end

  * The Bode margin holds only if the phase never leads while the gain is above 0 dB.
  * A lead means that the broken network has right-half-plane poles, as it has while
  * the Miller capacitor sits on go and keeps the loop from s through the
  * transconductor closed.
  let lead = vecmax(loop_deg*(loop_db gt 0) - 1e3*(loop_db le 0))
  let trusted = lead le 10

  * A failed meas keeps its old value, so each one starts at -1 and is checked.
  let unity_first = -1
  let unity_last = -1
  meas ac unity_first when loop_db=0 fall=1
  meas ac unity_last when loop_db=0 cross=last
  if unity_first le 0
    echo "error: no unity-gain crossing at vin = $level"
    let failed = 1
  else
    let phase_first = -1e9
    let phase_last = -1e9
    meas ac phase_first find loop_deg at=$&unity_first
    meas ac phase_last find loop_deg at=$&unity_last
    if phase_first lt -1e8
      echo "error: no phase at the crossing at vin = $level"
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
      echo "vin $level: gain $&gain_db dB, crossing $&unity_mhz MHz, margin $&margin deg"
    else
      echo "error: phase leads by $&lead deg above 0 dB at vin = $level (gain $&gain_db dB, crossing $&unity_mhz MHz)"
      let failed = 1
    end
    if margin lt margin_least
      let margin_least = margin
      let unity_at_least = unity_mhz
    end
  end
end

echo "dc_gain_db = $&gain_least"
if failed eq 0
  echo "phase_margin_deg = $&margin_least"
  echo "unity_gain_mhz = $&unity_at_least"
end
.endc
.end
