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
from the CI run (`bash .ci/run`, which calls `make test`) of commit 926fd61 on a clean clone with
an empty HOME, which ended SIGNOFF OPEN.

### Range

| Row | Specification's limit | tt | ss | ff |
|---|---|---|---|---|
| range_low, fmin (GHz) | at most 3.2 | 1.60 | 0.96 | 2.79 |
| range_high, fmax (GHz) | at least 5.0 | 8.25 | 5.73 | 11.20 |
| band_overlap (%) | at least 10 | 50.9 | 32.7 | 63.7 |
| range_low_wire2, fmin at doubled wires (GHz) | at most 3.2 | 1.59 | 0.96 | 2.77 |
| range_high_wire2, fmax at doubled wires (GHz) | at least 5.0 | 7.50 | 5.19 | 10.39 |
| band_overlap_wire2 (%) | at least 10 | 58.5 | 43.3 | 70.1 |
| widest band span, D at 0.2 VDD over D at 0.8 VDD (under 2 for the logic) | | 1.80 | 1.73 | 1.80 |

### Phase detector and charge pump

| Row or figure | Limit or aim | tt | ss | ff |
|---|---|---|---|---|
| pfd_reset_pulse, stretch (ps) | under 20 at ss | 8.0 | 11.3 | 5.8 |
| pfd_double_sets (sets beyond one an edge) | 0 | 0 | 0 | 0 |
| pfd_up_held (up held over four ref edges without fb) | 1 | 1 | 1 | 1 |
| PFD blind zone (ps), gain | | 6.7, 1.18 | 8.7, 1.18 | 5.5, 1.17 |
| PFD input offset sigma from device area at the tap slope (ps) | at most 0.2 | 0.037 | 0.055 | 0.027 |
| PFD and pump offset with the real PFD (ps) | | 0.15 | 0.36 | -0.17 |
| pump_mismatch_budget, stretch, worst over bands and 0.2, 0.5, 0.8 VDD (%) | at most 1 | 0.53 | 0.57 | 0.95 |
| vbuf_tracking_budget, stretch (mV) | at most 10 | 1.66 | 0.86 | 2.89 |
| pulsed pump offset, worst over the window (ps) | 0.6 aim | 1.48 | -1.19 | 1.20 |
| pump servo settling after a 1% step, worst (ns) | | 88 | 107 | 388 |

### Line

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| line_swing, worst tap rail reach (%) | at least 95 | 100.0 | 100.0 | 100.0 |
| line_walk, worst walk a stage with tap0 at 48 to 52% (%) | at most 0.2 | 0.262 | 0.230 | 0.277 |
| line_growth, worst tap4 to tap0 duty error | at most 1.5 | 1.20 | 1.16 | 1.26 |
| line_stopped, taps that stop | 0 | 0 | 0 | 0 |

The walk misses by 0.03 to 0.08%. In steady-state scratch runs at ss it came from the ripple
each switching starving device puts on the shared vbn and vbp, and 200 fF of decoupling on each
halved it. Stage delay sigma at 3.2 GHz was estimated at 0.50 ps from sensitivities and
0.54 ps from ten delvtrand seeds on an earlier variant of the stage, against 0.3 ps.

### Phase-domain model

The model bench measures every block at the corner and runs gelid_quad/model.py, with the 280 fF
loop capacitor. Figures from the model, with parameters from schematic block runs of the same CI
run. The band curves are taken on vctrl points 0.075 VDD apart and read as monotone cubics in 1/D,
which puts the model's Kdl at lock within 2 to 3% of the closed loop's at tt (Design failures,
Phase-domain model).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth at 3.2, 4.0 and 5.0 GHz (MHz) | 10 to 40 | 16.4, 29.0, 23.2 | 10.1, 13.8, 15.6 | 27.0, 31.8, 24.4 |
| lock band at 3.2, 4.0 and 5.0 GHz | | 5, 3, 2 | 2, 1, 0 | 7, 7, 6 |
| random jitter, 1 to 100 MHz, worst frequency (ps rms) | at most 2.5 | 0.112 | 0.151 | 0.160 |
| lock time, reset to locked, worst case (ns) | at most 2000 | 1492.5 | 1107.5 | 1227.5 |

The random jitter row above took only the cycle average of each impulse sensitivity. With the white
noise folded down from the reference's harmonics through the sensitivity's mean square over the
cycle (design review S6), the estimate is 0.148 ps at tt and 0.230 ps at ss (model bench, signoff
sim at each corner on schematic block runs, in the change that brought the folding; ff not run). The
duty adjust's slow path, its delay resistor and the two devices on its source node, gives about half
of the power, the head and line stages a quarter to a third, vctrl's own noise 4 to 16% and the bias
5 to 7%; flicker is under 4% at every frequency. Every lock-time case locks at every corner, the
longest at 3.2 GHz. The bandwidth at ss and 3.2 GHz is 1.5% above the specification's 10 MHz, and
its spread over corners and frequency is 3.1 against the plan's 2.5. A gate loop capacitor that
narrowed the spread was tried and withdrawn (Design failures, Charge pump and closed loop).

### Closed loop

The loop bench at 4 GHz, in the same CI run. At ss the bench stops before simulating, because its
run would need 155 ns against the 120 ns limit. At ff the first run stalled at power-up with its
1.25 ps step and the second, at 1 ps, ran through.

| Row or figure | Limit | tt | ff |
|---|---|---|---|
| locked (half-hold means -0.159 and -0.141 ps at tt, -0.025 and -0.028 ps at ff) | 1 | 1 | 1 |
| static phase error, signed (ps) | at most 3 (0.6 budget) | -0.150 | -0.027 |
| ripple jitter, worst of four phases (ps pk-pk) | at most 1 | 0.108 | 0.099 |
| model agreement after a 1% period step (%) | at most 20 | 2.8 | 9.8 |
| power at 4 GHz (mW) | at most 6 (tt) | 1.48 | 2.10 |
| largest tones of the edge deviations | | 0.017 ps at 480 MHz, 0.015 ps at 520 MHz | 0.018 ps at 440 MHz, 0.016 ps at 560 MHz |
| band, dtrim, vctrl at lock | | 3, 115, 0.369 V | 7, 116, 0.370 V |
| Kdl, Icp, C at vctrl, gain a cycle, tau | | 458 ps/V, 21.7 uA, 0.291 pF, 0.0426, 5.9 ns | 546 ps/V, 16.9 uA, 0.235 pF, 0.0476, 5.3 ns |
| simulated time, transistors | at most 120 ns | 90.3 ns, 631 | 81.2 ns, 631 |

The run starts at D = 0.9 T (or halfway between the lock point and the band's fast end, where
that end is slower), settles for 1.1 times the model's own settling time from there, holds 100
reference cycles and then steps the period by 1% for four time constants. During the hold the
comparator is clocked from ck_div through a kit buffer and mon_sel steps through the window and
duty selections every four ck_div cycles. The loop at 3.2 and 5.0 GHz is in doc/loop_range.rst.

### Logic

The logic bench (benches/logic.py) synthesises rtl/ with Yosys (read_slang) and runs 40 cases in
cocotb on Icarus, each closing the loop around gelid_quad/model.py and running the model's own
copy of the sequence beside the RTL: lock at 3.2, 4.0 and 5.0 GHz with each corner's parameter
set, harmonic starts, a band forced onto a harmonic and a search that reads the line near 2 T, a
stuck band, a frequency above the range (search_fail), a duty beyond the trim's reach (cal_fail),
frequency jumps with 40% and 60% input and one whose new code lies beyond the trim's reach, the
pre-trim ripple case at ff and 3.2 GHz, clock gaps long and short at reg_clk of 25 and 200 MHz,
tracking with the mux stepping and tracking driven past the trim's rail, reset mid-sequence,
forced codes, forced codes written across the ck_div phase, the locked pin's time at ss, 3.2 GHz
and a 25 MHz reg_clk, and flag clearing on restart. It reads the three parameter sets in tests/cases, which `make model-params` wrote from
the model bench on commit 51149f6 (the circuits of this change set).

In the CI run the bench gave 0 failures over 34 cases, and the logic fault (a loss of lock that
returns to the band search with the old duty code, tests/faults/logic_lol_keeps_trim.patch) was
caught by the bench. The reset test found no unknown bit among 28.

No measured set reaches D = 2 T while the line still passes the clock (at most 1.83 T, ss at
4 GHz), so the harmonic cases hold the harmonic on the synthetic curves
(tests/cases/model_synthetic.json). A clock gap too short for the clock monitor is caught by the
phase watch in lock, which reads s0 and s180 every ck_div cycle.

### Open items and stand-ins

Everything not met or not built stands in signoff/pending with its reason and best figure:
quadrature spacing, duty after calibration, the logic's flow, the loop at ss,
the line's walk, the crossings, the doubled-wire margin report and the circuit faults among them.
The circuit fault for the model (tests/faults/loop_capacitor_slip.patch, the loop capacitor
entered as 28 fF) is written but not entered in CI, because its three model runs would follow
the last bench and take CI from about 73 to about 97 minutes, too near its 120-minute limit.

The block benches keep these stand-ins. The monitor mux check in the cells bench holds the
comparator in reset. The loop bench holds the codes on ideal sources and steps mon_sel from PWL sources through kit buffers
in place of the logic. The range and line benches set vctrl from an ideal source.

![Line tuning](doc/tuning.png)

![Lock transient](doc/lock.png)

The two plots were drawn by `python doc/plots.py --corners tt ss ff` from the CI run of commit
926fd61 (schematic).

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
`make loop-range` runs the loop at 3.2 and 5.0 GHz at every corner, outside CI. `make plots`
redraws the plots in doc/ from the last range and loop runs, and `make blocks CORNER=tt` runs the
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
are on the path, and calls `make test`. On this machine (8 cores) the CI run of commit 926fd61
took 4353 s (73 minutes), and its `signoff run` ended SIGNOFF OPEN: everything that failed is on
the pending list. The loop bench ended 43 minutes after the start of `signoff run` at tt and 67 at
ff (where the first run stalled and the second ran at 1 ps), and stopped before simulating at ss.
The range bench at its six configurations runs at low priority beside the rest and ended by 62
minutes, and the line bench at tt last, at 71 minutes.
CI is well over its 30-minute aim.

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
