anstel delay jitter estimate at mid-input from .noise

* klu breaks .noise, so the sparse solver is named here
.options sparse

.csparam ramp_start={vdd - 0.003}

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

* input at mid-range
vin vin_source 0 dc 0.6 ac 1
rin vin_source vin 1k

xcond vin ia ib iota iout gx gx vdd 0 conditioner

* delay cell, launched once for the ramp time
vlaunch launch_source 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
rlaunch launch_source launch 50
xcell launch iout it ic trim vdd out vdd 0 delay_cell

* replica of the starving device at mid-ramp, its current read through hsense
vdrain drain_level 0 {vdd-0.15}
vsense drain_level replica_drain 0
xreplica replica_drain iout 0 0 sg13_lv_nmos w=96u l=0.5u ng=96
hsense sense 0 vsense 1

.control
set num_threads=1

* replica current, then the output current noise with the launch idle
op
let current = i(vsense)
set current = $&current
noise v(sense) vin dec 400 1k 10g
setplot previous
set noise_plot = $curplot

* ramp time measured, from 3 mv below the rail to the trip level
save v(xcell.ramp) v(it)
tran 5p 8n
let t_start = -1
let t_trip = -1
meas tran t_start when v(xcell.ramp)=$&ramp_start fall=1
meas tran t_trip when v(xcell.ramp)=v(it) fall=1
let valid = (t_start gt 0)*(t_trip gt t_start)
set valid = $&valid
let ramp_time = t_trip - t_start
set ramp_time = $&ramp_time

* weight by the ramp's window, |sinc(pi f T)|^2, and integrate
setplot $noise_plot
let x = pi*frequency*$ramp_time
let density = (sin(x)/x)^2*onoise_spectrum^2
let points = length(frequency)
let bins = frequency[1,points-1] - frequency[0,points-2]
let heights = (density[1,points-1] + density[0,points-2])/2
let sigma = sqrt(mean(bins*heights)*(points-1))
let jitter_ps = 1e12*$ramp_time*sigma/$current

let ramp_ns = 1e9*$ramp_time
let sigma_na = 1e9*sigma
let current_ua = 1e6*$current
echo "ramp $&ramp_ns ns, current $&current_ua ua, sigma $&sigma_na na"
if $valid
  echo "jitter_ps = $&jitter_ps"
else
  echo "error: no ramp time"
end
.endc
.end
