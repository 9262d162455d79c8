Design review
=============

The plan of gelid-quad was read before design work with only the specification, the plan and
the locked limits at hand, and only faults that could be shown with a concrete case were
reported. The plan was fixed for each finding and no limit was eased. A second reading
of the plan and the specification added findings Q1 to Q3, worked from the text alone. The first
closed loop was then read block by block, with its benches and measurement code (L1 to L13), and
the plan revised after it was read once more afresh (P1 to P5). A review of a
gate loop capacitor, which changed the plan's Loop section, added P6 and P7. The second landing
was read in the same way (S1 to S18), then the plan revised after it (T1 to T5), a
resistor-set loop gain that was withdrawn (U1 to U4), and the repairs after the second landing
(V1 to V3).

The table gives the failing case, its severity, the fix, and the test or run that covers it. Where
that run comes with later work it says "not covered yet".

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 3.2 GHz and 60% input the phase window of the samples accepts 0.53 T to 1.33 T, so
       four bands read as in window and the search has no sign to follow.
     - blocks lock
     - Duty pre-trim to 50% before the search. Open-loop search from band 0 upward with s90 as the
       sign bit, and a stuck check that moves to the neighbouring band.
     - Logic bench cases lock_tt_3.2 to lock_ff_5.0 and stuck_band, closed around the model with
       each corner's measured parameter set. The loop run covers lock from a preset band only.
   * - R2
     - A pump enable released between an fb edge and the next ref edge pairs ref(n) with fb(n)
       and drives D the wrong way, and every retry repeats it because cp_en is timed from ck_in/8.
     - blocks lock
     - The PFD's enable takes effect at the first falling edge of ref, so the first comparison
       pairs the nearest edges for d T < D < (1 + d) T.
     - pfd bench (enable_wrong_pairs over several release phases); loop run from D about 0.9 T.
       The loop run from 1.15 T is not covered yet.
   * - R3
     - With the samples at 50% duty, D near 2 T (2.0 to 2.16 T) reads like a valid code at 46% duty.
     - blocks lock at ss and 5 GHz
     - The search starts at the fastest band and steps about 15% a band through a window that spans
       1.86 to 1, so it meets the window before any harmonic image.
     - Logic bench cases harmonic_start, harmonic_forced and harmonic_jump (model started or held
       at D = 2 T). No measured parameter set reaches 2 T while the line still passes the clock
       (at most 1.83 T, ss at 4 GHz), so these cases hold the harmonic on the synthetic curves.
   * - R4
     - The duty adjust drove tap0 and carried every extra load, giving 1.0 to 1.9 ps on one spacing
       and unequal slews at the PFD.
     - blocks quadrature spacing and static phase error
     - Head stage S0 makes tap0 a stage output. Taps 0 to 4 carry identical loads with dummies (next
       stage, output buffer, PFD input, band bank). Divider and sampler clock hang on the duty adjust
       output.
     - Built into gq_core and the range bench's tap loads. The quadrature bench at 3.2 and 5.0 GHz
       runs outside CI (make quadrature) and gives no figure at tt while the pump's amplifiers do
       not settle for 16 of the 30 seeds.
   * - R5
     - The AND-gate reset overlap is 40 to 55 ps at ss, and 5% pump mismatch with 0.133 V of headroom
       gave 3.5 to 4.3 ps of static phase error.
     - blocks static phase error
     - The replica amplifier servoes the up current to the down current. Match within 1% over the
       window keeps overlap times mismatch at or below 0.3 ps.
     - pump bench (mismatch_pct at 0.2, 0.5 and 0.8 VDD), pfd bench (reset_pulse_ps), loop run
       (static_phase_error_ps).
   * - R6
     - The static error lands on the 270-to-0 spacing (T/4 - 3 phi/4), which a quadrature bench that
       sets vctrl by a search cannot see.
     - blocks quadrature spacing
     - The quadrature bench holds PFD, pump and bias with each seed and sets vctrl where the pump's
       net charge is zero. Budget phi at most 0.6 ps, stage sigma 0.3 ps, buffer sigma 0.2 ps.
     - Not covered yet: the quadrature bench sets vctrl at the pump's zero net charge with every
       seed, but gives no figure at tt while the pump's amplifiers do not settle for 16 of the 30
       seeds. Over the 19 seed runs that settled phi reached 3.1 ps, mostly from the pump. The loop
       run prints static_phase_error_ps against the 0.6 ps budget row.
   * - R7
     - A 7-bit trim with 1.3 ps steps at ss leaves 0.66 to 1% of duty at 5 GHz against a 0.5% share.
     - blocks duty rows at 5 GHz
     - dtrim[7:0] with a step of at most 1 ps at every corner.
     - Not covered yet (duty bench at 3.2 and 5.0 GHz). The duty adjust's own bench measures the step.
   * - R8
     - One trim serves four phases, and line and buffer mismatch leave out270 about 1.3% off.
     - degrades duty rows
     - Edge sigma budgets, comparator offset sigma at most 0.5 mV, spread reported over the seeds.
     - Not covered yet (quadrature and duty benches).
   * - R9
     - A single-pair follower works only above about 0.35 V or below 0.31 V, so vctrl could rail
       while vbuf stayed in the window.
     - false lock
     - Complementary input pair, vbuf within 10 mV of vctrl over 0.15 to 0.85 VDD, and the monitor
       compares (vbuf + VDD)/2 with 0.6 and 0.9 VDD.
     - pump bench (vbuf_error_mv), logic bench case stuck_band.
   * - R10
     - A pump current that tracks the starving current spreads the loop bandwidth by 3.6 of the 4
       allowed.
     - degrades margin
     - The pump's mirror ratio falls with the band, 11 units at band 0 to 4 at band 7, set per
       band over its use (T3). The vbp pole stays above 10 f_bw and is part of the model.
     - Pump ratio built and printed by the pump bench per band, model bench (bandwidth_min_mhz,
       bandwidth_max_mhz) with the pole in the model.
   * - R11
     - When the input clock stops, the logic clock stops with it, so locked stays high and the
       registers cannot be reached.
     - blocks loss-of-lock detection
     - Registers on the host's reg_clk, a ck_div activity counter there that clears locked and sets
       lol, and a restart when ck_div returns. A gap too short for the counter is left to the
       checks in lock, the phase watch (s0 and s180 every cycle) and the window readings, which
       miss it where the line keeps passing the clock.
     - Logic bench cases gap_long, gap_short and steady_clock at reg_clk of 25 and 200 MHz, and
       the reset bench (every output bit known after reset).
   * - R12
     - CI took about 2.5 times the plan.
     - misses the 30-minute aim
     - The duty bench lets the logic's algorithm pick the code from block runs, the loop run settles
       for ln(phi0/0.1 ps) tau, and faults aim at short benches.
     - CI's wall time, recorded in the README.
   * - Q1
     - Pre-trim runs open loop, where out0 and out180 are D/2 apart rather than T/2, so the detector
       ripple does not cancel. At ff and 3.2 GHz in band 0 (D = 200 ps, tau 0.64 ns with passives at
       -20%) the ripple peak is VDD T/(8 tau)(1 - D/T), 2.2% of VDD, which reads as 2.2% duty. The
       comparator runs at exactly an eighth of the input, so every decision sees the same ripple
       phase and the majority vote removes nothing: pre-trim can settle 6.9 ps off, beyond the
       3-bit fine trim's 4 ps, and the result is cal_fail for a good input.
     - blocks duty calibration
     - Step 6 becomes a full 8-bit search in lock, where the ripple cancels, at 40 ns a bit (lock time
       about 1.1 us). The pre-trim stays as a coarse start for the band search.
     - Logic bench case pretrim_ripple (ff parameters, 3.2 GHz, the model's detector ripple at
       the comparator's fixed phase). The duty bench is not built yet.
   * - Q2
     - The duty trim is kept after loss of lock, although the correction depends on the period. A
       lock at 5.0 GHz with a 40% input (dtrim adds 20 ps) that moves to 3.2 GHz (31 ps needed) ends
       in cal_fail with a valid input, and a move from 4.0 to 5.0 GHz follows within the band and
       leaves duty at 52.5% with locked high.
     - blocks duty rows after a frequency change
     - After loss of lock the logic returns to the pre-trim (step 2), and in lock it trims duty
       periodically by one code at a time.
     - Logic bench cases jump_40 and jump_60, and the logic fault logic_lol_keeps_trim (loss of
       lock that keeps the old duty code), which the logic bench must catch.
   * - Q3
     - The quadrature row names no frequency and the loop runs at 4 GHz. Threshold-mismatch delay
       error grows with stage delay and gm/I, by at least 1.25 from 4.0 to 3.2 GHz, so a seed with
       1.8 ps at 4 GHz gives about 2.25 ps at 3.2 GHz. The budget's 90th percentile of 1.71 ps leaves
       no room for that.
     - blocks quadrature spacing at 3.2 GHz
     - The quadrature bench runs all 30 seeds at 3.2 GHz, repeats the worst few at 5.0 GHz, and
       reports the worst. The mismatch budget is held at 3.2 GHz.
     - Not covered yet: the quadrature bench runs every seed at 3.2 GHz and the five worst at
       5.0 GHz, but gives no figure at tt while the pump's amplifiers do not settle for 16 seeds.
       Held on the pending list.

Review of the first loop
------------------------

The first loop locked at tt, ss and ff at 4 GHz on first-cut transistors. Figures marked simulated
come from short schematic runs of the first-cut netlists, the rest are estimates from them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The line amplified duty error and stopped near the slow end of a band. Simulated at ss,
       4 GHz, band 2: a 58.8% input gave 60.4% at tap0 and 75.6% at tap4, and tap4 stuck at
       3.2 GHz in band 3 and at 5.0 GHz in band 1, so the loop bench could not tune at ss.
     - blocks duty, quadrature and lock over the range
     - The stage is two starved inverters of opposite sense, each restored to full swing, so the
       n and p errors cancel in the duty. The band bank sits on the starved nodes only, and the
       starving devices stay in strong inversion.
     - line bench (swing_min_pct, walk_pct, growth_ratio, stopped_taps) at every corner, range
       bench at every corner and at doubled wire loads. The quadrature and duty benches are not
       built yet.
   * - L2
     - Quadrature spacing predicted near 4 ps at ss and 3.2 GHz from stage sigma (0.8 ps at
       4 GHz), slow tap ramps into small buffer and edge-pulse inverters, static error and
       unequal tap loads (tap0 carried the PFD enable flop).
     - blocks quadrature spacing
     - Larger starving area, buffer and edge-pulse input inverters of 16 fins identical on every
       tap, and a clock-load dummy (gq_clock_dummy) on taps 1 to 3 matching the enable flop.
     - Tap loads built into gq_core and the line benches. Stage sigma is an estimate, not a
       mismatch run of the line. The quadrature bench gives no figure yet (see R6).
   * - L3
     - Static phase error of 2.11 ps at ss and 1.87 ps at ff. The up switch was driven from upb
       directly and the dn switch through an assist and an inverter, with a one-fin skew tuned at
       tt.
     - degrades quadrature spacing
     - All four pump gates go through identical buffers of the same polarity.
     - pfd bench (complement_skew_ps), loop run at every corner (static_phase_error_ps against
       the stretch row static_phase_budget).
   * - L4
     - The duty adjust carried about +20 ps of its own at mid code at ss, so a 60% input at
       3.2 GHz needed more than code 0 gives, and duty A cannot see a walk along the line.
     - blocks duty rows
     - The duty adjust centred with spare range at every corner, the walk bounded to 0.2% a
       stage, duty B read after the trim.
     - line bench (walk_pct), model bench (the measured duty adjust curve, where a case beyond
       reach ends in cal_fail), duty adjust bench with the bits driven through kit buffers
       (monotonic at every carry, -42.3 to +48.7 ps at ss and 3.2 GHz). The duty bench is not
       built yet.
   * - L5
     - The pump's up trim railed at the slow end of the window at ss (2.6% mismatch at 0.2 VDD).
     - blocks the 1% match
     - A smaller fixed up share with a trim both ways.
     - pump bench (mismatch_pct, worst over every band at 0.2, 0.5 and 0.8 VDD), stretch row
       pump_mismatch_budget.
   * - L6
     - Loop bandwidth about 11 MHz at ss and 4 GHz, lower at 3.2 GHz.
     - blocks bandwidth_low
     - The pump's legs re-centred on the measured Kdl, Icp, C and PFD gain to 15 to 35 MHz over
       corners and frequencies, at least 18 MHz at ss and 4 GHz. Not reached: with the pump
       following the band the model gives 10.1 to 31.8 MHz (13.8 MHz at ss and 4 GHz), and the
       loop capacitor (280 fF) holds that spread within the specification's 10 to 40 MHz. The
       capacitor's 20% spread alone is a factor of 1.5 between ss and ff, and at ss Kdl at lock
       is 0.69 of tt's. A gate capacitor that follows the kit's oxide corner was tried and
       withdrawn after P6.
     - model bench (bandwidth_min_mhz, bandwidth_max_mhz), loop run's measured gain.
   * - L7
     - Comparator kickback of about 95 mV into dd_a, whose source impedance differs from
       dd_ref's, about 1.4% of duty. The block bench held the comparator in reset.
     - blocks duty rows
     - Equal source impedance on both inputs and isolation of the kick, benches with the
       comparator clocked.
     - dd_ref now copies pair A's RC and passes a copy of the duty-select gates, for a balance
       within 0.25 mV at tt, ss and ff in scratch runs with the comparator clocked. The model
       bench measures the comparator as clocked in lock, and the loop run's hold clocks it. Not
       covered yet for duty: the duty bench is not built, and the comparator's memory of about
       1.4 mV of its last decision is not isolated.
   * - L8
     - The PFD could set twice on one edge at ss (a 20 to 30 ps set pulse against an 18.5 ps
       reset).
     - degrades static phase error
     - The latch re-arms only after the set pulse ends.
     - pfd bench (double_sets per edge, 0 at every corner; once outside CI on fast devices at
       0.665 V and 125 C).
   * - L9
     - Ripple jitter of 0.82 ps at ss is not pump ripple (estimated 0.035 ps); the hold ran with
       the comparator idle and the mux fixed.
     - degrades ripple jitter
     - The hold clocks the comparator through a kit buffer as the logic does and steps mon_sel,
       and the run prints the three largest tones of the edge deviations.
     - loop run at every corner (ripple_jitter_ps and its tones). The trace is in Design
       failures, section Loop bench.
   * - L10
     - The lock figure passed a loop still settling: a hold decaying from -4 ps gave locked = 1.
     - blocks trust in every loop row
     - locked also needs the two half-holds' means within 0.1 ps, the signed error is printed,
       tau uses the measured PFD gain and the sign of the small-signal current at vctrl is
       checked.
     - Unit tests with synthetic decaying holds, loop run.
   * - L11
     - Stand-ins in the block benches: B-sources on the pump's switches, vbuf unloaded, band 3
       only, and the PFD driven through kit inverters.
     - weakens pump and pfd rows
     - Real edges through kit buffers, the monitor mux on vbuf, every band, and ref and fb
       through delay stages on the replica bias.
     - pump and pfd benches.
   * - L12
     - CI took 33 to 35 minutes, with tuning runs one after another and one deck simulated
       twice.
     - misses the 30-minute aim
     - Tuning runs side by side, no deck simulated twice.
     - CI's wall time in the README.
   * - L13
     - At 3.2 GHz at ff the loop settled at +5.9 ps with locked = 0, and at ss the bench could
       not tune at 3.2 or 5.0 GHz.
     - blocks static phase error over the range
     - Fast tap edges from the new line and identical PFD paths. The loop run at 3.2 and
       5.0 GHz at every corner is a make target outside CI (make loop-range).
     - make loop-range (Loop over the range) on commits 2a6e607 and 7a4434e: locked at tt, ss and
       ff at 3.2 and 5.0 GHz, with static errors of -0.33 to +0.13 ps (+0.13 ps at ff and
       3.2 GHz), schematic.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Passing a 40% tap0 at 3.2 GHz with D = 1.4 T at ff needed about 45 ps of fixed delay a
       stage, leaving band 0 at ss almost no tuning for 5.0 GHz.
     - blocks range_high or the line rows
     - Pre-trim with vctrl at the fast end of the window, a 7-bit trim in lock centred on the
       pre-trim code, line duty cases of 40 to 60% up to D = T and 44 to 56% up to 1.3 T, and up
       held while fb edges are missing.
     - line bench, pfd bench (up_held_without_fb), logic bench cases.
   * - P2
     - The duty budget summed to 2.2% against 2%.
     - blocks duty rows
     - A trim step of at most 0.6 ps, kickback at most 0.5 mV, fixed terms added and mismatch
       terms as a root-sum-square (about 1.9%).
     - Not covered yet: the duty bench is not built.
   * - P3
     - 16-fin PFD inputs on slow taps give more offset than the quadrature split assumed.
     - degrades quadrature spacing
     - The PFD input stage sized for 0.2 ps sigma at the measured tap slope, the overlap under
       30 ps at ss.
     - pfd bench (input_offset_sigma_ps, an estimate from device area at the measured slope,
       and reset_pulse_ps). The quadrature bench prints each seed's PFD offset, up to 1.46 ps
       at tt over the seeds that settled, but gives no figure yet (see R6).
   * - P4
     - One comparator serves the window checks and the duty tracker with no settling rule, so
       the tracker dithers over 2 to 3 codes.
     - degrades duty rows in lock
     - Decisions are discarded for five detector time constants after every mux or dtrim
       change, one code per blanking time, majority vote.
     - Logic bench case tracking (mux stepping for at least 20 updates, the detector's settling
       in the model).
   * - P5
     - CI could not meet its own 30-minute target, and the period step lengthens the ss run.
     - misses the 30-minute aim
     - At least 18 MHz at ss, the closed-loop deck at most 120 ns at any corner. Not reached at
       ss: 13.8 MHz there asks for a 155 ns run, so the bench stops before simulating. CI took
       83 minutes.
     - The loop bench's own check of its simulated time, CI's wall time in the README.
   * - P6
     - A gate loop capacitor (eight 85-fin nmos_slvt) lifts ss to 25.7 MHz at 4 GHz, but its
       capacitance rises with vctrl where Kdl falls. At ff the sequence locks band 7 at 0.67 to
       0.72 VDD between the rows' frequencies, 5.4 MHz at 4.9 GHz (10.0 MHz with the ideal
       capacitor), and fast devices at 125 C and 0.665 V with passives 20% low give 5.0 MHz at
       4 GHz (8.1 MHz ideal).
     - blocks bandwidth at every corner
     - Withdrawn. The ideal capacitor stays, and the model takes vctrl's capacitance as a table.
     - Model on the loop bench's scratch parameter sets and on block runs at the crossing.
   * - P7
     - The rows judge the bandwidth at 3.2, 4.0 and 5.0 GHz only. With the ideal capacitor a lock
       high in band 7 at ff and 4.9 GHz gives 10.0 MHz, at the specification's limit, and the
       crossing of fast devices, 125 C, 0.665 V and low passives gives 8.1 MHz at 4 GHz.
     - blocks bandwidth at every corner
     - Not fixed. A lock high in the window needs more Icp or a band whose lock lies lower.
     - The model bench's sweep rows at every corner (5 MHz steps and the first frequency past
       each band change); the crossings in doc/crossings.rst.

Review of the second landing
----------------------------

The second landing (line, PFD and pump repaired, the model and the logic added) was read afresh
in three parts, the netlists, the benches and measurement code, and the logic and its bench, and
CI was rerun on a clean clone. The cases come from the netlists, the CI logs and hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The loop bench refused runs over 120 ns, so ss (155 ns at 4 GHz) was not run and its four
       loop rows stood in signoff/pending, where a pending row also hid a miss at tt or ff. Run
       once with the refusal lifted, the ss deck locked at -0.21 ps.
     - blocks lock, static_phase_error, ripple_jitter, model_agreement
     - No limit on the simulated time. The loop runs in full at every corner, the ss loop first.
     - The loop bench at tt, ss and ff in the CI run of commit 2a6e607, locked at -0.058,
       -0.027 and -0.005 ps (schematic), ss after 151.6 ns of simulated time.
   * - S2
     - The loop gain spread 3.1 to 1 (10.1 MHz at ss and 3.2 GHz, 31.8 MHz at ff and 4 GHz) and
       fell to 8.1 MHz at fast devices, 125 C, 0.665 V and passives 20% low. The replica's slope
       falls to about 40% of its peak by 0.65 VDD, where the search still accepted a lock.
     - blocks bandwidth_low at a crossing
     - The lock point kept inside an acquisition window with its own mux levels, the bands and
       the pump's band weights re-set, the loop capacitor re-centred (T1 to T4).
     - The model bench's bandwidth rows at every corner (11.3 to 37.1 MHz) and its sweep rows
       (10.76 MHz at ss and 3.38 GHz to 37.48 MHz at ff), make model-params on commit 95d1230
       with the 340 fF capacitor, and the model bench once at each crossing (doc/crossings.rst).
   * - S3
     - tap0 to tap5, up_gate, vbuf and the nets of gq_core carried no wire load.
     - breaks the specification's 0.15 fF a net
     - 0.15 fF times wire_scale on every net, at the level where the net is defined.
     - tests/test_netlists.py reads spice/ and names every net without one, with a planted
       netlist that must fail.
   * - S4
     - The step error paired cycles by time and could be a cycle off (about 9% at ff from a
       one-cycle lag alone).
     - inflates model_agreement
     - Each tap0 edge is paired with its ck_in edge by index.
     - tests/test_lock.py: a synthetic tap0 lag on both sides of the step's phase, and a response
       a cycle behind the model's, which must read as a large error.
   * - S5
     - A truncated waveform was accepted, and the step error took 16 cycles where about 90 were
       expected.
     - weakens every loop and pfd figure
     - The reader fails a waveform that ends short of its stop time by more than a step, and the
       step response needs at least four time constants of cycles.
     - tests/test_lock.py and tests/test_measure.py with tests/cases/loop_truncated.dat.
   * - S6
     - The random jitter estimate kept only each impulse sensitivity's cycle average, so the white
       noise folded down from the reference's harmonics was dropped.
     - understates random_jitter about 4 to 5 times for white line noise
     - Each line and duty adjust node is kicked once a cycle with its phase stepping by T/20, so
       each sensitivity is read against the kick's phase. White noise folds through the mean
       square of those rows and flicker through their average.
     - tests/test_model.py (a white current through a sensitivity a quarter of the cycle wide
       gives twice the cycle-average rms, a time-domain check against a sampled white current,
       garbled or missing phase rows that must fail) and the model bench's rj_rms_ps (0.140,
       0.241 and 0.162 ps at tt, ss and ff, model bench on commit 7a71793).
   * - S7
     - The PFD offset figure counted only the input inverter, while the set, clear and keeper
       devices and the pre-buffers are one or two fins (about 0.4 to 0.7 ps of sigma).
     - degrades quadrature_spacing
     - Every PFD and pump device with its mismatch in the quadrature bench's seeds, and the small
       devices sized from that run.
     - Not covered yet: the quadrature bench carries every PFD and pump device's mismatch and
       prints each seed's PFD offset (up to 1.46 ps at tt), but gives no figure yet (see R6), and
       the small devices are not resized.
   * - S8
     - Stage sigma 0.50 to 0.54 ps against 0.3 ps, duty walk 0.23 to 0.28% a stage against 0.2%,
       and a systematic bow of the spacings (-0.21, +0.44, +0.22, -0.45 ps at tt) with no mismatch.
     - degrades quadrature_spacing and duty
     - A steeper mid ramp, larger restoring devices, isolated starving gates, and the bow traced to
       its cause.
     - Not covered yet: line_walk stays in signoff/pending, and the quadrature bench gives no
       figure yet (see R6). Without mismatch it gives spacings of -0.17, +0.33, +0.23 and
       -0.39 ps at tt and 3.2 GHz, the same bow.
   * - S9
     - At ff and 5 GHz the duty budget sums to about 2.5% against 2%.
     - blocks duty_low, duty_high
     - S8, and the comparator's kick isolated from the detector.
     - Not covered yet: the duty bench is not built.
   * - S10
     - The forced band and dtrim codes crossed from reg_clk to ck_div bit by bit, so a write
       landing in a setup window could put any code on the line for a cycle.
     - can put a wrong band or dtrim on the line
     - The forced codes cross as a held bus on the register round's synchronised request, and
       load one ck_div cycle before that round's restart.
     - Logic bench case forced_write_sweep: 48 writes over 16 phases of ck_div, 13 of them within
       40 ps before a ck_div edge, every cycle's band and dtrim the old code or the new one.
   * - S11
     - locked and lol reached their pins a handshake round after the sequence, up to 360 ns at
       25 MHz, which the model's lock time left out.
     - degrades lock_time at slow reg_clk
     - locked, lol, cal_fail and search_fail follow synchronised copies of the sequence's own
       flags, 2 to 3 reg_clk edges behind, and the model's lock time runs to the pin with the reset
       synchroniser.
     - Logic bench case pin_lock_ss_3.2_25mhz (ss parameters, reg_clk 25 MHz), and the jump cases'
       check that locked falls within three reg_clk edges of a loss.
   * - S12
     - The duty tracker could sit at a trim rail with locked high and cal_fail low.
     - blocks duty rows under a drifting input
     - Four readings in a row that push past either end of the trim's 128 codes in lock raise
       cal_fail and leave lock.
     - Logic bench case tracking_past_trim.
   * - S13
     - The harmonic case set D = 2 T before the bias wait overwrote it, and the logic fault passed
       every duty figure because the trim in lock absorbed the stale code.
     - coverage claimed but not given
     - A harmonic case whose band 0 reads about 1.95 T while the search reads the samples, and a
       jump whose needed code (39) lies 123 codes from the old pre-trim (162).
     - Logic bench cases harmonic_search and jump_far_code, which checks the outputs' duty as the
       search starts after the loss. With the logic fault applied to a copy (signoff sim of the
       logic bench) the search starts at 66.2% duty on the old code 165, against 50.7% on the
       pre-trim's code 45 without it, and the loop does not lock again within 2000 cycles.
   * - S14
     - The model's sequence took mid code on a skipped pre-trim where the RTL keeps its old code,
       and left out the RTL's two-cycle reset synchroniser.
     - lock_time rests on the model
     - The model keeps the old pre-trim code when the pre-trim is skipped, and has the RTL's
       two-cycle reset synchroniser and two-edge restart on the clock's return.
     - The logic bench compares the RTL's lock cycles and codes with the model's with no tolerance
       in every case.
   * - S15
     - CI took 73 minutes: the loop bench repeated the model bench's whole characterisation, the
       ff loop stalled and ran twice, and up to 20 ngspice processes shared 8 cores.
     - threatens CI's 120-minute limit
     - The loop bench characterises only what its run and comparison use, the ff stall mended at
       its cause (the pump's floating legs and gear for the closed-loop deck), a machine-wide pool
       of ngspice slots, one for each core, and each bench's CPU and wall seconds in its log.
     - CI's bench time lines and the README's table. CI took 103 minutes in the run of commit
       2a6e607, over its 60-minute target, and stands in signoff/pending.
   * - S16
     - The tuning plot drew each band as a straight line between its window ends.
     - misleads the reader on Kdl
     - doc/plots.py draws every band's measured curve over the whole window.
     - doc/plots.py from the model bench's parameter sets.
   * - S17
     - make test did not set up its own Python environment.
     - a newcomer's first run fails
     - The Makefile makes and uses the environment itself.
     - Not covered yet: comes with the flow and release work.
   * - S18
     - The model's duty code lands up to 1% of duty from the transistors' (50.72 to 50.87% at tt
       where the model expects 50%).
     - degrades duty_low, duty_high
     - Trace the miss into the model (the duty adjust's curve at one frequency, the detector's
       offset, the comparator's balance).
     - Not covered yet: the duty bench's confirmation at the final code plus and minus one.

Review of the plan revised after the second landing
---------------------------------------------------

The plan revised for S1 to S15 was read afresh, by arithmetic on the committed parameter sets
and the README's figures. Nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The mux had no levels for an acquisition window, so a lock at 0.717 VDD in band 1 at ss and
       4.35 GHz (about 5 MHz) passed the stuck check.
     - blocks bandwidth_low
     - Two more ladder levels and a third select bit, the stuck check on the acquisition pair and
       the lock check on the loss pair (mux, RTL and the model's sequence).
     - The pump bench's row window_levels (0.11, 0.13 and 0.24% of VDD at tt, ss and ff,
       schematic, signoff sim on commit e41c421) and the logic bench case high_lock.
   * - T2
     - An acquisition top of 0.65 VDD sits where Kdl has fallen to about 40% of its peak (7.4 MHz
       at ss and 3.30 GHz).
     - degrades bandwidth_low between the judged frequencies
     - The acquisition top near 0.55 VDD, and a model sweep from 3.2 to 5.0 GHz in 5 MHz steps
       and at the first frequency past each band change, at every corner, as project rows.
     - The model bench's rows bandwidth_sweep_low and bandwidth_sweep_high at every corner.
   * - T3
     - Band weights and a floor copy cannot hold the gain, since band 2 serves ss at 3.2 GHz and
       tt at 4.7 to 5.0 GHz.
     - degrades the bandwidth budget
     - The pump's band legs give 11, 10, 9, 8, 6, 5, 5 and 4 units, set per band over its use at
       every corner (band 5 carries ff near 5 GHz, where the bandwidth is highest), with a paired
       leg switched by band2 and band1 in series. A pump current that follows the replica's own
       transconductance is not built.
     - The model sweep at every corner; its low point is 10.76 MHz at ss and 3.38 GHz (model
       bench at ss on commit 95d1230).
   * - T4
     - The range rows took band edges at 0.2 and 0.8 VDD, where the logic will not lock; inside
       the acquisition window band 1 stops at 4.03 GHz at ss, below band 0's 4.055 GHz.
     - can hide a hole in the range
     - The range bench takes band edges at 0.25 and 0.55 VDD and keeps the span check at 0.2 and
       0.8 VDD as the project row band_span. The bank is four capacitors a starved node (0.69,
       1.29 and 3.48 units of 1.7 fF on single bits and 1.14 units on band2 and band1 through two
       series switches), where the binary bank gave a delay ratio of 1.33 at the fast end.
     - The range rows and band_span at every corner and at wire_scale 2. ss at doubled wire loads
       misses range_high_wire2 (4.59 GHz), listed in signoff/pending.
   * - T5
     - The ss chain left CI's 60 minutes little margin.
     - degrades CI's margin
     - The ss loop starts first, the loop bench's characterisation is cut to what it uses, and
       each bench's wall and CPU time is recorded.
     - The loop bench is the first bench of the configuration, and CI's bench time lines. The ss
       loop took 30 minutes of wall time in the run of commit 2a6e607.

Review of a resistor-set loop gain
----------------------------------

A replica that converts vctrl to current through a resistor, with one pump ratio in every band,
was read afresh, by fits of D = D_fixed + Q/I to the committed parameter sets.
The change was withdrawn and the budget restated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The starved share at lock runs from 0.52 (ss, 5.0 GHz) to 0.78 (ff, 3.2 GHz) and is lowest
       where R C is highest, so the resistor-set gain spreads about 3.25, no better than the
       band-weighted pump ratio, which already cancels the replica's gm ratio of about 2.1.
     - degrades the bandwidth margin
     - Withdrawn. The band-weighted pump ratio stays and the budget is a spread of 3.3 around
       20 MHz. A replica transconductance set by a switched capacitor is the way to about 1.7.
     - The model's sweep at every corner (bandwidth_sweep_low and bandwidth_sweep_high).
   * - U2
     - With current proportional to vctrl less an offset, each band's delay span reaches 2 to 3
       over the window.
     - would block the search
     - Withdrawn with U1. A later converter keeps a floor of at least 0.2 VDD over R.
     - Nothing to cover while the change stays withdrawn.
   * - U3
     - Neither converter fits 0.665 V at 125 C.
     - would block as written
     - Withdrawn with U1.
     - Nothing to cover while the change stays withdrawn.
   * - U4
     - An attenuated converter multiplies its amplifier's noise by the attenuation's inverse,
       about 0.2 to 0.3 ps rms at tap4.
     - degrades random_jitter
     - Withdrawn with U1. An amplifier in the control path goes into the model's noise sources.
     - Nothing to cover while the change stays withdrawn.

Reading of the repairs after the second landing
-----------------------------------------------

The change set that repaired S1 to S18 was read afresh, hunk by hunk, with its benches and
measurement code. V4 came later, from the model's sweep at a finer step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - band_span takes each band's delay at 0.2 and 0.8 VDD from the one-edge estimates alone,
       while the range bench accepts a clocked D up to 25% from its estimate. With the span at
       1.73 to 1.78 against 2, an estimate 12% low at one end could pass a band whose clocked span
       exceeds 2.
     - could pass a failing band
     - Print the ratio of clocked to estimated D at the acquisition ends, which the bench already
       holds, and bound it to a few percent, or clock the widest band at 0.2 and 0.8 VDD.
     - Not covered yet. The range bench's next change takes it.
   * - V2
     - window_levels solves the monitor mux difference at DC and takes the crossing on a straight
       line, with the comparator unclocked, so its offset (about 1% of VDD) and its kickback are
       not in the figure.
     - overstates the window's accuracy
     - Add the comparator's worst offset over its seeds to the row, and check the crossing with a
       third operating point at the interpolated level.
     - Not covered yet. The duty bench's comparator seeds take it.
   * - V3
     - The model bench's noise deck started cold with vctrl held only by a 1 H inductor. The
       supply ramp coupled through the gates on vctrl and moved it, so the line ran 2.9% fast at
       ff, and with the loop capacitor fault 4.6% fast at tt, where the bench stopped and the
       fault went uncaught.
     - blocks the circuit fault, shifts the jitter estimate
     - A switch ties vctrl to the lock point until before the first kick and then opens.
     - The model bench's log line of the full line's delay at the lock point, at every corner,
       and the loop capacitor fault in CI, caught at tt, ss and ff in the run of commit 2a6e607.
   * - V4
     - At ss band 1 holds 3.211 to 3.28 GHz at 0.31 VDD (8.8 MHz), between the sweep's 0.1 GHz
       points.
     - blocks bandwidth_sweep_low
     - 5 MHz sweep steps plus each band change; band1's capacitor 1.29 units.
     - The sweep rows at every corner.

What held
---------

- The loop's gain per cycle is about 0.03, so the first-order update is stable.
- A frequency jump between 3.2 and 5.0 GHz drives D the right way at the first comparison, and
  the stuck check raises lol when the band cannot reach the new period.
- Reset during band search, lock or calibration ends in a defined state (vctrl preset, pump off).
- Ripple jitter (about 0.2 ps), random jitter and power have room.
