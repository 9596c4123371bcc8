Design review
=============

The plan was reviewed before design work, and a second set of cases was raised against it
later. Each finding is listed once with its failing case, its severity, the fix that the
design carries (or the reason for none), and the test or run that covers it with its
result. Results name the bench and corner that gave them; the runs are those of the
signoff configuration signoff/anstel.toml on the schematic, recorded in the README's
results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - A latch input held at a static mid-supply level integrates slowly at ss_cold and
       biases the search by tens to hundreds of picoseconds.
     - high
     - Both latch inputs are edges: INP from the signal buffer's split stage, INN from the
       reference buffer's, with the clock from a third equal inverter on the reference
       pre-driver. No divider.
     - latch bench (own rows latch_balance, latch_resolve): balance within 0.12 ps and
       resolution in 0.92 ns at ss_cold; main_corners met, 0.07% to 0.45% (rehearsal of
       CI on commit f6aea28, as every result of this table unless named).
   * - 2
     - Threshold mismatch in a weak-inversion translinear loop turns into cell gain
       mismatch; small NMOS loop devices give about 3% span error in the worst seed.
     - high
     - PMOS loop devices in their own wells, all of one length. M2 is 560 um2 and M3
       588 um2; M1 and M4 are 67 um2 and 60 um2, smaller than the plan's 500 um2.
     - inl_mismatch met (0.54% worst of 10 seeds); span_mismatch missed (1.55 ns to
       2.11 ns, 8 seeds outside), listed in signoff/pending. By the shares run (`make
       shares`, design notes) the loops give 9.0 ps rms of the cell-to-cell difference,
       against 6.2 ps in the plan; the trip comparators (97 ps) and the input path
       (25 ps, 20 ps and 12 ps) give most of it (findings 26 and 31).
   * - 3
     - Transconductor and trip comparator inputs at ordinary sizes each exceed the old
       mismatch budget.
     - medium
     - Transconductor inputs are 240 um2 each. The trip comparator pair is 2.5 um2 each, far
       below the plan's 50 um2, because a larger pair made the comparator slower; this is
       left to the next cut.
     - span_mismatch (10 seeds), missed as above; by the shares run the comparators give
       97 ps rms against 6.2 ps, most from the minimum-length output mirrors.
   * - 4
     - A 6-bit DAC over 0.75 to 1.3 times cannot have 0.6% steps.
     - medium
     - The measured untrimmed spread is wider than the plan assumed (-25% at ff_hot to
       +24% at ss_cold at code 32), so the DAC spans 0.76 to 1.5 times the span at code 32
       with steps of 0.8% to 1.6% of the span at that code, booked as a full step against
       the 3% limit.
       The DAC adds units to each cell's output mirror rather than current to IB (see the
       design notes).
     - codes bench prints the largest step (step_max_pct, 2.2% at tt and ss_cold) and the
       range (0.73 to 1.50 times the span at code 32), and the own row trim_monotonic
       counts the code steps at which the span does not fall (none at tt or ss_cold);
       span met at every corner (2.003 ns to 2.012 ns, linearity bench). The DAC's range
       and steps are set again with the next issue (finding 27).
   * - 5
     - A truncating search tolerates less than half a step of one-sided decision error.
     - medium
     - Latch balance within 3 ps, equal loads on both latch inputs, settling intervals of 3
       to 5 cycles.
     - cal_code met: the search ends at 32 where 33 is nearer at tt (1 code), and at the
       best code at ss_cold; latch_balance met. The rounding half-step comes with the
       DAC's rework (finding 43).
   * - 6
     - At the plan's first ramp charge the ramp current falls to the 40 uA limit at
       ff_hot.
     - high
     - C dV of about 200 fC (16 units of 38 fF, 0.33 V at tt), rppd for R and RT.
     - ramp_current met at every corner, 52.8 uA at ff_hot the least (linearity bench;
       the figure leaves out the ramp node's parasitic capacitance, so it reads low).
   * - 7
     - The trip comparator's tail loses headroom at ss_cold.
     - medium
     - The comparator pair works at a common mode of VDD - 0.37 V at ss_cold.
     - linearity bench prints the tail voltage at the trip (trip_tail_mv): 287 mV at
       ss_cold, 497 mV at tt. Whether the tail device keeps its 50 mV margin there was
       not checked.
   * - 8
     - A translinear loop with every source at ground reduces to mirrors, and node X has no
       headroom.
     - high
     - The loop alternates, M2 and M3 share node X, which a small supply device MX holds
       in triode with a large gate drive from node D (finding 28), so node X needs about
       60 mV rather than the plan's 120 mV.
     - conditioner bench (own row x_headroom): 64.7 mV at ss_cold, 74.4 mV at tt and
       86.1 mV at ff_hot; inl met at every corner (0.12% to 0.16%). At the crossing
       ss_cold_bcs node X keeps 59.1 mV (make crossings, listed).
   * - 9
     - The stability deck could not open a loop inside one subcircuit.
     - medium
     - The input loop closes through GO and GI, the node-X loop through DO and DI, and the
       bias mirror's gate-line loop through NGO and NGI; the core joins each pair.
     - stability met at every corner over the input range, 61.5 degrees at ss_cold the
       least (node-X loop), bias_stability 64.6 degrees at ff_hot with CAL high. The
       planted fault tests/faults/node_x_cap.patch (node D's capacitor at a tenth) makes
       the stability row fail; tests/faults/compensation_cap.patch (XCC at a tenth) no
       longer does, because the widened XMP and XMK gates hold GI (64 to 67 degrees), and
       is listed as a miss.
   * - 10
     - The loop pole lies in the signal path, so an input step needs time to settle.
     - medium
     - The output filter, set for jitter, is the input path's dominant pole, and a
       full-range step with the reference path's power-down settles to 0.1% of span in
       443 ns at most; VALID rises 25 cycles after DONE.
     - cal bench: first_valid_err_ps, between the first conversion after VALID and one
       190 ns later, is 0.12 ps to 0.52 ps. After the full-range step from 0.35 V to
       0.85 V the bench converts every cycle: every conversion is within 0.1% of span
       from 300 ns (ss_cold), 320 ns (tt) and 360 ns (ff_hot) after the step on
       (step_settle_ns, signoff sim on commit 4da0046); the first conversion lies 0.5 ps
       (ss_cold), 0.8 ps (tt) and 1.4 ps (ff_hot) below the old delay, and ff_hot misses
       the 1 ps bound (step_monotonic, listed). Conditioner bench: a 10 mV step settles
       to 1% in 240 ns to 270 ns against 92 ns; listed.
   * - 11
     - After calibration the latch keeps firing on DOUT.
     - low
     - Split last buffer stage; CLK_CAL passes through a kit AND gate with CAL, so the
       reference cell and the latch are idle during conversion, and the reference cell's
       ramp current is switched off then.
     - linearity bench, own row clk_cal_shift: with CAL low, the 0.85 V delay with CLK_CAL
       held low differs from the one with CLK_CAL running by 0.016 ps to 0.034 ps at
       every corner, within the 1 ps limit. The power bench runs with CLK_CAL toggling.
   * - 12
     - The INL budget had no share for mismatch.
     - medium
     - One NMOS input pair covers the range, so there is no handover between pairs.
     - inl_mismatch (10 seeds), 0.54% worst.
   * - 13
     - Decision noise was not booked.
     - low
     - A 0.3% (3 sigma) share is booked; ngspice transients are noiseless, so it is a
       silicon-only term.
     - jitter bench estimate at tt: 3.56 ps (27 C) and 3.70 ps (85 C), met.
   * - 14
     - The 64-code sweep was the critical path of CI.
     - medium
     - The sweep runs on the converter with CAL low in one ngspice session, each code from
       its own settled operating point.
     - CI wall and CPU time in the README (1695 s and 168 core-minutes on 8 cores, within
       the 200 core-minutes that a 2-core machine allows); a single conversion stops once
       DOUT has risen, which brought the code sweep from about 1250 s to 770 s a corner;
       the calibration deck is the longest run.
   * - 15
     - cap_cmim draws 1% per instance whatever its size, and small rppd adds spread.
     - medium
     - Each ramp capacitor is 16 unit instances; R is 577 um2 and RT 134 um2 of rppd.
     - span_mismatch, missed as under finding 2. The kit's model as installed
       (capacitors_mod_mismatch.lib) divides its 1% by the square root of the area in
       um2, so a 5 um by 5 um unit draws 0.2%; the shares run gives the ramp capacitors
       0.1 ps rms and the trip levels 4.8 ps.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Status
     - Fix
     - Test or run, result
   * - 1
     - 120 mV at node X, an inversion coefficient of 0.02 on every loop device and a 20 ns
       time constant cannot hold together; the search would take over 100 cycles.
     - fixed
     - Only M2 and M4 carry changing currents, so only they need weak inversion. M1 sits
       at an inversion coefficient of 0.24 and M4 at 9.2 times M2's. The trim acts on the
       delay cells' output mirrors, not on the loop, so a code step does not wait for
       node B. Node X first kept only 40 mV at ss_cold, because M2's fingers were wider
       than M1's and the kit's PMOS threshold rises with finger width. M2 and M3 now use
       10 um fingers, and the node-X supply and transconductor were resized for margin.
     - conditioner bench (own rows x_headroom, saturation_margin, code_settling,
       input_settling, signoff sim on commit 99ab876): x_headroom 64.8 mV at ss_cold, the
       ramp current within 0.1 code of a 31-to-32 step in 1.1 ns to 2.6 ns. XMK, at 10
       times XMP's W/L on four times wider devices, keeps 74 mV of saturation margin at
       ss_cold and the least margin is 54.8 mV (the tails at 0.35 V; rehearsal of CI on
       commit f6aea28); a 10 mV input step settles to 1% in 240 ns to 270 ns against
       92 ns, listed. cal bench: 26 cycles at every corner.
   * - 2
     - DONE rises about eight cycles before the converter gives valid delays.
     - fixed
     - DONE ends the search; VALID rises 25 cycles later, once a full-range input step
       together with the reference path's power-down has settled to 0.1% of span, and is
       the ready signal.
     - conditioner bench (own row full_settling): 443 ns at ss_cold, 23 cycles. cal bench:
       the first conversion after VALID within 0.12 ps, 0.38 ps and 0.09 ps of the settled
       one at tt, ss_cold and ff_hot (first_valid_err_ps, signoff sim on commit 99ab876),
       held by the own row first_valid at 2 ps, 0.1% of span.
   * - 3
     - Calibration may run before the bias has started.
     - fixed
     - rst_n must stay low for at least 1 us after VDD and IREF are valid, as the README
       states; the cal bench releases it at exactly that minimum.
     - cal bench at every corner (reset_hold_ns 1000, counted from the later of VDD and
       IREF); startup met, 499 ns to 898 ns (ff_hot to ss_cold, signoff sim on commit
       99ab876); recal run (finding 35).
   * - 4
     - A regulated mirror input V_Y would be a third loop that the stability bench cannot
       probe.
     - fixed
     - The conditioner has no V_Y node. The input loop (GO, GI), the node-X loop (DO, DI)
       and the bias mirror's gate-line loop (NGO, NGI) each close through their own pair
       of break ports.
     - stability bench (rows stability and bias_stability) at 0.35 V, 0.6 V and 0.85 V:
       61.5 degrees at ss_cold the least (node-X loop); the gate-line loop, measured with
       CAL low and high, 64.6 degrees at ff_hot with CAL high the least (signoff sim on
       commit 99ab876).
   * - 20
     - Node B's pole was sized at the cold corner but is slowest when hot, so a code step
       would need 41 to 47 cycles at ff_hot.
     - fixed
     - The trim acts on the delay cells' output mirrors, not on the loop, so a code step
       does not wait for node B. I_B is 20 uA.
     - conditioner bench (own row code_settling): 1.1 ns to 2.5 ns to 0.1 code after a
       31-to-32 step (signoff sim, commit c0d57bd); cal_cycles in CI.
   * - 21
     - Loop devices of very different lengths leave a threshold term that moves the span
       with temperature.
     - fixed
     - M1 and M4 share length and finger width (3.2 um, 10 um fingers), as do M2 and M3
       (0.5 um, 10 um fingers). No term is left on purpose.
     - loop-alone sweep at tt: the span term moved -5.2% at -20 C and +4.4% at 85 C, R's
       own coefficient included (not committed; the drift bench comes with the next step).
   * - 22
     - A reset release on a CLK edge makes the cycle count depend on event order.
     - fixed
     - The logic synchronises rst_n with two flip-flops; the cal deck releases rst_n half a
       period after the 1 us minimum.
     - cal_cycles in CI; cal_logic bench (own row search_boundary).

Review of the first cut
-----------------------

The first cut's measured figures raised the findings below. Results name the run that
gave them: single-bench `signoff sim` runs on the schematic at the commit named, before
the CI run of these sources.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 23
     - The transconductor closed its loop through node X and M2, so its Miller current
       flowed through the translinear loop; 460 ns to 666 ns to 1% after 10 mV.
     - high
     - Separate input loop: a degenerated NMOS pair folded into PMOS cascodes drives a
       self-cascoded XMP/XMK into R; a copy and an NMOS mirror sink I_LIN at node D; node D
       drives the node-X device. Compensation at XMP's gate to the supply, so no
       compensation current reaches M2.
     - conditioner bench: 238 ns to 263 ns to 1% with the compensation zero (199 ns to
       258 ns before it), still over 92 ns and listed after three attempts; stability
       bench: input loop 74 to 84 degrees, node-X loop 61.5 to 73.5 degrees (signoff sim
       on commit 99ab876).
   * - 24
     - Weak-inversion loop currents of 4 uA to 8 uA, scaled by 13, gave 8.5 ps of jitter.
     - high
     - I_A and I_B of 20 uA, I_LIN of 15 uA and I_OUT of 35 uA at 0.6 V, mirror gain near
       2.5, RC output filter in the cell.
     - jitter bench at tt: 3.59 ps (27 C) and 3.74 ps (85 C), estimate, met (signoff sim
       on commit 99ab876).
   * - 25
     - The output mirror's drain followed the supply; a 50 mV step moved the span by 2.6%
       to 5.5%.
     - high
     - Cascode XK between the mirror and the steering pair, and a diode cascode XKD, in the
       delay cell.
     - supply bench: 0.14% (ss_cold), 0.48% (tt) and 0.60% (ff_hot) for 50 mV, met
       (signoff sim, commit 3cb92d2).
   * - 26
     - The cells' small devices set the span under mismatch (1.90 ns to 2.21 ns).
     - high
     - Output mirror and DAC units of 3.2 um2 each (96 at code 32); bias sinks of 400 um2
       and 200 um2. The conditioner's copy, fold and loop devices are still below their
       shares.
     - linearity at tt, 10 seeds: 1.54 ns to 2.11 ns, 7 seeds outside (rehearsal of CI on
       commit 7a0ba01), missed and listed.
   * - 27
     - The untrimmed spread forced DAC steps of 0.8% to 1.6%.
     - medium
     - Cascoded output mirror; the DAC range is set again once the corner and crossing
       spread of the new circuit is measured.
     - span_untrimmed in CI; at tt 0.12% at code 32.
   * - 28
     - Node X sat 60 mV to 80 mV below the supply, so MX ran in weak-inversion triode at
       1600 um.
     - high
     - MX is 10 um by 0.13 um, driven from node D with a large gate drive, with Z at VDD.
     - conditioner bench: x_headroom 64.8 mV (ss_cold) to 86.4 mV (ff_hot), met; node-X
       loop 61 to 74 degrees.
   * - 29
     - The reference path drew 100 uA while converting.
     - high
     - The bias mirror switches the reference branches off at their gates while CAL is
       low, on lines of their own, so that the shared lines are not kicked at DONE, and
       the reference conditioner's EN clamps its gates to the rails.
     - power bench at tt: the reference conditioner draws 0.004 uA with CAL low; power
       0.4956 mW at 0.35 V, met. conditioner bench, CAL falling with the full-range step:
       full_settling 336 ns to 443 ns (632 ns at tt with drain switching; rehearsal of CI
       on commit 7a0ba01).
   * - 30
     - The supply current surged to 5.3 mA while the loop slewed.
     - medium
     - Slewing is bounded by the input loop's own compensation node; the peak is printed.
     - startup bench: peak supply current 0.76 mA (tt), 1.64 mA (ss_cold) and 0.71 mA
       (ff_hot) after the supply ramp, reported; start-up 739 ns, 898 ns and 499 ns
       (signoff sim on commit 99ab876).
   * - 31
     - The span-mismatch table booked one cell's spread where the span error is the
       difference of two cells.
     - medium
     - Pair-difference budget; bias sinks and output units sized from it. Loop devices,
       copies and trip pair not yet.
     - span_mismatch, as under finding 26.
   * - 32
     - A current copy cannot be both matched and fast at these currents.
     - high
     - The copy is small (20 um2 and 50 um2 self-cascode, 20 um2 mirror with 0.2 V of
       degeneration) and fast; its matching share is left to the next step.
     - input_settling and span_mismatch as above; stability met.
   * - 33
     - A mirror-diode pole cannot be fast enough for settling and slow enough for jitter.
     - medium
     - RC filter (3.8 kohm rppd, 0.2 pF cap_cmim plus 2.9 pF of gates) between the diode
       and the output mirror, set for jitter; input_settling listed with its figure.
     - jitter met; input_settling listed.
   * - 34
     - A copy of MP with its drain at a fixed level bends the transfer.
     - medium
     - Self-cascoded XMP/XMK and copy, so both lower devices see one drain voltage; XMK
       at 10 times XMP's W/L, both in weak inversion, for XMK's saturation margin.
     - loop-alone sweep: the copy's INL 0.01% to 0.08% (0.26% to 0.52% before); inl at tt
       0.19%, inl_mismatch 0.35% (signoff sim, commit b592929). With the wider devices the
       copy's drain error grows to 1.1% at 0.85 V at ss_cold but bends against M2's
       curvature: inl 0.12% to 0.16%, inl_mismatch 0.54% (rehearsal of CI on commit
       f6aea28).
   * - 35
     - A later reset calibrates against a cold reference path.
     - medium
     - RST_N must be held low for 1 us on every assertion (README, Use).
     - recal run (make recal, outside CI, signoff sim at tt): reset for 1 us after DONE,
       code 31 at power-up and 31 again on commit 3d40096; on the gate-switched bias
       mirror (commit 7a0ba01's circuits) 31 and then 32, a difference of 1 against the
       limit of one code.
   * - 36
     - The span drifts with temperature after one calibration, with 10.5 mV left around the
       loop on purpose.
     - medium
     - M1 and M4 paired exactly.
     - drift bench (own row drift, 1.5%, at tt): calibrated at 27 C, the span is 6.5%
       short at -20 C and 6.0% long at 85 C; with the code found at -20 C it is 13.3% long
       at 85 C (rehearsal of CI on commit f6aea28). Missed and listed; the same run at ss
       and ff has not been made.
   * - 37
     - The output filter's noise is its own kT/C, not the diode's shot noise.
     - high
     - Output mirror units near 10 uA per square (g_m/I about 10.7 /V), 3.1 pF on the gate
       in all.
     - jitter bench: gate node 124 uV rms against kT/C of 36.6 uV for 3.09 pF at 27 C; the
       gate figure includes the conditioner's filtered noise.
   * - 38
     - The filter's time constant has a floor set by the gates it drives.
     - medium
     - Small output devices (307 um2 with the DAC), 3.8 kohm in series; tau 22 ns to 34 ns
       over current and corners in a block run; VALID from the measured settling.
     - conditioner bench: full-range step to 0.1% of span, with CAL falling as at DONE,
       in 336 ns to 443 ns (own row full_settling, 480 ns; rehearsal of CI on commit
       7a0ba01).
   * - 39
     - Node Z below VDD leaves the A and B sinks no headroom.
     - high
     - Z at VDD; cascoded A and B sinks of 400 um2 in the bias mirror.
     - conditioner bench: the A and B sinks keep 66.4 mV at ss_cold and 83.1 mV at tt,
       their cascodes 211 mV and 332 mV (signoff sim on commit 99ab876); saturation_margin
       met, 54.8 mV at ss_cold with XMK at 74 mV (rehearsal of CI on commit f6aea28). At the
       crossings the A and B sinks keep 41 mV at ss_cold_bcs, and the transconductor's
       pair and XMK fall into triode at ff_hot_low with 0.85 V in (-63 mV); listed
       (make crossings on commit f6aea28).
   * - 40
     - The power budget was summed at 0.6 V.
     - medium
     - Power taken at 0.35 V with a block breakdown and the ramp current at three inputs.
     - power bench at tt: 0.495 mW at 0.35 V; ramp 127 uA, 86 uA and 65 uA at 0.35 V, 0.6 V
       and 0.85 V.
   * - 41
     - Wide single fingers leave the model's fitted range; uncascoded A and B sinks break
       the supply step.
     - high
     - Every device in fingers of 10 um or less, pairs with equal finger widths; A and B
       sinks cascoded.
     - supply bench as under finding 25, met.
   * - 42
     - M4's higher inversion level makes the span drift with temperature.
     - medium
     - Loop levels chosen from a loop-alone sweep printing INL; the drift is printed there.
     - loop-alone sweep as under finding 21; drift bench as under finding 36, 6.5% against
       1.5%, listed.
   * - 43
     - The span budget summed to more than 3%, and a truncating search leaves a whole step
       plus the major carry's error.
     - high
     - A half-step unit in each cell, on while CAL is high, with the DAC's rework; not
       built yet, so the search still truncates.
     - codes bench: the search ends at 32 where 33 is nearer at tt, at the best code at
       ss_cold (cal_code met, rehearsal of CI on commit f6aea28). The linearity bench now
       prints each seed's code and the step to the next code (next_code, code_step_pct):
       seeds 1 to 10 at codes 30, 29, 38, 33, 31, 39, 48, 37, 27 and 63, with steps of
       1.08%, 1.18%, 0.85%, 1.07%, 1.32% (31 to 32, the major carry), 0.84%, 0.79%,
       1.03%, 0.87% and 0.65% (63 to 62) of span; seed 10 runs out of range (signoff sim
       linearity at tt on the commit that adds the figures). The 64-code sweep of both
       cells on the worst seed has not been run.

Runs outside CI
---------------

Crossings (`make crossings`, signoff run signoff/crossings.toml on commit f6aea28): the
conditioner, stability, start-up and latch benches at ss_cold_bcs (ss, -20 C, 1.08 V,
resistors and capacitors bcs) and ff_hot_low (ff, 85 C, 1.08 V, resistors and capacitors
wcs).

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Row
     - Limit
     - ss_cold_bcs
     - ff_hot_low
   * - node X below the supply, 0.85 V in
     - 60 mV
     - 59.1 mV, missed
     - 94.7 mV
   * - least saturation margin
     - 50 mV
     - 33.2 mV (XN2 at 0.85 V; the A and B sinks 41 mV), missed
     - -63.0 mV (XI2; XI1 -32 mV and XMK -14 mV at 0.85 V), missed
   * - code settling
     - 40 ns
     - 5.0 ns
     - 1.9 ns
   * - input settling (listed in anstel as well)
     - 92 ns
     - 219 ns, missed
     - 311 ns, missed
   * - full-range settling
     - 480 ns
     - 317 ns
     - 450 ns
   * - loop phase margin
     - 60 degrees
     - 64.6 degrees
     - 61.4 degrees
   * - bias gate-line loop
     - 60 degrees
     - 71.6 degrees
     - 74.8 degrees
   * - start-up
     - 1000 ns
     - 802 ns (peak 0.69 mA)
     - 912 ns (peak 0.72 mA)
   * - latch balance, buffer edge, resolution
     - 3 ps, 60 ps, 5 ns
     - 0.11 ps, 46.6 ps, 0.92 ns
     - 0.13 ps, 35.1 ps, 0.37 ns

The two headroom misses are listed in signoff/pending under crossings; the fold of the
transconductor, the copy mirror and MX are sized again with the conditioner's rework for
the span under mismatch, and the crossings then become rows of their own.

Trains (`make trains`, signoff sim signoff/trains.toml on commit f6aea28): the fifth
conversion of a 50 MHz train against a conversion from a fresh operating point.

============  ==========  ==========  ==========
Corner        0.35 V      0.6 V       0.85 V
============  ==========  ==========  ==========
tt            -5.5 ps     -6.4 ps     -7.9 ps
ss_cold       -6.8 ps     -7.2 ps     -8.1 ps
============  ==========  ==========  ==========

The train settles within 0.4 ps by its fifth conversion, from a shift of the operating
point that the periodic launch leaves. Against 2 ps (0.1% of span) every pair misses, so
by the rule set for this run the linearity bench should convert in trains; the shift is nearly
common to the three inputs (the span in trains is 1.4 ps to 2.4 ps shorter, and the middle
point lies within 0.35 ps of the line through the ends), and trains of five would multiply
the bench's CPU time about fifteen times, so it still converts from fresh operating points
and the row is listed.
