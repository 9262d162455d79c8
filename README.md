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
from the model. No figure is from an extracted layout. This change set has no complete CI run
behind it yet: each table names the run that made its figures.

### Range

From the range bench in a CI run (`make test`) of commit cdab93b, stopped before its end, so
with no verdict. ss at normal wire loads stopped on a waveform check (see signoff/pending), and
ff at doubled wire loads had not finished.

| Row | Specification's limit | tt | ss | ff |
|---|---|---|---|---|
| range_low, fmin (GHz) | at most 3.2 | 1.60 | not measured | 2.79 |
| range_high, fmax (GHz) | at least 5.0 | 8.26 | not measured | 11.24 |
| band_overlap (%) | at least 10 | 51.0 | not measured | 63.8 |
| range_low_wire2, fmin at doubled wires (GHz) | at most 3.2 | 1.59 | 0.96 | not finished |
| range_high_wire2, fmax at doubled wires (GHz) | at least 5.0 | 7.50 | 5.19 | not finished |
| band_overlap_wire2 (%) | at least 10 | 58.5 | 43.3 | not finished |
| widest band span, D at 0.2 VDD over D at 0.8 VDD (under 2 for the logic) | | 1.80 | 1.73 (doubled wires) | 1.80 |

### Phase detector and charge pump

From `signoff sim` runs of the pfd and pump benches at each corner on the tree that became
commit a3a365a, before its duty detector and monitor mux change (schematic).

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
| pulsed pump offset, worst over the window (ps) | 0.6 aim | 1.49 | -1.20 | 1.21 |

### Line

From a hand run of the line bench's script at ss on the tree that became commit a3a365a
(schematic); the tt and ff figures come from `signoff sim` runs of commit cdab93b.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| line_swing, worst tap rail reach (%) | at least 95 | 100.0 | 100.0 | 100.0 |
| line_walk, worst walk a stage with tap0 at 48 to 52% (%) | at most 0.2 | 0.278 | 0.243 | 0.277 |
| line_growth, worst tap4 to tap0 duty error | at most 1.5 | 1.21 | 1.16 | 1.26 |
| line_stopped, taps that stop | 0 | 0 | 0 | 0 |

The walk misses by 0.04 to 0.08%. In steady-state scratch runs at ss it came from the ripple
each switching starving device puts on the shared vbn and vbp, and 200 fF of decoupling on each
halved it. Stage delay sigma at 3.2 GHz was estimated at 0.50 ps from sensitivities and
0.54 ps from ten delvtrand seeds on an earlier variant of the stage, against 0.3 ps.

### Phase-domain model

The model bench measures every block at the corner and runs gelid_quad/model.py. tt and ss come
from `signoff sim` runs on the tree that became commit a3a365a, before the duty detector, mux and
pump changes of that commit. At ff the bench did not finish within 45 minutes in a `signoff sim`
run of commit cdab93b. Figures from the model, with parameters from schematic block runs.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth at 3.2, 4.0 and 5.0 GHz (MHz) | 10 to 40 | 22.5, 23.7, 30.3 | 14.0, 12.5, 20.6 | not finished |
| lock band at 3.2, 4.0 and 5.0 GHz | | 5, 3, 2 | 2, 1, 0 | not finished |
| random jitter, 1 to 100 MHz, worst frequency (ps rms) | at most 2.5 | 0.124 | 0.196 | not finished |
| lock time, reset to locked, worst case (ns) | at most 2000 | not given | not given | not finished |

vctrl's own noise (the pump and bias currents into the loop capacitor) is 60 to 75% of the random
jitter estimate, the duty adjust's delay resistor 8 to 12% and vbp 4 to 9%. The lock time is not
given at tt and ss because 40% input cases ended in cal_fail in those runs, at tt from the
comparator's kickback balance (about +52 mV, since fixed in the duty detector and mux) and at ss
also from the duty adjust's reach (0.7 ps short at 3.2 GHz). At 60% input the model locked in
1168, 910 and 709 ns at tt and 1108, 862 and 670 ns at ss (3.2, 4.0, 5.0 GHz).

### Closed loop

From a scratch run of the loop deck at tt with the parameter set of the tt model run above, on
the tree of about an hour before commit a3a365a (schematic). In CI the loop bench at ss stops
before simulating, because its run would need 157 ns against the 120 ns limit.

| Row or figure | Limit | tt |
|---|---|---|
| locked (half-hold means -0.150 and -0.131 ps) | 1 | 1 |
| static phase error, signed (ps) | at most 3 (0.6 budget) | -0.14 |
| ripple jitter, worst of four phases (ps pk-pk) | at most 1 | 0.11 |
| model agreement after a 1% period step (%) | at most 20 | 16.3 |
| power at 4 GHz (mW) | at most 6 | 1.48 |
| largest tones of the edge deviations | | 0.019 ps near 500 MHz (the comparator's clock), 0.017 ps at 40 MHz |
| band, dtrim, vctrl at lock | | 3, 192, 0.379 V |
| Kdl, Icp, C at vctrl, gain a cycle, tau | | 331 ps/V, 22.1 uA, 0.261 pF, 0.035, 7.1 ns |
| simulated time, transistors | at most 120 ns | 96.9 ns, 599 |

The run starts at D = 0.9 T (or halfway between the lock point and the band's fast end, where
that end is slower), settles for 1.1 times the model's own settling time from there, holds 100
reference cycles and then steps the period by 1% for four time constants. During the hold the
comparator is clocked from ck_div through a kit buffer and mon_sel steps through the window and
duty selections every four ck_div cycles.

### Logic

The logic bench (benches/logic.py) synthesises rtl/ with Yosys (read_slang) and runs 34 cases in
cocotb on Icarus, each closing the loop around gelid_quad/model.py: lock at 3.2, 4.0 and 5.0 GHz
with each corner's parameter set, harmonic starts at D = 2 T, a stuck band, a frequency below the
range (search_fail), a duty beyond the trim's reach (cal_fail), frequency jumps with 40% and 60%
input, the pre-trim ripple case at ff and 3.2 GHz, clock gaps long and short at reg_clk of 25 and
200 MHz, tracking with the mux stepping, reset mid-sequence, forced codes and flag clearing on
restart. It reads the three parameter sets from tests/cases, which `make model-params` writes.

The sets of the current circuits are not committed, because the model bench at ff in
`make model-params` timed out while it shared the machine with a CI run, so the logic rows stand
open in signoff/pending and CI's logic bench stops on the missing files. A scratch run of the
bench with the tt and ss sets of commit 0f8bbdc (the tt set standing in for ff) gave 29 failed
checks over the 34 cases. Their setups assume the synthetic curves: the harmonic and stuck cases
find no band that fits the measured curves, short clock gaps are not seen as a loss of lock, and
a 60% frequency jump does not relock within 2000 cycles. On the synthetic parameter set
(tests/cases/model_synthetic.json) the bench gave 0 failures of 34 cases in an earlier run, and
the logic fault (loss of lock that keeps the old duty code) gave 13 failures.

The reset test (benches/reset.py) checks 28 output bits after reset and finds no unknown one.

### Open items and stand-ins

Everything not met or not built stands in signoff/pending with its reason and best figure:
quadrature spacing, duty after calibration, lock time at ss, the logic's rows with the current
parameter sets, the logic's flow, the loop at ss, the line's walk, the crossings, the
doubled-wire margin report and the circuit faults among them. The circuit fault for the model
(tests/faults/loop_capacitor_slip.patch, the loop capacitor entered as 28 fF) is written but not
entered in CI, because its three model runs put CI over its time limit.

The block benches keep these stand-ins. The duty adjust's bench (make blocks) drives dtrim from
ideal sources, where the logic drives it from cells, and so misses the duty adjust's
non-monotonic carry. The monitor mux check in the cells bench holds the comparator in reset. The
loop bench holds the codes on ideal sources and steps mon_sel from PWL sources through kit buffers
in place of the logic. The range and line benches set vctrl from an ideal source.

![Line tuning](doc/tuning.png)

![Lock transient](doc/lock.png)

The two plots were drawn by doc/plots.py from the CI run of commit fbbccd1, on the first line,
and are not yet redrawn for the line of this change set.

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
are on the path, and calls `make test`. CI's wall time on this change set has not been measured
in a complete run. A run of commit cdab93b limited to four benches at a time was stopped after
40 minutes with only the range benches done, and the time-outs are now set for a machine with
every bench running at once.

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
