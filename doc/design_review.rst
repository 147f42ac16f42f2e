Design review
=============

The plan was reviewed before any circuit existed, once by three passes over the specification and
the plan (R1 to R10) and once more by a second reading (S1, S2). Changes made to the plan while the
first cut was built were reviewed again by a reviewer who had no part in them (A-numbers). Each line
gives the failing case, its severity, the fix or the reason for none, the bench or test that covers
it and its state now. Figures are from the schematic and name their run; "sign-off run" means
``signoff run signoff/errtank.toml`` on commit 2bf6d8b.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state now
   * - R1
     - DC-coupled complementary pair under the tail and EN switch needs 1.7 to 1.85 V at ss_cold
       against 1.37 V, so the tail collapses.
     - serious
     - pfet gates AC-coupled through MIM, nfet pair DC cross-coupled, wells on TOP. The pfet gates
       are biased at VB from a common-mode replica (A-review item C1), which holds VB near VSS at
       ss_cold (0.07 V at the operating point).
     - Row core_current (1.8 to 2.2 mA); osc prints top_v, tail_vsd_v, switch_vsd_v and icore_ma
       at every corner. Met: icore_ma 1.93 to 1.98 mA against 2.0 mA at all four corners, tail_vsd_v at least 0.32 V and
       switch_vsd_v at most 0.08 V at ss_cold, top_v 1.15 to 1.23 V (sign-off run).
   * - R2
     - Tank capacitance 0.96 to 1.41 pF a side puts both bands above 2.6 GHz.
     - serious
     - Fixed MIM in errtank_bank, now 0.87 pF a side.
     - tuning prints the band edges. Met: 2.26 to 2.69 GHz at tt (sign-off run).
   * - R3
     - Varactor gate on the tank common mode puts the C-V step above the tune range.
     - serious
     - Varactor gates AC-coupled and held at VSS through 5.2 kOhm, source and drain on VTUNE.
     - tuning prints f at 0.2, 0.55, 0.9, 1.25 and 1.6 V in both bands and the least share of a
       band's span that one 0.35 V step carries. Open: the step sits at 0.9 to 1.25 V as planned, but the 0.2 to 0.55 V step carries only
       1.5 to 9% of a band's span (1.5% at ff_cold and ss_cold) against 10% (sign-off run). Listed in signoff/pending.
   * - R4
     - Band step and span budgets leave no overlap at cap-high corners.
     - serious
     - Step as a window (5.0 to 5.5% at tt), band span at least 8.5%.
     - tuning prints band_step_pct, span_b0_pct, span_b1_pct and overlap_mhz. Met: step 5.1% at tt and 4.8 to 5.6% over the corners, spans 12 to 14%, overlap at least
       157 MHz (sign-off run).
   * - R5
     - Spiral Q at ss_hot near 3.5, not 4.2.
     - serious
     - Budgets built on Q = 3.5 at ss_hot.
     - spiral command bench prints q_single, q_stacked and l_nh at every corner. Run: q_stacked 5.68 at tt, 3.80 at ss_hot, 6.09 at ss_cold, 8.81 at ff_cold; swing at
       ss_hot at least 1.01 Vpp (sign-off run).
   * - R6
     - A tail filter sized by its pole alone lets its resistor set the phase noise.
     - serious
     - Filter 410 kOhm and 20 pF, pole near 20 kHz.
     - tailnoise bench, row tail_noise (at most 50 pA/rtHz at 1 MHz into the core). Met: 27.1 to
       33.9 pA/rtHz, 43 to 66% of it the filter resistor's (ff_cold worst, sign-off run of .ci/run on
       8be49eb). The model finds the same density at the balanced point (28 to 34 pA/rtHz) and turns
       it into phase noise through the frequency pushing, up to 91 MHz/mA: -113.3 dBc/Hz at ff_cold.
       The planted fault, the filter resistor drawn a hundred times short, puts about 150 pA/rtHz into
       the core and fails the phase_noise row: -103.2 dBc/Hz at tt, -102.1 at ss_cold, -99.5 at
       ff_cold (same run); a capacitor returned to VSS instead of VDD
       changed nothing in .noise, so it was not chosen.
   * - R7
     - Off bank switch nodes at 0 V are pulled below VSS by the swing.
     - serious
     - Switch nodes biased from BAND's complement, now through an equal pair of resistors (S2).
     - Row bank_node_floor (at least 0 V); osc prints bank_node_min_v and bank_node_max_v. Met: in band 0 the off nodes stay between 0.21 V (ss_cold) and 1.46 V (ff_cold) (sign-off
       run).
   * - R8
     - A bench can read a frequency from a dead or unsettled oscillator.
     - serious
     - Seeded trrandom kick sized by hand from the thermal noise of a 470 Ohm tank (no .noise run
       sized it), no .ic. errtank/measure.py prints a
       frequency or swing only when the last 50 cycles swing at least 0.3 V and lie within 2%.
     - tests/test_measure.py runs the tuning deck with IBIAS = 0 and checks that no frequency is
       printed. Met: the test passes (make test).
   * - R9
     - With IBIAS arriving at the EN edge, or VDD ramping with EN high, the 20 kHz filter delays
       start-up by microseconds.
     - serious
     - Filter resistor bypassed while EN = 0 and, since A2, for 200 ns after EN rises. The
       required order (IBIAS at least 1 us before EN) is stated in the README. The two cases are
       recorded.
     - startup at every corner. Met: 3.2 to 16.7 ns (sign-off run). Recorded cases at tt, band 0, VTUNE 0.9 V, on commit
       2bf6d8b: ``signoff sim signoff/errtank.toml startup --corner tt --at band=0 --at vtune=0.9``
       with ``--at late=1 --at tstop=1e-6`` (IBIAS stepped at the EN edge) gives tank_ns 117 and
       out_ns 65, and with ``--at ramp=1 --at tstop=2e-6 --at tmax=1e-11`` (1 us VDD ramp, EN
       high) gives tank_ns 213 and out_ns 138, from EN's mid-supply crossing on the ramp. Both
       miss 100 ns, so the required order stays. Before the bypass hold (A2) the first case had
       not started after 2 us.
   * - R10
     - Sign-off run time.
     - budget
     - Transients of 80 ns (osc, from 40 ns), a 215 ns VTUNE ramp a band (tuning), 300 ns
       (startup), 450 ns (band change) and 1 us (EN toggle), starting with VTUNE and the bias at
       their operating point.
     - Not met: ``.ci/run`` took 66 minutes on 8 cores on a clean clone (commit a6d0d67), against the 30-minute aim; the EN-toggle, tuning and divider benches on extracted netlists take most of it.
   * - S1
     - The phase-noise model counts only tank Q and the core and tail current noise. At ss_hot with
       VTUNE mid-transition, the varactor bias resistors and the VTUNE source add FM noise through a
       slope near 450 MHz/V and the total misses -108 dBc/Hz while the model prints about -115.
     - serious
     - Not built yet. The model must add the slope squared times the .noise voltage density at the
       varactor gates and at VTUNE, at each band's steepest tune point; the bias resistors and the
       slope are then sized from the total.
     - Listed in signoff/pending (model_fm_noise). The tuning bench already prints the slopes' data.
   * - S2
     - Off switch nodes biased at VDD peak near VDD + 0.49 V (2.47 V at ff_cold), above the
       switch's 1.95 V rating.
     - serious
     - An equal resistor from each switch node to VSS: off level VDD/2, on level 0 V.
     - Row bank_node_ceiling (at most 1.95 V) on the osc bench's bank_node_max_v. Met: at most 1.46 V at ff_cold (sign-off run).

Review of the changes made while building the first cut
-------------------------------------------------------

The changes reviewed were the pfet gate bias from a common-mode replica (C1), the bank's off level at
VDD/2 (C2), the tank sizes (C3), the tail sizes (C4) and the buffer (C5). The reviewer worked from
the specification and the plan alone, with a netlist of its own built from the changed plan (spiral
as an inductor with a series resistance and 0.15 pF a side, no wire loads).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state now
   * - A1
     - cover_high misses at ss_hot, band 0, 0.2 V: 2.41 to 2.45 GHz in the reviewer's netlist.
     - serious
     - None needed for the built design. With the spiral model (65 fF a port, not 0.15 pF) and the
       CW wire loads, the built VCO tops out at 2.54 GHz at ss_hot.
     - tuning at every corner. Met: f_max 2.543 GHz at ss_hot, f_min 2.362 GHz at ff_cold (sign-off run).
   * - A2
     - When EN closes the series switch the tail, in deep triode while EN = 0, moves into
       saturation and dumps about 0.9 pC of gate charge on the filter node. The node steps 25 mV
       at tt and the 410 kOhm resistor restores it over 12 to 16 us, so the core runs at 2.46 mA
       (+24%) long after every enable (confirmed on the built circuit at tt: 2.457 mA at 100 ns
       and at 590 ns after EN).
     - serious
     - The bypass gate now stays closed for about 200 ns after EN rises (HOLD, from a 300 kOhm and
       1 pF delay and a NAND), so the diode returns the charge before the filter is left alone.
       The bypass switches are 10 um so that the filter node settles in about 60 ns.
     - Row tail_bias_after_enable (within 2 mV) on the startup bench's tail_gate_shift_mv (the
       filter node over the last 20 ns of a 300 ns run against its level before EN); the bench also
       prints icore_end_ma. Met: the filter node moves at most 0.71 mV
       and icore_end_ma is 1.93 to 1.99 mA at every corner (sign-off run).
   * - A3
     - Varactor gates swing about 0.86 of the tank node around 0 V, so gate to source and drain
       reaches 2.06 V at tt, VTUNE 1.6 V, and gate to well 2.5 to 2.6 V at ff_cold, above the
       1.95 V rating, every cycle.
     - serious
     - Not fixed in this cut. Limiting the swing, a smaller gate share of it, or a gate bias above
       VSS with the well on VTUNE all trade against tuning range or phase noise.
     - Rows varactor_oxide and pair_oxide (at most 1.95 V) on the osc bench. Open: varactor_oxide_max_v
       1.85 to 2.61 V (2.61 V at ff_cold, 2.35 V at tt), pair_oxide_max_v at most 1.81 V (sign-off
       run). Listed in signoff/pending.
   * - A4
     - The varactor bias resistors set the phase noise: at ss_hot, band 0, 0.95 V, 417 MHz/V from
       VTUNE and 333 MHz/V from the gates give -114.3 dBc/Hz from the resistors and -111.3 from
       the bench's tune source, about -108.5 in total, and the model omits both.
     - serious
     - Same as S1. Not built yet.
     - Listed in signoff/pending (model_fm_noise).
   * - A5
     - The replica charges VB fast but only 300 kOhm discharges it: VB holds its start-up peak
       (0.28 V at ss_cold) for microseconds, which moves TOP and the frequency (0.24%).
     - minor
     - Sink lowered to 60 kOhm and the replica widened to 40 um, which keeps it in weak inversion.
     - startup and osc at every corner. The first faster sink (30 kOhm,
       10 um replica) dropped the ss_hot swing to 0.85 Vpp; with 60 kOhm and 40 um the swing is
       1.01 Vpp (sign-off run).
   * - A6
     - At enable the tank common mode steps by 0.7 to 0.85 V onto the buffer input, which the
       feedback resistor held at VDD while EN = 0: stage-1 gate to source reaches 2.46 V for 11 ns
       at ff_cold on every enable.
     - minor
     - Not fixed in this cut. Holding the input at VSS while EN = 0 costs VDD over the feedback
       resistor (30 uA a buffer) unless stage 1 also gets a header.
     - Not covered by a bench yet. Listed in signoff/pending.
   * - A7
     - Budgets missed without a failing row: (gmn + gmp)/2 is 7.4 mS at ss_hot against 11 mS
       (about twice the tank loss, start-up 8 to 13 ns); the filter reaches 90% 150 to 170 ns after
       IBIAS, not 50 ns; the switched-in bank Q is about 23 at ss_hot against 40; the varactor
       bias corner is 7.5 to 9.6 MHz, below 10 MHz.
     - minor
     - Budgets noted. The 1 us IBIAS-before-EN order covers the filter; the rows that these
       budgets protect are met (sign-off run).
     - tank_swing, startup and tuning rows.

The reviewer found these held up: the pfet pair is saturated at DC at every corner and at ff,
125 C, 1.62 V (70 mV margin at worst), and there is no common-mode loop in the replica; the off
bank nodes stay between 0.30 and 1.66 V at ff_cold with a 1.80 V peak at the EN edge; each band
tunes at least 11% with at least 150 MHz overlap; the tail's noise at 1 MHz is 26 to 31 pA/rtHz by
.noise, inside 50; the buffer loop's closed-loop damping at ss_cold is about 0.88.

Review of the first cut
-----------------------

The first cut was reviewed on the built schematic with simulations at the corners, the crossings
and the mode changes (F-numbers), and the changed plan once more by hand (V-numbers). The fixes
changed the varactor, the core's size and current, the bank's switch logic and size, the tail's
hold and the buffer's disable. Figures come from ``signoff run signoff/errtank.toml`` on commit
a6d0d67 ("sign-off run", every row on the extracted core, varactor and bank) unless a line names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state now
   * - F1
     - A 30 or 120 ns EN-low pulse skipped the bypass hold: -24 mV on the filter node and 24 to 31%
       more core current for microseconds.
     - serious
     - An nfet empties the hold's delay node while EN is low, so the 200 ns hold re-arms for any
       EN-low time.
     - entoggle bench, rows tail_bias_after_toggle and core_current_after_toggle_low/high.
       Met: the filter node is within 0.69 mV of its level before EN and the core current 2.33 to 2.40 mA after both pulses, at every corner (sign-off run).
   * - F2
     - Varactor gate to well 2.61 V at ff_cold, over 2 V at every corner.
     - serious
     - Two lvt segments with source and drain on VTUNE; A with its well on VTUNE and its gate at
       VSS, C with its well on VDD and its gate at 0.3 VDD (design notes).
     - Rows varactor_oxide (osc) and varactor_oxide_enable (startup), as a share of
       max(1.95 V, VDD). Met: at most 95.0% steady, 98.3% from enable and through the EN-low pulses, all at ss_cold, band 0, 1.6 V (sign-off run).
   * - F3
     - Phase noise estimate -106.6 dBc/Hz at ss_hot with a 471 MHz/V slope; the gate resistors' and
       the VTUNE source's FM terms dominate.
     - serious
     - Slope spread over two staggered segments, 2.5 kOhm gate resistors, a 0.5 mA bias divider
       for segment C, 20 pF on VTUNE.
     - tuning bench: rows tuning_slope, fm_noise_vtune, fm_noise_gates. Met: steepest 50 mV 202 MHz/V (ff_hot), VTUNE term -123.0 dBc/Hz, gate network -119.0 dBc/Hz (ff_hot, sign-off run). Model bench, row phase_noise: met, -111.1 dBc/Hz at worst (ff_hot,
       band 1, 0.9 V), the FM terms -119.4 and -123.3 there (sign-off run of .ci/run on 8be49eb).
   * - F4
     - Stage-1 gate of the buffer at 2.44 V 3 ns after EN at ff_cold.
     - serious
     - A 48 um header on stage 1 and a 0.42/8 um keeper that holds GATE near VDD/2 while EN is low;
       the pull-up on MIDDLE is gone.
     - Rows buffer_gate_enable (startup) and buffer_gate_reenable (entoggle). Met: at most 82% of max(1.95 V, VDD) at enable and re-enable (ff_cold, sign-off run).
   * - F5
     - BAND 1 to 0 while running pulled the switch nodes to -0.68 V at ff_cold.
     - minor
     - The switch's gate is NAND(BANDB, BANDB delayed 25 ns): it opens only after the bias has
       lifted the nodes towards VDD/2.
     - bandswitch bench, row bank_node_band_change (at least -0.3 V). Met: at least -0.028 V at every corner (sign-off run) and -0.032 V at the crossings.
   * - F6
     - Least swing 0.857 Vpp at ff, 125 C, 1.62 V, res and cap high; 0.764 Vpp with wiring.
     - serious
     - ff_hot is the fifth corner; pairs widened to 120 um at 2.4 mA; the top level carries the tank
       wiring as kit met4 resistors and the MIM bottom plates.
     - Rows tank_swing_wired (at least 1.1 Vpp) and every row at ff_hot. Met: 1.28 Vpp at ff_hot, band 1, 1.6 V (sign-off run).
   * - F7
     - Pair oxide 1.952 V at ss, -40 C, 1.62 V, res and cap low.
     - minor
     - Wider pairs run at lower overdrive.
     - Row pair_oxide as a share of max(1.95 V, VDD); the crossing is in doc/crossings.md. Met: 86% at ss_cold (sign-off run) and 93.5% (1.82 V) at the crossing.
   * - F8
     - dfxtp_1 as a toggle does not divide by two at the slow corners.
     - serious at product level
     - None inside the specification, which names that load; the README states where it divides.
     - divider bench, stretch row divider_toggle (printed, gates nothing). Printed: divides at tt, ff_cold and ff_hot, not at ss_hot or ss_cold (sign-off run); listed in signoff/pending.
   * - F9
     - Records and tests: the ss_hot varactor figure, the R10 line, skipped tests, a ten-transient
       dead-oscillator test.
     - minor
     - The pending list no longer holds the varactor oxide; R10's state now gives the run time;
       tests that need ngspice or the kit fail without them; the dead-oscillator test runs the osc
       bench once.
     - tests/test_measure.py, tests/test_spiral.py. Met.
   * - V1
     - With the well on VDD no gate bias meets the oxide rule at ff_cold.
     - serious
     - Wells on VTUNE (segment A) and on VDD with the gate at 0.3 VDD (segment C).
     - As F2.
   * - V2
     - Phase-noise sub-budgets did not add up.
     - serious
     - FM terms together at most -116 dBc/Hz; white terms wait for the model.
     - tuning bench prints fm_total_dbc_hz. Met: at most -117.6 dBc/Hz (ff_hot, sign-off run). The
       model sums every term with impulse-sensitivity weights measured at each corner: -111.1 dBc/Hz
       at worst (ff_hot), against the plan's -110 total (sign-off run of .ci/run on 8be49eb).
   * - V3
     - ff_hot becomes the worst phase-noise corner at 0.857 Vpp.
     - serious
     - As F6.
     - As F6.
   * - V4
     - Coverage under the slope cap; band 1 at ff_cold short of 200 MHz.
     - serious
     - Two staggered segments; the fixed MIM cut to 13.2 um a side after extraction.
     - Rows cover_low, cover_high, band_overlap, band1_span_ff_cold. cover_low 2.390 GHz at ff_cold and cover_high 2.499 GHz at ff_hot, met; band 1 spans 139 MHz at ff_cold against 200, listed in signoff/pending after three recorded attempts (design notes).
   * - V5
     - The bench's 10 kOhm and 20 pF source alone gives -115.7 dBc/Hz at 250 MHz/V; the tuning bench
       read the slope every 0.35 V.
     - serious
     - 20 pF on VTUNE on chip (the pin's capacitance in the README); the tuning bench reads the
       slope on a ramp, every 50 mV, and the FM terms from .noise at five tune points.
     - As F3.
   * - V6
     - The tail filter needs 200 to 300 ns to charge, and a -24 mV kick needs 60 to 75 ns of hold.
     - minor
     - IBIAS at least 1 us before EN (README); the hold re-arms on every EN rise (F1) and lasts
       about 200 ns.
     - As F1.

Review of the changed plan
--------------------------

The changes above were reviewed by a reviewer with no part in them, from the specification, the
limits, the plan, the first cut's review and a summary of the changes, with transistor-level runs
of its own on the schematic netlists (no extraction, no wiring estimates). Its netlist was read
while segment A's MIM was still 16.7 um and the fixed MIM 17.0 um, and the summary it was given
still named 5 kOhm gate resistors and a 14.4 kOhm divider, which had already changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state now
   * - D1
     - On the schematic the bands sit 7 to 8% high: band 1 at 1.6 V is 2.421 GHz at ss_cold and
       2.528 GHz at ff_cold, against at most 2.400 GHz.
     - serious
     - None in the circuit: the fixed MIM is sized for the extracted core, varactor and bank, which
       add about 0.23 pF a side. The schematic's coverage rows are expected to miss, and the
       README shows both.
     - Rows cover_low and cover_high on the extraction. Met on the extraction: 2.390 GHz at ff_cold (sign-off run); the schematic gives 2.555 GHz, as the README shows.
   * - D2
     - Segment A's gate to source and drain at VTUNE 1.6 V: 1.952 V at ss_cold steady, 2.003 V on
       re-enable after a 30 ns EN-low pulse, 1.983 V at the ss, -40 C, res and cap low crossing.
       The tank overshoots for about 100 ns after enable while the replica bias settles.
     - serious
     - Segment A's MIM went from 16.7 to 12 um, which lowers its share of the swing; the EN-toggle
       bench moved to VTUNE 1.6 V and prints the varactor oxide.
     - Rows varactor_oxide, varactor_oxide_enable and varactor_oxide_reenable; the crossing in
       doc/crossings.md. Met: 95.0% steady, 98.3% at enable and through the EN-low pulses (ss_cold, sign-off run), 96.1% at the ss_cold_low crossing at enable.
   * - D3
     - Peak slope 259 MHz/V at ss_cold and 257 at ff_hot, and the VTUNE FM term at -120.0 dBc/Hz
       at ff_hot, in the reviewer's schematic netlist.
     - minor
     - None beyond the above: on the extraction the fixed capacitance dilutes the varactor, and
       the smaller MIM on segment A lowers its share.
     - Rows tuning_slope and fm_noise_vtune on the extraction. Met: 202 MHz/V and -123.0 dBc/Hz at ff_hot (sign-off run).
   * - D4
     - The varactor's Q at 2.44 GHz is 4 to 25, against the plan's 40; the change summary named
       stale resistor values.
     - minor
     - None: 2.5 kOhm gate resistors keep the gate network's FM term under -118 dBc/Hz, and Q
       scales with the resistor. The varactor adds about 6.5% to the tank loss at ss_hot.
     - Row varactor_q of errtank_var, listed in signoff/pending.

The reviewer found these held up: the swing is at least 1.43 Vpp (ff_hot, band 1, 1.6 V) with the
core current at 2.32 to 2.38 mA; start-up takes 2 to 8.5 ns after every enable and re-enable; the
bank switch opens 25.5 ns after BAND falls and the switch nodes stay above -0.034 V; the hold
re-arms after 30 and 120 ns EN-low pulses, leaving the filter node within 0.4 mV; the buffer's
stage-1 gate stays within 1.63 V of every terminal at ff_cold enable and re-enable. It did not run
the white phase-noise terms, mismatch, the divider, the buffer loop or the IBIAS and VDD-ramp
cases.

Review of the hot-corner coverage and of the gate bias in the tail
------------------------------------------------------------------

Two later faults were found on the built design, and the second one's fix moved the core's gate
bias into the tail. That change was reviewed by a reviewer with no part in it, from the
specification, the plan and a summary of the change, with whole-VCO start-up runs of its own on the
schematic netlists (H-numbers).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state now
   * - B1
     - ff, 125 C, res and cap low: band 1 ends at 2.4245 GHz (1.62 V), 2.4223 (1.98 V).
     - serious
     - Varactor 10% wider, larger band step.
     - cover_low, also in errtank_cover: 2.389 GHz at worst (run on 24c210e).
   * - P1
     - ff_cold, band 0: core gate bias noise, unmodelled, gives -107.3 dBc/Hz.
     - serious
     - Model term; gate bias filtered from the tail.
     - phase_noise: -109.9 dBc/Hz at worst (ff_cold, model on 38267b1).
   * - H1
     - The 5 uA replica could only source: after EN, VB sat 19 to 26 mV from its bias at
       ff_cold and ss_cold 300 ns after the edge, decaying over about 40 us.
     - serious
     - The replica runs at 80 uA with a mirror sink that holds VR at a few kOhm near VSS.
     - Row gate_bias_after_enable (within 5 mV): 0.8 to 4.9 mV over the six corners (sign-off run
       on 24c210e); a hand run with IBIAS 1 us before EN at ss_hot (+2.4 mV).
   * - H2
     - With the 21 kOhm gate resistors left, the gates' term is about -114 dBc/Hz at ff_cold, so
       ff_cold sums to about -110 (model) or -109 (independent estimate), short of the plan's
       -110 budget.
     - serious for the plan
     - None: the specification's -108 holds with the resistors; smaller ones cost swing at ff_hot.
     - Row phase_noise; the plan's budget stays unmet and is stated in the datasheet.
