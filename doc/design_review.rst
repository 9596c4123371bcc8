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
     - latch bench (own rows latch_balance, latch_resolve): balance within 0.51 ps and
       resolution in 0.84 ns at ss_cold; main_corners met.
   * - 2
     - Threshold mismatch in a weak-inversion translinear loop turns into cell gain
       mismatch; small NMOS loop devices give about 3% span error in the worst seed.
     - high
     - PMOS loop devices in their own wells, all of one length. M2 is 560 um2 and M3
       588 um2; M1 and M4 are 67 um2 and 60 um2, smaller than the plan's 500 um2.
     - inl_mismatch met (0.71% worst of 10 seeds); span_mismatch missed (1.84 ns to
       2.49 ns), listed in signoff/pending. Most of that spread comes from the cells'
       small mirror, trim and comparator devices, not yet sized for matching.
   * - 3
     - Transconductor and trip comparator inputs at ordinary sizes each exceed the old
       mismatch budget.
     - medium
     - Transconductor inputs are 240 um2 each. The trip comparator pair is 2.5 um2 each, far
       below the plan's 50 um2, because a larger pair made the comparator slower; this is
       left to the next cut.
     - span_mismatch (10 seeds), missed as above.
   * - 4
     - A 6-bit DAC over 0.75 to 1.3 times cannot have 0.6% steps.
     - medium
     - The measured untrimmed spread is wider than the plan assumed (-25% at ff_hot to
       +24% at ss_cold at code 32), so the DAC spans 0.76 to 1.5 times the span at code 32
       with steps of 0.8% to 1.6% of the span at that code, booked as a full step against
       the 3% limit.
       The DAC adds units to each cell's output mirror rather than current to IB (see the
       design notes).
     - codes bench prints the largest step (step_max_pct) and the range, and the own row
       trim_monotonic counts the code steps at which the span does not fall (none at tt
       or ss_cold); span met at every corner (2.001 ns to 2.019 ns, linearity bench).
   * - 5
     - A truncating search tolerates less than half a step of one-sided decision error.
     - medium
     - Latch balance within 3 ps, equal loads on both latch inputs, settling intervals of 3
       to 5 cycles.
     - cal_code at tt and ss_cold; latch_balance met.
   * - 6
     - At the plan's first ramp charge the ramp current falls to the 40 uA limit at
       ff_hot.
     - high
     - C dV of about 200 fC (16 units of 38 fF, 0.33 V at tt), rppd for R and RT.
     - ramp_current met at every corner, 49.6 uA at ff_hot the least (linearity bench;
       the figure leaves out the ramp node's parasitic capacitance, so it reads low).
   * - 7
     - The trip comparator's tail loses headroom at ss_cold.
     - medium
     - The comparator pair works at a common mode of VDD - 0.37 V at ss_cold.
     - linearity bench prints the tail voltage at the trip (trip_tail_mv): 284 mV at
       ss_cold, 492 mV at tt. Whether the tail device keeps its 50 mV margin there was
       not checked.
   * - 8
     - A translinear loop with every source at ground reduces to mirrors, and node X has no
       headroom.
     - high
     - The loop alternates, M2 and M3 share node X, which the transconductor regulates
       through a supply device that runs in triode, so node X needs only about 40 mV
       rather than the plan's 120 mV.
     - startup bench prints the least node-X headroom (x_headroom_mv): 40 mV at ss_cold,
       48 mV at tt, 58 mV at ff_hot; inl met at every corner (0.33% to 0.64%).
   * - 9
     - The stability deck could not open a loop inside one subcircuit.
     - medium
     - The conditioner's one loop closes through the ports GO and GI, which the core joins.
     - stability met at every corner over the input range, 69 degrees at ff_hot the
       least; the planted fault tests/faults/miller_cap.patch makes it fail.
   * - 10
     - The loop pole lies in the signal path, so an input step needs time to settle.
     - medium
     - The loop crosses near 1 MHz, so a full-range step settles in about 1 us. VALID
       rises 60 cycles after DONE, and benches wait 1.2 us after each input step.
     - cal bench: first_valid_err_ps, between the first conversion after VALID and one
       200 ns later, is 2 ps or less at every corner. After the full-range step from
       0.35 V to 0.85 V the bench converts every cycle: every conversion is within
       0.1% of span from 645 ns (ff_hot), 785 ns (tt) and 1005 ns (ss_cold) after the
       step on, inside the 1.2 us that VALID waits (step_settle_ns, rehearsal of CI on
       commit dc09f37). Conditioner bench: a 10 mV step settles to 1% in 460 ns
       to 666 ns, against the plan's 20 ns time constant; listed.
   * - 11
     - After calibration the latch keeps firing on DOUT.
     - low
     - Split last buffer stage; CLK_CAL passes through a kit AND gate with CAL, so the
       reference cell and the latch are idle during conversion, and the reference cell's
       ramp current is switched off then.
     - linearity bench, own row clk_cal_shift: with CAL low, the 0.85 V delay with CLK_CAL
       held low differs from the one with CLK_CAL running by 0.013 ps to 0.036 ps at
       every corner, within the 1 ps limit. The power bench runs with CLK_CAL toggling.
   * - 12
     - The INL budget had no share for mismatch.
     - medium
     - One NMOS input pair covers the range, so there is no handover between pairs.
     - inl_mismatch (10 seeds).
   * - 13
     - Decision noise was not booked.
     - low
     - A 0.3% (3 sigma) share is booked; ngspice transients are noiseless, so it is a
       silicon-only term.
     - jitter bench estimate: 11.4 ps at tt, missed, listed in signoff/pending.
   * - 14
     - The 64-code sweep was the critical path of CI.
     - medium
     - The sweep runs on the converter with CAL low in one ngspice session, each code from
       its own settled operating point.
     - CI wall time in the README; the code sweep and the calibration deck are the
       longest runs.
   * - 15
     - cap_cmim draws 1% per instance whatever its size, and small rppd adds spread.
     - medium
     - Each ramp capacitor is 16 unit instances; R is 577 um2 and RT 134 um2 of rppd.
     - span_mismatch, missed as under finding 2.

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
       input_settling, signoff sim on commit 65fd235): x_headroom 65.8 mV at ss_cold,
       saturation_margin 52.5 mV at ss_cold, the ramp current within 0.1 code of a
       31-to-32 step in 5.3 ns or less. A 10 mV input step settles to 1% in 460 ns to
       666 ns against 92 ns, listed. cal bench: 26 cycles.
   * - 2
     - DONE rises about eight cycles before the converter gives valid delays.
     - fixed
     - DONE ends the search; VALID rises 60 cycles later, once a full-range input step
       has settled, and is the ready signal.
     - cal bench: first_valid_err_ps, 2 ps or less.
   * - 3
     - Calibration may run before the bias has started.
     - fixed
     - rst_n must stay low for at least 1 us after VDD and IREF are valid, as the README
       states; the cal bench releases it at exactly that minimum.
     - cal bench at every corner (reset_hold_ns 1000); startup row, missed by up to
       36 ns and listed.
   * - 4
     - A regulated mirror input V_Y would be a third loop that the stability bench cannot
       probe.
     - fixed
     - The conditioner has no V_Y node. R runs from node S to ground, and M2 feeds it
       directly, so the transconductor and node X form one loop, which has break ports.
     - stability bench.
