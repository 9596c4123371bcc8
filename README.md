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
of commit a711b78 (SIGNOFF OPEN), on the schematic with estimated wire loads (no layout
exists yet), unless a row names another run; the rehearsal of f6aea28, on the same
circuits, gave the same figures. No figure comes from a model or an extracted layout. The
jitter figure is an estimate from `.noise`, because ngspice transients are noiseless. As
the specification defines it, the estimate counts the noise of the starving current and of
the trip level over the ramp. It leaves out the noise of the delay cell's trip comparator,
which no bench here simulates. An estimate of it outside the benches (the pair's input
noise over the ramp's slope at the trip) takes the delay jitter above 4 ps. The power
figure is that of the converter alone (VDD with IREF), with the code and CAL held by
sources. The calibration logic's power is not in it and has not been measured, and the
logic's flip-flops stay clocked at 50 MHz after DONE.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| INL, 17 points, best-fit line | at most 1% of span | 0.12% to 0.16% | every corner, worst ss_cold | met |
| INL, 10 mismatch seeds | at most 1% | 0.54% worst | tt | met |
| span after calibration | 1.94 ns to 2.06 ns | 2.003 ns to 2.012 ns | every corner | met |
| span, 10 mismatch seeds | 1.94 ns to 2.06 ns | 1.55 ns to 2.11 ns, 8 seeds outside | tt | missed, pending |
| span error before calibration (code 32) | reported | -3.0% to +2.4% | ss_cold to ff_hot | reported |
| delay at 0.35 V after trim | reported | 3.22 ns to 4.03 ns | every corner | reported |
| least ramp current, 0.85 V | at least 40 uA | 52.8 uA | ff_hot | met |
| calibration cycles from reset release | at most 40 | 26 | every corner | met |
| calibrated code against the 64-code sweep | within 1 code | 1 (32 against 33) at tt, 0 at ss_cold | tt, ss_cold | met |
| whole circuit, span error after power-up calibration | at most 3% | 0.45% | tt | met |
| the same at every corner | at most 3% | 0.07% to 0.45% | every corner | met |
| jitter at 0.6 V input, estimate from .noise (starving current and trip level, not the trip comparator) | at most 4 ps rms | 3.56 ps (27 C), 3.70 ps (85 C) | tt | met |
| settled span change for a 50 mV supply step (span at VDD and at VDD ± 50 mV, code held) | at most 1% | 0.14% to 0.57% | every corner, worst ff_hot | met |
| supply power of the converter (VDD with IREF), 0.35 V, converting, CAL low | at most 0.5 mW | 0.4948 mW | tt | met |
| least loop phase margin, input and node-X loops | at least 60 degrees | 61.6 degrees | every corner, worst ss_cold (node-X loop) | met |
| start-up after the supply ramp | at most 1000 ns | 492 ns to 886 ns | every corner, worst ss_cold | met |
| peak supply current during start-up | reported | 0.70 mA to 1.25 mA | every corner, worst ss_cold | reported |
| latch balance point | within 3 ps | 0.12 ps at most | every corner | met (own row) |
| buffer edge into the counter load | at most 60 ps | 46.6 ps | ss_cold | met (own row) |
| latch resolution of 1 ps | at most 5 ns | 0.92 ns | ss_cold | met (own row) |
| 0.85 V delay shift with CLK_CAL held, CAL low | within 1 ps | 0.016 ps to 0.034 ps | every corner | met (own row) |
| trim sweep, code steps at which the span does not fall | none | 0 (largest step 2.2% of span) | tt, ss_cold | met (own row) |
| calibration logic with an emulated decision, wrong searches of eight boundary codes | none | 0 | every corner | met (own row) |
| node X below the supply, 0.85 V input | at least 60 mV | 64.7 mV to 86.1 mV | every corner, worst ss_cold | met (own row) |
| conditioner saturation margin, 0.35 V to 0.85 V | at least 50 mV | 54.8 mV (the tails at 0.35 V; XMK 74 mV) | ss_cold | met (own row) |
| ramp current after a trim code step, to 0.1 code | at most 40 ns | 1.1 ns to 2.6 ns | every corner | met (own row) |
| ramp current after a 10 mV input step, to 1% | at most 92 ns | 240 ns to 270 ns | every corner, worst ff_hot | missed, pending (own row) |
| full-range step with CAL falling, to 0.1% of span | at most 480 ns | 333 ns to 420 ns | every corner, worst ss_cold | met (own row) |
| bias gate-line loop, CAL low and high | at least 60 degrees | 64.6 degrees | every corner, worst ff_hot | met (own row) |
| conversions after the full-range step outside their bounds | none | 1 at ff_hot (the first, 1.4 ps below), none at tt and ss_cold | every corner | missed, pending (own row) |
| first conversion after VALID against the settled one | within 2 ps (0.1% of span) | 0.12 ps to 0.52 ps | every corner | met (own row) |
| span change at -20 C and 85 C with the code calibrated at 27 C | at most 1.5% | 6.5% (-6.5% and +6.0%) | tt | missed, pending (own row) |
| span change at 85 C with the code calibrated at -20 C | reported | 13.3% | tt | reported (own row) |
| recalibration after a 1 us reset against the power-up code | within 1 code | 1 (31, then 32) | tt | met (`make recal`, outside CI, signoff sim on commit 7a0ba01) |
| fifth conversion of a 50 MHz train against a fresh operating point | within 2 ps (0.1% of span) | 7.9 ps (tt), 8.1 ps (ss_cold) | tt, ss_cold | missed, pending (`make trains`, outside CI, on commit f6aea28) |
| the short benches at the crossings (ss, -20 C, 1.08 V, fast R and C; ff, 85 C, 1.08 V, slow R and C) | the project's rows | saturation margin -63 mV (ff_hot_low), node X 59.1 mV (ss_cold_bcs); the other rows met | both crossings | missed, pending (`make crossings`, outside CI, on commit f6aea28) |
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

The whole of CI (`.ci/run`) took 1695 s (28 minutes) of wall time and 168 core-minutes of
CPU time on 8 cores in the rehearsal of commit a711b78, and 2063 s and 204 core-minutes in
the rehearsal of commit 83a2cce, whose benches and circuits are the same (it changed only
this file and the design review). The budget is 200 core-minutes, which a 2-core machine
needs within CI's 120 minutes (about 102 minutes there at 204), so the second run is 2%
over it; the spread between the two runs is the machine's, and cutting the CPU time with
a margin is open work. The calibration deck
(about 21 minutes a corner) and the linearity bench's 13 sessions (about 4 minutes each)
take most of it; a single conversion stops once DOUT has risen.

| Outside CI | What it does |
|---|---|
| `make shares` | the sources of the cell-to-cell difference that sets the span after calibration, by operating point over the 10 seeds, each group's mismatch alone |
| `make trains` | a conversion from a fresh operating point against the fifth of a 50 MHz train, at tt and ss_cold |
| `make crossings` | the conditioner, stability, start-up and latch benches at the two crossings of the specification's ranges |

## Use

Hold `rst_n` low for at least 1 us after VDD and IREF have settled, and for at least 1 us
on every later assertion. The reference path (its conditioner, delay cell and bias
branches) runs only while CAL is high, so after a reset it needs that time to start before
the first decision; start-up takes at most 898 ns after the supply ramp (ss_cold). The
search then takes 26 clock cycles from the release of `rst_n` to DONE (at most 34), raises
DONE and lowers CAL, and the selector passes VIN while the reference path powers down.
VALID rises 25 cycles (500 ns) after DONE, once a full-range input step, taken together
with the reference path's power-down, has settled to 0.1% of span (443 ns at most, at
ss_cold); conversions before VALID are not valid. In the cal bench (rehearsal of
a711b78) the first conversion after VALID lies within 0.52 ps of the settled one at every
corner.

After VALID, a 10 mV step at the input reaches 1% of its change in the delay after 240 ns
to 270 ns, and a full-range step reaches 0.1% of span after 300 ns to 360 ns, because the
input loop and the output filter that holds the jitter estimate within 4 ps set the
input's bandwidth: the 1% settling is 4.6 time constants of 52 ns to 59 ns, about 3 MHz. A
conversion within that time after an input step lies between the old and new delays,
except that the first conversion after a full-range rising step may fall up to 1.4 ps
(0.07% of span) below the old delay at ff_hot (listed in signoff/pending). These figures
come from the conditioner and cal benches at tt, ss_cold and ff_hot (signoff sim on
commit 4da0046).

The supply-step row gives the settled change of span. Conversions made while the supply
moves, and during the input loop's recovery after a supply step, miss 1% of span (50 MHz
trains across a 50 mV step at tt, ss_cold and ff_hot, runs outside the benches).

Calibration fixes the span at one temperature, reference current and CLK_CAL skew:

- Temperature: with the code found at 27 C the span is 6.5% short at -20 C and 6.0% long
  at 85 C, 0.10% to 0.14% per kelvin (drift bench at tt). Reset and calibrate again after
  a change of 7 K to hold the span within 1%. This misses the project's row of 1.5% over
  the range and is listed in signoff/pending.
- CLK_CAL: the search sets the span to the skew between CLK and CLK_CAL, so a skew error
  of 20 ps is 1% of span. 2.02 ns of skew gave a span of 2.033 ns at code 31 against
  2.012 ns at code 32 with 2.00 ns (a hand run of the converter harness at tt on commit
  f6aea28, outside CI).
- IREF: 1% more reference current after calibration shortened the span by 1.5% (same
  hand run, code 32). Calibrate again after IREF changes.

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
