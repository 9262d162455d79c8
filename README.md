# gelid-quad

gelid-quad is a delay-locked loop that turns a forwarded clock of 3.2 to 5.0 GHz into four
duty-corrected phases at 0, 90, 180 and 270 degrees, for the quarter-rate samplers of a die-to-die
receiver. It is designed at transistor level on the ASAP7 models at 0.7 V (0.665 to 0.735 V), over
-40 to 125 °C, and is a pre-layout design.

A line of five current-starved stages is locked so that tap4 rises one input period after tap0.
Each stage is two starved inverters of opposite sense, each restored to full swing, so that the
n and p errors cancel in the duty, with a switched band bank on the starved nodes. The phase
detector is a pulse-sampling PFD with an AND-gate reset whose four pump gates pass identical
buffers, and a current-steering charge pump with a replica servo drives a single loop capacitor.
The pump current follows the band, so the loop bandwidth depends mainly on the starving devices'
gm/I and the period. The control logic (rtl/) runs the bias wait, duty pre-trim, band search,
lock, duty trim in lock and tracking on ck_div, with its registers on the host's reg_clk, and
gelid_quad/model.py is the loop's phase-domain model with a copy of that sequence.

```
 ck_in ─► duty adjust ─┬─► S0 ─tap0─► S1 ─tap1─► S2 ─tap2─► S3 ─tap3─► S4 ─tap4─► S5 (dummy)
 (kit buffer) dtrim[7:0]│        band[2:0], vbn, vbp on every stage
                        ├─► TSPC /8 ─► ck_div ─► logic
                        └─► phase sampler clock
 tap0 (ref), tap4 (fb) ─► PFD ─► up, dn ─► charge pump ─► vctrl (Cloop) ─► replica bias ─► vbn, vbp
                                              replica servo and vbuf follower ─► monitor mux
 tap0..tap3 ─► output buffers ─► out0, out90, out180, out270 (10 fF each)
 outputs ─► duty detector ─► monitor mux ─► clocked comparator ─► comp_q ─► logic
 outputs ─► phase samplers ─► s0, s90, s180, s270 ─► logic
```

## Results

The figures below are schematic figures with estimated wire loads, unless a row says it comes
from the model. No figure is from an extracted layout. Unless a table says otherwise, they come
from the CI run (`bash .ci/run`, which calls `make test`) of commit 3a383ec on a clean clone with
an empty HOME, which ended SIGNOFF OPEN (see Tools).

### Range

The range bench takes each band's edges at the ends of the acquisition window (0.25 and
0.55 VDD), where the logic accepts a lock, and the widest span over the whole vctrl window
(0.2 to 0.8 VDD), which the band search's harmonic rejection needs under 2.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low, fmin (GHz) | at most 3.2 | 1.69 | 1.03 | 2.91 |
| range_high, fmax (GHz) | at least 5.0 | 7.36 | 5.16 | 10.07 |
| band_overlap (%) | at least 10 | 43.4 | 29.2 | 54.8 |
| range_low_wire2, fmin at doubled wires (GHz) | at most 3.2 | 1.68 | 1.03 | 2.89 |
| range_high_wire2, fmax at doubled wires (GHz) | at least 5.0 | 6.60 | **4.58** | 9.18 |
| band_overlap_wire2 (%) | at least 10 | 45.1 | 31.3 | 55.9 |
| band_span, widest band's D at 0.2 VDD over D at 0.8 VDD (project row) | at most 2 | 1.78 | 1.73 | 1.78 |

At ss with doubled wire loads band 0 reaches only 4.58 GHz at the top of the acquisition window,
and the row stands in signoff/pending. Each starved node carries a bank of four capacitors
(0.69, 1.29 and 3.48 units of 1.7 fF on single band bits and 1.14 units on band2 and band1
through two series switches), so adjacent bands differ in delay by 1.03 to 1.30 inside the
acquisition window over the corners (band curves of `make model-params` on commit 95d1230). Band
2's step over band 1 is 1.24 to 1.27 at ss, close to band 1's over band 0, so a lock that leaves
band 2 at the top of its window lands near the middle of band 1's.

### Phase detector and charge pump

| Row or figure | Limit or aim | tt | ss | ff |
|---|---|---|---|---|
| pfd_reset_pulse, stretch (ps) | under 20 at ss | 8.0 | 11.3 | 5.8 |
| pfd_double_sets (sets beyond one an edge) | 0 | 0 | 0 | 0 |
| pfd_up_held (up held over four ref edges without fb) | 1 | 1 | 1 | 1 |
| PFD blind zone (ps), gain | | 6.7, 1.18 | 8.8, 1.18 | 5.5, 1.16 |
| PFD input offset sigma from device area at the tap slope (ps) | at most 0.2 | 0.038 | 0.053 | 0.030 |
| PFD and pump offset with the real PFD (ps) | | 0.14 | 0.32 | -0.18 |
| pump_mismatch_budget, stretch, worst over bands and 0.2, 0.5, 0.8 VDD (%) | at most 1 | 0.53 | 0.57 | 0.95 |
| vbuf_tracking_budget, stretch (mV) | at most 10 | 1.66 | 0.86 | 2.89 |
| window_levels, worst window edge error (% of VDD, project row) | at most 1 | 0.11 | 0.13 | 0.24 |
| pump current in bands 0 and 7 at 0.5 VDD (uA) | | 28.1, 10.5 | 18.6, 7.0 | 44.8, 16.8 |
| pulsed pump offset, worst over the window (ps) | 0.6 aim | 1.52 | -1.77 | 1.31 |
| pump servo settling after a 1% step, worst (ns) | | 88 | 107 | 388 |

The pump's band legs give 11, 10, 9, 8, 6, 5, 5 and 4 units in bands 0 to 7, each set by the
corners that use the band. Band 5 carries ff near 5 GHz, where the bandwidth is highest.

### Line

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| line_swing, worst tap rail reach (%) | at least 95 | 100.0 | 100.0 | 100.0 |
| line_walk, worst walk a stage with tap0 at 48 to 52% (%) | at most 0.2 | **0.270** | **0.272** | **0.287** |
| line_growth, worst tap4 to tap0 duty error | at most 1.5 | 1.20 | 1.17 | 1.24 |
| line_stopped, taps that stop | 0 | 0 | 0 | 0 |

The walk misses at every corner and stands in signoff/pending; at ss the search now reaches band 4 at 3.2 GHz, and the bench tunes it too. In steady-state runs at ss it came
from the ripple that each switching starving device puts on the shared vbn and vbp.

### Phase-domain model

The model bench measures every block at the corner, every band over the whole vctrl window at
3.2, 4.0 and 5.0 GHz, and runs gelid_quad/model.py with the 340 fF loop capacitor. Figures from
the model, with parameters from schematic block runs of the same run, the CI run of commit
3a383ec. The parameter sets in tests/cases come from `make model-params` on commit 95d1230,
before the impulse decks and the line decks' steps changed (Design failures), and give 15.9 MHz
at tt and 3.2 GHz and a random jitter of 0.140, 0.243 and 0.162 ps. The sweep runs the model's own sequence every
5 MHz from 3.2 to 5.0 GHz and at the first frequency past each band change, found to 78 kHz.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth at 3.2, 4.0 and 5.0 GHz (MHz) | 10 to 40 | 15.8, 27.3, 25.1 | 13.7, 14.6, 11.3 | 21.0, 30.7, 37.1 |
| lock band at 3.2, 4.0 and 5.0 GHz | | 5, 3, 2 | 2, 1, 0 | 7, 7, 5 |
| sweep bandwidth, lowest and highest (MHz, project rows) | 10 to 40 | 14.3, 30.7 | 10.8, 15.2 | 21.0, 37.5 |
| random jitter, 1 to 100 MHz, worst frequency (ps rms) | at most 2.5 | 0.135 | 0.252 | 0.158 |
| lock time to the locked pin, worst case (ns) | at most 2000 | 1617.5 | 1527.5 | 1352.5 |

The sweep's low point is 10.76 MHz at ss and 3.38 GHz, where band 2 holds the lock at 0.356 V,
the top of its acquisition window. Just above, at 3.388 GHz, band 1 takes the lock at 0.236 V
(0.36 VDD) with 11.3 MHz. The spread over corners and the range is 3.48 (10.76 MHz at ss and
3.38 GHz to 37.48 MHz at ff and 4.89 GHz) against the plan's 3.3, and ss gives 14.6 MHz at
4 GHz against the plan's 18 MHz, so both stand in signoff/pending.

The random jitter estimate takes each line and duty adjust node's impulse sensitivity against the
phase of the kick (20 phases a period) and folds white device noise from the reference's
harmonics through its mean square, with flicker through its cycle average. It is an estimate
from simulated sensitivities and device noise, since ngspice's devices are silent in a
transient. White noise folded down is almost all of it. At tt the duty adjust's slow path gives
about half of the power, the head and line stages 34 to 35%, the bias 6% and vctrl's own
noise 5 to 8%, flicker included. vctrl's share rises to 17% at ss and 5 GHz and to 34 to 43% at
ff, where the capacitance on vctrl is smallest. The lock time runs to the locked pin at a
25 MHz reg_clk, the reset synchroniser and the status copy included, and is longest at 3.2 GHz.

### Closed loop

The loop bench at 4 GHz, in the same CI run, at every corner.

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked (half-hold means, ps) | 1 | 1 (-0.026, -0.012) | 1 (-0.046, -0.016) | 1 (-0.004, -0.005) |
| static phase error, signed (ps) | at most 3 (0.6 budget) | -0.019 | -0.031 | -0.005 |
| ripple jitter, worst of four phases (ps pk-pk) | at most 1 | 0.168 | 0.108 | 0.071 |
| model agreement after a 1% period step (%) | at most 20 | 6.0 | 3.7 | 7.3 |
| power at 4 GHz (mW) | at most 6 (tt) | 1.39 | 1.08 | 2.06 |
| largest tones of the edge deviations | | 0.009 ps at 440 MHz, 0.009 ps at 880 MHz | 0.019 ps at 40 MHz, 0.014 ps at 440 MHz | 0.012 ps at 440 MHz, 0.010 ps at 520 MHz |
| band, dtrim, vctrl at lock | | 3, 115, 0.314 V | 1, 108, 0.315 V | 7, 118, 0.354 V |
| Kdl, Icp, C at vctrl, gain a cycle, tau | | 607 ps/V, 18.4 uA, 0.351 pF, 0.039, 6.4 ns | 454 ps/V, 16.2 uA, 0.420 pF, 0.022, 11.6 ns | 654 ps/V, 16.1 uA, 0.283 pF, 0.045, 5.5 ns |
| simulated time, transistors | | 92.7 ns, 685 | 152.4 ns, 685 | 86.3 ns, 685 |

The run starts at D = 0.9 T (or halfway between the lock point and the band's fast end, where
that end is slower), settles for 1.1 times the model's own settling time from there, holds 100
reference cycles and then steps the period by 1% for four time constants. During the hold the
comparator is clocked from ck_div through a kit buffer and mon_sel steps through the window and
duty selections every four ck_div cycles. The deck integrates with gear, since trap's ringing on
the bench buffers' extracted nets stalled it at ff (Design failures, Loop bench).

The loop at 3.2 and 5.0 GHz, run outside CI by `make loop-range` (doc/loop_range.rst, commits
2a6e607 and 7a4434e, schematic), locks at every corner at both ends of the range, with static
errors of -0.33 to +0.13 ps, ripple of 0.06 to 0.25 ps and step errors of 2.3 to 10.0%. Those
runs used the band bank before band1's capacitor went from 1.55 to 1.29 units; with the present
bank tt locks 5.0 GHz in band 2 and ss locks 3.2 GHz lower in band 2, and these were not run
again, so the loop over the range stands in signoff/pending.

### Logic

The logic bench (benches/logic.py) synthesises rtl/ with Yosys (read_slang) and runs 40 cases in
cocotb on Icarus, each closing the loop around gelid_quad/model.py and running the model's own
copy of the sequence beside the RTL, which must agree with it on every lock cycle and code:
lock at 3.2, 4.0 and 5.0 GHz with each corner's parameter set, harmonic starts, a band forced onto
a harmonic and a search that reads the line near 2 T, a stuck band, a lock high in the window that
must change band, a frequency above the range (search_fail), a duty beyond the trim's reach
(cal_fail), frequency jumps with 40% and 60% input and one whose new code lies beyond the trim's
reach in lock, the pre-trim ripple case at ff and 3.2 GHz, clock gaps long and short at reg_clk of
25 and 200 MHz, tracking with the mux stepping and tracking driven past the trim's rail, reset
mid-sequence, forced codes, forced codes written across the ck_div phase, the locked pin's time at
ss, 3.2 GHz and a 25 MHz reg_clk, and flag clearing on restart. It reads the three parameter sets
in tests/cases, which the model bench wrote on commit 7a71793 and
tests/cases/store_model_parameters.py stored. Those sets come from the band bank before band1's
capacitor went from 1.55 to 1.29 units. On the sets of the present bank (`make model-params` on
commit 95d1230) the short gap at 5.0 GHz fails at both host clocks: tt then locks 5.0 GHz in band 2,
the pump brings vctrl back into the window 6 ck_div cycles after the gap, before a window reading
ends, and the model's line keeps passing edges below 0.2 VDD, where no curve is measured, so the
phase watch does not see it either. This stands in signoff/pending (logic_sets_band_bank).

In the CI run the bench gave 0 failures over 40 cases, and the logic fault (a loss of lock that
returns to the band search with the old duty code, tests/faults/logic_lol_keeps_trim.patch)
was caught by the bench, with 16 failed checks. The far jump's duty check as the search starts
is one of them, with 66.2% duty at dtrim 165, where a signoff sim of the logic bench without the
fault gave 50.7%. The reset test found no unknown bit among 29.

No measured set reaches D = 2 T while the line still passes the clock, so the harmonic cases hold
the harmonic on the synthetic curves (tests/cases/model_synthetic.json) or slow the measured
curves. A clock gap too short for the clock monitor raises lol only where a window reading ends
with vctrl still outside the window, or where the line stops and the phase watch in lock, which
reads s0 and s180 every ck_div cycle, sees it. The short gap at 5.0 GHz on the present bank's
sets, above, raises none.

### Open items and stand-ins

Everything not met or not built stands in signoff/pending with its reason and best figure:
quadrature spacing, duty after calibration, the logic's flow, the line's walk, the range at ss
with doubled wire loads, the bandwidth's spread over corners and the range, the crossings, the doubled-wire margin report and the second circuit fault among them.
The model's circuit fault (tests/faults/loop_capacitor_slip.patch, the loop capacitor entered at
a tenth of its value, 34 fF) was caught in the CI run at every corner: the highest bandwidth over
3.2, 4.0 and 5.0 GHz rose to 294.3 MHz at tt, 156.3 MHz at ss and 378.5 MHz at ff against the
specification's 40 MHz.

The quadrature bench (`make quadrature CORNER=tt`, outside CI) puts a delvtrand draw on each of
the 503 devices of the line, output buffers, PFD, pump and bias with each of 30 fixed seeds, and
reads each seed where the pump's net charge a cycle is zero. At tt on commit 4bc8812 it gave no
figure (schematic). In 16 of the 30 seeds at 3.2 GHz the pump never settled, because both
amplifiers of gq_cp_amp take their output stage's current from the offset between their n and p
input halves, and under mismatch the follower or the servo oscillates. Over the 19 seed runs that
settled, the worst spacing error is 2.28 ps against the specification's 2 ps, on the 270 to 0
spacing, and phi (up to 3.1 ps, mostly from the pump) gives nearly all of it. Without mismatch the
spacings are -0.17, +0.33, +0.23 and -0.39 ps at 3.2 GHz. The amplifiers' redesign comes next, and
the rows stand in signoff/pending.

The block benches keep these stand-ins. The monitor mux check in the cells bench holds the
comparator in reset. The loop bench holds the codes on ideal sources and steps mon_sel from PWL
sources through kit buffers in place of the logic. The range and line benches set vctrl from an
ideal source and drive the line's first stage from a kit buffer in place of the duty adjust, and
so does the quadrature bench, which also leaves out the duty detector, the phase sampler and the
clocked comparator and reads each seed between two bracketing runs (Design failures, Quadrature
bench).

![Line tuning](doc/tuning.png)

![Lock transient](doc/lock.png)

The two plots were drawn by `python doc/plots.py --corners tt ss ff` from the CI run of commit
2a6e607 (schematic), on the band bank before band1's capacitor went from 1.55 to 1.29 units, and
were not drawn again.

## Commands

The main job runs the closed loop at 4 GHz on the typical corner and prints its lock figures:

```
make loop
```

The tests are the unit tests of the measurement code, the model and the logic's helpers, and
`signoff run` on every configuration in signoff/:

```
make test
```

`make sim BENCH=range CORNER=ss` runs one bench at one corner. `make model-params` runs the model
bench at tt, ss and ff and stores the three parameter sets that the logic bench reads
(tests/cases/model_parameters_*.json, written by tests/cases/store_model_parameters.py).
`make loop-range` runs the loop at 3.2 and 5.0 GHz at every corner, and `make crossings` the line,
range, pfd and pump benches at the four crossings (doc/crossings.rst), both outside CI. `make plots`
redraws the plots in doc/ from the last range and loop runs, `make quadrature CORNER=tt` runs the
quadrature bench over its 30 mismatch seeds, and `make blocks CORNER=tt` runs the
benches of the comparator, phase sampler, divider and duty adjust (benches/blocks.toml), which CI
leaves out.

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog and Yosys with read_slang for the logic, Python 3.11 with the packages in
requirements.txt (cocotb among them), and `signoff`, the sign-off command that judges the
benches against the specification's limits. Only a last line of SIGNOFF PASS from `signoff` is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

.ci/run installs the system and Python packages, checks that ngspice, signoff, Icarus and Yosys
are on the path, and calls `make test`. On this machine (8 cores) the CI run of commit 3a383ec
took 5116 s (85 minutes): 3336 s for the benches and 1464 s for the two faults, whose model runs
follow the last bench, with nothing else running beside it. Its `signoff run` ended SIGNOFF
OPEN: both faults were caught, and every failure was on the pending list. The host's speed
varies from run to run, so the same deck costs different CPU time: the loop bench at tt took
1663 CPU seconds here against 1338 in the run of commit 8984606 (4826 s in all). CI is over its
60-minute target and well over its 30-minute aim. The benches kept the 8 cores busy (25634 CPU
seconds in 3336 s), so CI's length follows its CPU time. The model bench is the largest,
because it takes every band over the whole window at three frequencies and each line node's
sensitivity at 20 phases of the period, and the circuit fault runs it again at every corner.

The CPU and wall seconds of each bench in that run, from the last lines of its log. A bench's
wall time includes its waits for a simulator slot, since the benches share the 8 cores.

| Bench | tt CPU, wall (s) | ss CPU, wall (s) | ff CPU, wall (s) |
|---|---|---|---|
| loop | 1663, 1392 | 2104, 1881 | 1923, 1582 |
| model | 2691, 885 | 1771, 1082 | 5430, 1703 |
| range | 1175, 2651 | 737, 805 | 1020, 1310 |
| range at wire_scale 2 | 1168, 2432 | 861, 908 | 1041, 2297 |
| line | 1068, 943 | 534, 614 | 598, 403 |
| pfd | 323, 204 | 310, 1155 | 310, 178 |
| pump | 291, 1186 | 260, 835 | 307, 749 |
| model under the circuit fault (34 fF) | 2475, 993 | 1627, 796 | 4808, 1462 |

The logic bench took 50 s, the logic fault's run 56 s and the reset test under a second. The
benches used 25634 CPU seconds and the faults 8965.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; gq_core is the transistor top level |
| rtl/ | the control logic in SystemVerilog |
| benches/ | the command benches and their plain decks (benches/model/ for the characterisation) |
| gelid_quad/ | deck pieces, the ngspice runner, the measurement code, the characterisation and the phase-domain model |
| tests/ | unit tests; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | sequence note, design review, design failures, plots and their generator |
