# Anstel

Anstel is a self-calibrating linear voltage-to-delay converter for the front end of a
time-based ADC on IHP SG13G2 (sg13_lv devices, 1.2 V). An input between 0.35 V and 0.85 V
sets the delay from the rising edge of the reference clock (CLK) to the rising edge of the
output (DOUT), which rises linearly with the input over a span of 2.0 ns. At power-up a
successive-approximation search trims the span against a matched reference cell through a
StrongARM time comparator.

The delay element is a current-starved stage whose starving current comes from a
linearizing conditioner. A transconductor forces the input across an rppd resistor, and a
PMOS translinear loop returns the reciprocal of that current, so the delay, not the
current, is linear in the input. The cell trips when its ramp falls by IT times RT, an rppd
resistor like the conditioner's, so resistor spread and the supply cancel to first order.

```
             VREFHI ─┐                                      ┌─ DOUT (counter)
        VIN ── in_mux ── conditioner ── delay_cell ── out_buffer ─┤
                           │  (signal)       │            └─ TAP ─┐
                 trim_dac ─┼─────────────────┤                    strongarm ── CMP
                           │  (reference)    │            ┌─ TAP ─┘   │ CLK
     VREFLO ── in_mux ── conditioner ── delay_cell ── out_buffer ─┴─ CK ─┘
                                             ▲
 IREF ── bias_mirror (all bias currents)     └─ CLK_CAL gated by CAL
                    anstel_cal (SystemVerilog): CMP in, TRIM[5:0], CAL, DONE, VALID out
```

## Results

Figures from `signoff run signoff/anstel.toml` in a rehearsal of .ci/run on a clean clone
of commit 1ecdad6, on the schematic with estimated wire loads (no layout exists yet). No
figure comes from a model or an extracted layout. The jitter figure is an estimate from
`.noise`, because ngspice transients are noiseless.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| INL, 17 points, best-fit line | at most 1% of span | 0.19% to 0.27% | every corner, worst ff_hot | met |
| INL, 10 mismatch seeds | at most 1% | 0.49% worst | tt | met |
| span after calibration | 1.94 ns to 2.06 ns | 2.000 ns to 2.009 ns | every corner | met |
| span, 10 mismatch seeds | 1.94 ns to 2.06 ns | 1.54 ns to 2.11 ns, 7 seeds outside | tt | missed, pending |
| span error before calibration (code 32) | reported | -3.8% to +2.5% | ss_cold to ff_hot | reported |
| delay at 0.35 V after trim | reported | 3.19 ns to 4.05 ns | every corner | reported |
| least ramp current, 0.85 V | at least 40 uA | 53.1 uA | ff_hot | met |
| calibration cycles from reset release | at most 40 | 26 | every corner | met |
| calibrated code against the 64-code sweep | within 1 code | 0 | tt, ss_cold | met |
| whole circuit, span error after power-up calibration | at most 3% | 0.89% | tt | met |
| the same at every corner | at most 3% | 0.24% to 0.89% | every corner | met |
| jitter at 0.6 V input, estimate from .noise | at most 4 ps rms | 3.59 ps (27 C), 3.74 ps (85 C) | tt | met |
| span change for a 50 mV supply step | at most 1% | 0.14% to 0.59% | every corner, worst ff_hot | met |
| supply power at 0.35 V, converting, CAL low | at most 0.5 mW | 0.4956 mW | tt | met |
| least loop phase margin, input and node-X loops | at least 60 degrees | 61.5 to 63.7 degrees | every corner, worst ss_cold | met |
| start-up after the supply ramp | at most 1000 ns | 499 ns to 898 ns | every corner, worst ss_cold | met |
| peak supply current during start-up | reported | 0.71 mA to 1.64 mA | every corner, worst ss_cold | reported |
| latch balance point | within 3 ps | 0.09 ps to 0.12 ps | every corner | met (own row) |
| buffer edge into the counter load | at most 60 ps | 46.6 ps | ss_cold | met (own row) |
| latch resolution of 1 ps | at most 5 ns | 0.92 ns | ss_cold | met (own row) |
| 0.85 V delay shift with CLK_CAL held, CAL low | within 1 ps | 0.015 ps to 0.032 ps | every corner | met (own row) |
| trim sweep, code steps at which the span does not fall | none | 0 (largest step 2.2% of span) | tt, ss_cold | met (own row) |
| calibration logic with an emulated decision, wrong searches of eight boundary codes | none | 0 | every corner | met (own row) |
| node X below the supply, 0.85 V input | at least 60 mV | 64.8 mV to 86.4 mV | every corner, worst ss_cold | met (own row) |
| conditioner saturation margin, 0.35 V to 0.85 V | at least 50 mV | 26.6 mV (XMK) | ss_cold | missed, pending (own row) |
| ramp current after a trim code step, to 0.1 code | at most 40 ns | 1.1 ns to 2.6 ns | every corner | met (own row) |
| ramp current after a 10 mV input step, to 1% | at most 92 ns | 238 ns to 263 ns | every corner, worst ff_hot | missed, pending (own row) |
| full-range step with CAL falling, to 0.1% of span | at most 480 ns | 336 ns to 443 ns | every corner, worst ss_cold | met (own row) |
| bias gate-line loop, CAL low and high | at least 60 degrees | 64.6 to 73.5 degrees | every corner, worst ff_hot | met (own row) |
| conversions after the full-range step outside their bounds | none | 1 (the first, 1.2 ps to 1.8 ps below) | every corner | missed, pending (own row) |
| first conversion after VALID against the settled one | within 2 ps (0.1% of span) | 0.09 ps to 0.38 ps | every corner | met (own row) |
| recalibration after a 1 us reset against the power-up code | within 1 code | 1 (31, then 32) | tt | met (`make recal`, outside CI, signoff sim on commit 7a0ba01, whose circuits are those of 1ecdad6) |
| model, logic bench, reset test, flow, drawn core | | not built yet | | pending |

## Set-up

The project needs `signoff`, the sign-off command installed on the design machines: only
its last line SIGNOFF PASS signs a release off, and SIGNOFF OPEN means that every item that
failed is listed in signoff/pending. It also needs ngspice 45 with the IHP SG13G2 PDK under
`PDK_ROOT`, Verilator for d_cosim, Python 3 with NumPy, and pytest for the tests.

| Command | What it does |
|---|---|
| `make` | builds the calibration logic for d_cosim from source, then runs the cal bench at typical (power-up, the search through the logic, conversions at 0.35 V and 0.85 V) and prints its results |
| `make test` | runs what CI runs: the measurement scripts' tests, then `signoff run signoff/anstel.toml` |
| `make recal` | outside CI: calibrates, resets for 1 us after DONE, calibrates again and compares the two codes at typical |

The whole of CI (`.ci/run`) took 2353 s (39 minutes) of wall time and 248 core-minutes of
CPU time on 8 cores, with the machine to itself, in the rehearsal of commit 1ecdad6.
That CPU time is over the 200 core-minutes that a 2-core machine allows within CI's
120 minutes (about 124 minutes there), and cutting it is open work. The calibration deck
(about 33 minutes a corner), the 64-code sweep (about 25 minutes a corner) and the
linearity bench's 13 sessions (about 5 minutes each) take most of it.

## Use

Hold `rst_n` low for at least 1 us after VDD and IREF have settled, and for at least 1 us
on every later assertion. The reference path (its conditioner, delay cell and bias
branches) runs only while CAL is high, so after a reset it needs that time to start before
the first decision; start-up takes at most 898 ns after the supply ramp (ss_cold). The
search then takes 26 clock cycles from the release of `rst_n` to DONE (at most 34), raises
DONE and lowers CAL, and the selector passes VIN while the reference path powers down.
VALID rises 25 cycles (500 ns) after DONE, once a full-range input step, taken together
with the reference path's power-down, has settled to 0.1% of span (443 ns at most, at
ss_cold); conversions before VALID are not valid. In the cal bench the first conversion
after VALID lies within 0.4 ps of the settled one at every corner.

After VALID, a 10 mV step at the input reaches 1% of its change in the delay after 238 ns
to 263 ns, and a full-range step reaches 0.1% of span after 320 ns to 360 ns, because the
output filter that holds the jitter within 4 ps sets the input's bandwidth. A conversion
within that time after an input step lies between the old and new delays, except that the
first conversion after a full-range rising step may fall up to 1.8 ps (0.09% of span)
below the old delay (listed in signoff/pending). These figures come from the conditioner
and cal benches at tt, ss_cold and ff_hot (signoff sim on commit 99ab876).

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IREF | input | 10 uA reference current, sunk by the mirror |
| VIN | input | converted voltage, 0.35 V to 0.85 V |
| VREFHI, VREFLO | input | 0.85 V and 0.35 V calibration levels |
| CLK | input | 50 MHz reference clock; its rising edge launches the signal cell |
| CLK_CAL | input | the clock 2.0 ns later; launches the reference cell while CAL is high |
| TRIM[5:0], CAL | input | from the calibration logic |
| CMP | output | latch decision, 1 when the signal edge is late |
| DOUT | output | delayed edge to the counter |

## Documents

The design review and its results are in doc/design_review.rst, and the failures met during
design, with their causes and fixes, in doc/design_notes.rst. The converter's blocks are
one SPICE subcircuit a file in ip/, the logic is in rtl/, and each bench has a folder in
benches/.
