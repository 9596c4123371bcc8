anstel delay jitter estimate at mid-input from .noise

* klu breaks .noise, so the sparse solver is named here
.options sparse

.csparam ramp_start={vdd - 0.003}

vdd vdd 0 {vdd}

* bias, reference branches off as after calibration
iref vdd iref 10u
vcal cal 0 0
xbias iref cal ia ia_r ib ib_r it it_r iota iota_r ic ic_r ng ng vdd 0 bias_mirror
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

* input at mid-range
vin vin_source 0 dc 0.6 ac 1
rin vin_source vin 1k

xcond vin ia ib iota vdd iout gx gx dx dx vdd 0 conditioner

* delay cell, launched once for the ramp time. while the launch is low the whole starving
* current leaves through the dump side, so the noise is read there on the cell's own
* operating point
vlaunch launch_source 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
rlaunch launch_source launch 50
xcell launch iout gate it ic trim vdd dump out vdd 0 delay_cell
vsense vdd dump 0
hsense sense 0 vsense 1

* absolute temperature, read after the operating point
bkelvin kelvin 0 v=temper+273.15

* probe for the capacitance on the output mirror's gate, driven only in its own ac run
iprobe 0 gate dc 0 ac 0

.control
set num_threads=1
set sqrnoise

* starving current, then its noise and that of the trip level with the launch idle
op
let kelvin = v(kelvin)
set kelvin = $&kelvin
let current = i(vsense)
set current = $&current
noise v(sense) vin dec 100 1k 10g 1
setplot previous
set current_plot = $curplot
noise v(it) vin dec 100 1k 10g 1
setplot previous
set trip_plot = $curplot
noise v(gate) vin dec 100 1k 10g 1
set gate_total_plot = $curplot

* ramp time and slope, from 3 mv below the rail to the trip level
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
let trip_drop = $&ramp_start - v(it)[0]
let slope = trip_drop/ramp_time
set slope = $&slope

* each spectrum is weighted by the ramp's averaging window, |sinc(pi f T)|^2, and
* integrated; a current share turns into delay as T/I, the trip level's through the slope
setplot $current_plot
let x = pi*frequency*$ramp_time
let window = (sin(x)/x)^2
let points = length(frequency)
let bins = frequency[1,points-1] - frequency[0,points-2]
let scale_ps = 1e12*$ramp_time/$current

let spectrum = window*onoise_spectrum
let heights = (spectrum[1,points-1] + spectrum[0,points-2])/2
let current_ps = scale_ps*sqrt(mean(bins*heights)*(points-1))

* device groups of the conditioner and the cell
let loop = onoise_n.xcond.xm1.nsg13_lv_pmos + onoise_n.xcond.xm2.nsg13_lv_pmos
let loop = loop + onoise_n.xcond.xm3.nsg13_lv_pmos + onoise_n.xcond.xm4.nsg13_lv_pmos
let node_x = onoise_n.xcond.xmx.nsg13_lv_pmos
let copy = onoise_n.xcond.xmp.nsg13_lv_pmos + onoise_n.xcond.xmk.nsg13_lv_pmos
let copy = copy + onoise_n.xcond.xmpc.nsg13_lv_pmos + onoise_n.xcond.xmkc.nsg13_lv_pmos
let copy = copy + onoise_n.xcond.xn1.nsg13_lv_nmos + onoise_n.xcond.xn2.nsg13_lv_nmos
let copy = copy + onoise_n.xcond.xrn1.nr1 + onoise_n.xcond.xrn2.nr1
let transconductor = onoise_n.xcond.xi1.nsg13_lv_nmos + onoise_n.xcond.xi2.nsg13_lv_nmos
let transconductor = transconductor + onoise_n.xcond.xps1.nsg13_lv_pmos
let transconductor = transconductor + onoise_n.xcond.xps2.nsg13_lv_pmos
let transconductor = transconductor + onoise_n.xcond.xpc1.nsg13_lv_pmos
let transconductor = transconductor + onoise_n.xcond.xpc2.nsg13_lv_pmos
let transconductor = transconductor + onoise_n.xcond.xnm1.nsg13_lv_nmos
let transconductor = transconductor + onoise_n.xcond.xnm2.nsg13_lv_nmos
let transconductor = transconductor + onoise_n.xcond.xrm1.nr1 + onoise_n.xcond.xrm2.nr1
let transconductor = transconductor + onoise_n.xcond.xpb.nsg13_lv_pmos
let transconductor = transconductor + onoise_n.xcond.xns.nsg13_lv_nmos + onoise_n.xcond.xrc.nr1
let transconductor = transconductor + onoise_n.xcond.xt1.nsg13_lv_nmos
let transconductor = transconductor + onoise_n.xcond.xt2.nsg13_lv_nmos
let transconductor = transconductor + onoise_n.xcond.xnb.nsg13_lv_nmos + onoise_n.xcond.xrd.nr1
let resistor = onoise_n.xcond.xr.nr1
let diode = onoise_n.xcell.xmi.nsg13_lv_nmos + onoise_n.xcell.xkd.nsg13_lv_nmos
let filter = onoise_n.xcell.xrf.nr1
let output = onoise_n.xcell.xmo.nsg13_lv_nmos + onoise_n.xcell.xk.nsg13_lv_nmos
let output = output + onoise_n.xcell.xsf.nsg13_lv_nmos + onoise_n.xcell.xsd.nsg13_lv_nmos
let rest = onoise_spectrum - loop - node_x - copy - transconductor - resistor - diode - filter - output
foreach group loop node_x copy transconductor resistor diode filter output rest
  let spectrum = window*$group
  let heights = (spectrum[1,points-1] + spectrum[0,points-2])/2
  let share_ps = scale_ps*sqrt(abs(mean(bins*heights)*(points-1)))
  echo "share $group: $&share_ps ps"
end
set current_ps = $&current_ps

* trip level, r_t's thermal share on its own line
setplot $trip_plot
let x = pi*frequency*$ramp_time
let window = (sin(x)/x)^2
let points = length(frequency)
let bins = frequency[1,points-1] - frequency[0,points-2]
let spectrum = window*onoise_spectrum
let heights = (spectrum[1,points-1] + spectrum[0,points-2])/2
let trip_ps = 1e12*sqrt(mean(bins*heights)*(points-1))/$slope
let spectrum = window*onoise_n.xcell.xrt.nr1
let heights = (spectrum[1,points-1] + spectrum[0,points-2])/2
let trip_rt_ps = 1e12*sqrt(mean(bins*heights)*(points-1))/$slope
echo "share trip level: $&trip_ps ps, of which r_t $&trip_rt_ps ps"
set trip_ps = $&trip_ps

* output mirror gate, unweighted, beside kt/c of the filter capacitor and the gates on it
setplot $gate_total_plot
let gate_uv = 1e6*sqrt(onoise_total)
set gate_uv = $&gate_uv
save v(gate)
alter iprobe acmag = 1
alter vin acmag = 0
ac lin 1 1g 1g
let gate_farad = 1/(2*pi*1e9*abs(v(gate)))
let ktc_uv = 1e6*sqrt(1.380649e-23*$kelvin/gate_farad)
let gate_pf = 1e12*gate_farad
echo "gate noise $gate_uv uv rms (1 khz to 10 ghz), kt/c $&ktc_uv uv of $&gate_pf pf"

let jitter_ps = sqrt($current_ps^2 + $trip_ps^2)
let ramp_ns = 1e9*$ramp_time
let current_ua = 1e6*$current
echo "ramp $&ramp_ns ns, current $&current_ua ua, current term $current_ps ps, trip term $trip_ps ps"
if $valid
  echo "jitter_ps = $&jitter_ps"
else
  echo "error: no ramp time"
end
.endc
.end
