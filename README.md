# gelid-quad

gelid-quad is a delay-locked loop that turns a forwarded clock of 3.2 to 5.0 GHz into four
duty-corrected phases at 0, 90, 180 and 270 degrees, for the quarter-rate samplers of a die-to-die
receiver. It is designed at transistor level on the ASAP7 models at 0.7 V (0.665 to 0.735 V), over
-40 to 125 °C, and is a pre-layout design.

A line of five current-starved stages is locked so that tap4 rises one input period after tap0.
The phase detector is a pulse-sampling PFD with an AND-gate reset, and a current-steering charge
pump with a replica servo drives a single loop capacitor. Every stage carries a switched band bank,
and the pump current follows the band, so the loop bandwidth depends on the starving devices' gm/I
and the period only.

```
 ck_in ─► duty adjust ─┬─► S0 ─tap0─► S1 ─tap1─► S2 ─tap2─► S3 ─tap3─► S4 ─tap4─► S5 (dummy)
 (kit buffer) dtrim[7:0]│        band[2:0], vbn, vbp on every stage
                        ├─► TSPC /8 ─► ck_div
                        └─► phase sampler clock
 tap0 (ref), tap4 (fb) ─► PFD ─► up, dn ─► charge pump ─► vctrl (Cloop) ─► replica bias ─► vbn, vbp
                                              replica servo and vbuf follower ─► monitor mux
 tap0..tap3 ─► output buffers ─► out0, out90, out180, out270 (10 fF each)
 outputs ─► duty detector ─► monitor mux ─► clocked comparator ─► comp_q
 outputs ─► phase samplers ─► s0, s90, s180, s270
```

## Results

Figures come from the CI run of `make test` on a clean clone (`signoff run`, every bench at
every corner it is judged at), on schematics with estimated wire loads. No figure here is from the
model or an extracted layout.

| Row | Specification's limit | tt | ss | ff |
|---|---|---|---|---|
| range_low, fmin (GHz) | at most 3.2 | 1.86 | 1.25 | 2.78 |
| range_high, fmax (GHz) | at least 5.0 | 9.08 | 6.72 | 12.17 |
| band_overlap (%) | at least 10 | 80.4 | 72.9 | 87.6 |
| range_low_wire2, fmin at doubled wires (GHz) | at most 3.2 | 1.85 | 1.24 | 2.76 |
| range_high_wire2, fmax at doubled wires (GHz) | at least 5.0 | 8.35 | 6.14 | 11.32 |
| band_overlap_wire2 (%) | at least 10 | 82.7 | 76.8 | 88.5 |
| lock_typical, locked | 1 at tt | 1 |  |  |
| lock, locked | 1 at every corner | 1 | 1 | 1 |
| static_phase_error (ps) | at most 3 | 0.54 | 2.11 | 1.87 |
| ripple_jitter, noiseless run (ps pk-pk) | at most 1 | 0.15 | 0.82 | 0.25 |
| power at 4 GHz (mW) | at most 6 at tt | 0.80 |  |  |
| static_phase_budget, stretch (ps) | at most 0.6 | 0.54 | 2.11 | 1.87 |
| pfd_reset_pulse, stretch (ps) | under 20 at ss |  | 18.5 |  |
| pump_mismatch_budget, stretch (%) | at most 1 | 0.14 | 2.64 | 0.17 |
| vbuf_tracking_budget, stretch (mV) | at most 10 | 0.73 | 1.82 | 1.55 |

The rows not in this table are not built yet and stand in signoff/pending with their reasons:
quadrature spacing, duty after calibration, random jitter, loop bandwidth, lock time, the model's
agreement with the loop, and the logic's bench, reset test and flow. The same list holds the
project's own open items, such as the pump's mismatch at ss and the duty adjust's corner sweeps.

The power row is the core's supply alone. The logic's share comes with its flow, so the goal on
total power is still pending. The ripple jitter at ss has little margin (0.82 of 1 ps).

The loop bench also prints what it measured on the way to lock, in the same CI run:

| Corner | dtrim | band | vctrl at lock (V) | Kdl (ps/V) | Icp (uA) | C at vctrl (pF) | gain a cycle | tau (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 91 | 4 | 0.359 | 515 | 14.8 | 0.260 | 0.029 | 8.5 |
| ss | 73 | 2 | 0.395 | 362 | 14.4 | 0.311 | 0.017 | 14.9 |
| ff | 101 | 7 | 0.301 | 603 | 10.5 | 0.210 | 0.030 | 8.3 |

By the first-order estimate g/(2 pi T) these gains put the loop bandwidth near 19, 11 and 19 MHz at
tt, ss and ff. That is a hand estimate from the bench's figures, not the model's bandwidth rows.

The loop run starts at 4 GHz from preset codes with D at 0.9 T. The bench first trims out0 to 50%
duty at band 0 from two duty-adjust codes, standing in for the logic's pre-trim, then searches the
band and tunes the line open loop to find the lock vctrl, the start vctrl and Kdl. The pump current
comes from a DC run of pump and bias, and the capacitance at vctrl (the loop capacitor with every
gate and junction on the node) from a small-signal run of the same. The run lasts ln(φ0/0.1 ps)·τ with τ = T·C/(Icp·Kdl), then
holds 100 reference cycles, over which the lock figures are taken. The deck holds 449 transistors
with the bench's two kit buffers.

![Line tuning](doc/tuning.png)

![Lock transient](doc/lock.png)

The plots are drawn by doc/plots.py from the same CI run.

The loop was first closed at tt with simple stand-ins for the duty adjust, duty detector and monitor
mux (two inverters, an RC and two resistors) while those blocks were designed, and each was then
replaced by its design. No stand-in is left in the tree.

## Commands

The main job runs the closed loop at 4 GHz on the typical corner and prints its lock figures:

```
make loop
```

The tests are the unit tests of the measurement code and `signoff run` on every configuration in
signoff/:

```
make test
```

`make sim BENCH=range CORNER=ss` runs one bench at one corner, and `make plots` redraws the plots
in doc/ from the last range and loop runs. `make blocks CORNER=tt` runs the benches of the
comparator, phase sampler, divider and duty adjust (benches/blocks.toml). CI leaves them out, so
that its cores go to the loop runs.

The block benches were run once each at every corner with `make blocks` (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| duty adjust trim at code 0 and 255 against 128 (ps) | -47.6, +44.9 | -45.8, +41.5 | -51.5, +49.2 |
| duty adjust largest step (ps), monotonic over 256 codes | 0.38, yes | 0.36, yes | 0.41, yes |
| duty adjust rising-edge movement over codes (ps) | 0.55 | 1.12 | 0.22 |
| duty adjust power at 4 GHz (mW) | 0.07 | 0.06 | 0.10 |
| duty detector gain (mV per %) and time constant (ns) | 6.9, 1.27 | 6.4, 1.76 | 7.3, 0.90 |
| monitor mux worst level error (mV), comparator in reset | 4.2 | 3.4 | 2.1 |
| comparator offset sigma from device area (mV) | 0.41 | 0.45 | 0.39 |
| comparator decision at 1 mV, common mode 0.5 to 0.95 VDD | all right | all right | all right |
| phase sampler setup and hold (ps) | -1.0, 10.3 | -0.7, 12.7 | -1.3, 8.8 |
| divider wrong cycles at 3.2 and 5.0 GHz | 0, 0 | 0, 0 | 0, 0 |

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`,
Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command that judges
the benches against the specification's limits. Only a last line of SIGNOFF PASS from `signoff`
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

.ci/run installs the system and Python packages, checks that ngspice and signoff are on the path
and calls `make test`. On this machine (8 cores) the whole CI run took 35 minutes (2084 s). The
loop bench took 24, 29 and 29 minutes at tt, ss and ff, run side by side with the other benches,
against its 45-minute allowance.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; gq_core is the transistor top level |
| benches/ | the command benches (loop, range, pfd and pump in CI; cells and dca by make blocks) |
| gelid_quad/ | deck pieces, the ngspice runner and the measurement code |
| tests/ | unit tests of the measurement code; tests/cases holds their inputs |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design review, design failures, plots and their generator |
