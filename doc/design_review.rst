Design review
=============

The plan of gelid-quad was reviewed before design work by reviewers who saw only the
specification, the plan and the locked limits, and who reported only faults that they could show
with a concrete case. The plan was fixed for each finding and no limit was eased. A second reading
of the plan and the specification added findings Q1 to Q3, which were worked from the text alone
and are held here until the runs that cover them exist.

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
     - Not covered yet (logic bench cases at 3.2 and 5.0 GHz, ss and ff). The loop run covers
       lock from a preset band only.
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
     - Not covered yet (logic bench case started with the model at D = 2 T).
   * - R4
     - The duty adjust drove tap0 and carried every extra load, giving 1.0 to 1.9 ps on one spacing
       and unequal slews at the PFD.
     - blocks quadrature spacing and static phase error
     - Head stage S0 makes tap0 a stage output. Taps 0 to 4 carry identical loads with dummies (next
       stage, output buffer, PFD input, band bank). Divider and sampler clock hang on the duty adjust
       output.
     - Built into gq_core and the range bench's tap loads. The quadrature bench at 3.2 and 5.0 GHz
       is not covered yet.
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
     - Not covered yet (quadrature bench). The loop run prints static_phase_error_ps against the
       0.6 ps budget row.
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
     - pump bench (vbuf_error_mv). The logic bench's stuck-band case is not covered yet.
   * - R10
     - A pump current that tracks the starving current spreads the loop bandwidth by 3.6 of the 4
       allowed.
     - degrades margin
     - The pump's mirror ratio follows band[2:0] inversely to the band capacitance. The vbp pole
       stays above 10 f_bw and is part of the model.
     - Pump ratio built and printed by the pump bench per band. The model bench
       (bandwidth_min_mhz, bandwidth_max_mhz) is not covered yet.
   * - R11
     - When the input clock stops, the logic clock stops with it, so locked stays high and the
       registers cannot be reached.
     - blocks loss-of-lock detection
     - Registers on the host's reg_clk, a ck_div activity counter there that clears locked and sets
       lol, and a restart when ck_div returns.
     - Not covered yet (logic bench case with the input clock stopping and resuming).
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
     - Not covered yet: the logic is not built. Held on the pending list.
   * - Q2
     - The duty trim is kept after loss of lock, although the correction depends on the period. A
       lock at 5.0 GHz with a 40% input (dtrim adds 20 ps) that moves to 3.2 GHz (31 ps needed) ends
       in cal_fail with a valid input, and a move from 4.0 to 5.0 GHz follows within the band and
       leaves duty at 52.5% with locked high.
     - blocks duty rows after a frequency change
     - After loss of lock the logic returns to the pre-trim (step 2), and in lock it trims duty
       periodically by one code at a time.
     - Not covered yet: the logic is not built. Held on the pending list, with a frequency-jump
       case at a 40% input for the logic bench.
   * - Q3
     - The quadrature row names no frequency and the loop runs at 4 GHz. Threshold-mismatch delay
       error grows with stage delay and gm/I, by at least 1.25 from 4.0 to 3.2 GHz, so a seed with
       1.8 ps at 4 GHz gives about 2.25 ps at 3.2 GHz. The budget's 90th percentile of 1.71 ps leaves
       no room for that.
     - blocks quadrature spacing at 3.2 GHz
     - The quadrature bench runs all 30 seeds at 3.2 GHz, repeats the worst few at 5.0 GHz, and
       reports the worst. The mismatch budget is held at 3.2 GHz.
     - Not covered yet: the quadrature bench is not built. Held on the pending list.

What held
---------

- The loop's gain per cycle is about 0.03, so the first-order update is stable.
- A frequency jump between 3.2 and 5.0 GHz drives D the right way at the first comparison, and
  the stuck check raises lol when the band cannot reach the new period.
- Reset during band search, lock or calibration ends in a defined state (vctrl preset, pump off).
- Ripple jitter (about 0.2 ps), random jitter and power have room.
