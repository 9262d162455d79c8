Crossings
=========

The specification's ranges allow the device corner, supply, temperature and passives to cross in
ways that the three CI corners do not cover. We run the crossings below outside CI, each once, by
``signoff sim signoff/gelid_quad.toml BENCH --corner CORNER --at NAME=VALUE``, which keeps every
other value of the corner.

- Slow devices at -40 °C (``--corner ss --at temp=-40``), with 0.665 V and the passives 20% high
  as at ss.
- Fast devices at 0.665 V and 125 °C (``--corner ff --at vdd=0.665 --at temp=125``), passives 20%
  low as at ff.
- Slow devices with the passives 20% low (``--corner ss --at cap_scale=0.8 --at res_scale=0.8``),
  at 0.665 V and 125 °C as at ss.
- Fast devices with the passives 20% high (``--corner ff --at cap_scale=1.2 --at res_scale=1.2``),
  at 0.735 V and -40 °C as at ff.

The model bench runs at each crossing, since the loop gain is the figure that moves most with
them. It characterises every block at the crossing, the comparator's centre search and its 30
mismatch seeds included, and runs the model's sequence and loop over the range. ``make
crossings`` runs the line, range, pfd and pump benches at each crossing (Block benches, below).

Model bench
-----------

Figures from the model, with parameters from schematic block runs (estimated wire loads) of the
same run, on commit c9f70db for the first two crossings and on commit 7a71793 for the passives
crossings. The two commits hold the same circuits and the same model bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bandwidth at 3.2, 4.0 and 5.0 GHz (MHz; 10 to 40)
     - Sweep, lowest and highest (MHz; 10 to 40)
     - Random jitter (ps rms; at most 2.5)
     - Lock time (ns; at most 2000)
     - CPU seconds
   * - ss, -40 °C
     - 20.8, 18.1, 23.3
     - 17.6, 24.4
     - 0.158
     - 1557.5
     - 3217
   * - ff, 0.665 V, 125 °C
     - 17.2, 22.8, 31.8
     - 16.4, 31.8
     - 0.161
     - 1617.5
     - 1722
   * - ss, passives 20% low
     - stopped in the characterisation
     -
     -
     -
     - 269
   * - ff, passives 20% high
     - stopped in the characterisation
     -
     -
     -
     - 2755

Every row of the model bench is met at the temperature and supply crossings. Both passives
crossings stopped before the model ran, so they give no figure.

- Slow devices with the passives 20% low stopped in the line's characterisation at band 7's
  highest vctrl point at 5.0 GHz, where D read 426.1 and 314.6 ps on successive edges. D is
  near 2 T there, a band that the search does not visit at 5.0 GHz at ss, but the bench needs
  every band at every frequency, and the cause has not been traced.
- Fast devices with the passives 20% high stopped at the duty adjust at 4 GHz, where code 192 gave
  no output edge within 0.8 T of the input's fall. The ramp is charged through an ideal resistor
  (Rramp, 3.4 kOhm times res_scale), 20% larger here, and at ss and 5.0 GHz the ramp of codes 240 and 255 was found to peak under the
  detector's threshold (Design failures, Loop bench). Code 192 is one that the pre-trim can try,
  so at this crossing a pre-trim could stop the output clock. This is a block failure and needs
  the duty adjust's ramp to reach its threshold at every code with the resistors 20% high.

At ss and -40 °C the comparator's slowest
decision beyond 1 mV of balance came 700 ps after its clock edge, against ck_div's high phase of
800 ps at 5.0 GHz, and its offset over 30 seeds had a sigma of 0.97 mV (worst 1.96 mV). With the
lvt input pair of the earlier comparator the centre search at this crossing saw its decision flip
twice and the bench stopped (model bench on commit afb35d8), and the slvt pair mended that (Design
failures, Comparator, sampler and divider). The 100 ps left at this crossing is the
comparator's narrowest timing margin.

At ff, 0.665 V and 125 °C the loop capacitor of 340 fF gives 17.2 to 31.8 MHz. On commit afb35d8,
with 360 fF, the same crossing gave 16.2, 21.5 and 30.0 MHz, and before the band-weighted pump
8.1 MHz at 4 GHz.

Block benches
-------------

The line, range, pfd and pump benches ran once at each crossing on commit 6ca04f4, whose
circuits are those of the CI run of commit 2a6e607, by the four ``signoff sim`` commands of
``make crossings``, all four at once on 8 cores (schematic, with estimated wire loads). Three
pump benches did not finish within their 25-minute limit while 16 benches shared the cores, and
ran again alone afterwards. Figures in bold miss the specification's or the project's limit.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss, -40 °C
     - ff, 0.665 V, 125 °C
     - ss, passives 20% low
     - ff, passives 20% high
   * - range_low, fmin (GHz; at most 3.2)
     - 1.15
     - 2.16
     - 1.38
     - 2.22
   * - range_high, fmax (GHz; at least 5.0)
     - 6.27
     - 7.23
     - 5.20
     - 10.04
   * - band_overlap (%; at least 10)
     - 29.3
     - 44.1
     - 37.5
     - 39.4
   * - range_high_wire2, fmax at doubled wires (GHz; at least 5.0)
     - 5.51
     - 6.61
     - **4.65**
     - 9.10
   * - band_span (at most 2)
     - 1.905
     - 1.667
     - 1.682
     - 1.836
   * - line_walk (% a stage; at most 0.2)
     - stopped
     - **0.431**
     - **0.323**
     - **0.265**
   * - line_growth (at most 1.5), line_stopped (0), line_swing (%; at least 95)
     - stopped
     - 1.26, 0, 100
     - 1.20, 0, 100
     - 1.21, 0, 100
   * - pfd_reset_pulse (ps; at most 20), pfd_double_sets (0), pfd_up_held (1)
     - 8.2, 0, 1
     - 8.7, 0, 1
     - 11.3, 0, 1
     - 5.8, 0, 1
   * - PFD and pump offset with the real PFD (ps)
     - 0.35
     - 0.42
     - 1.15
     - -0.18
   * - pump_mismatch_budget, worst over bands and 0.2, 0.5, 0.8 VDD (%; at most 1)
     - 0.64
     - 0.62
     - 0.57
     - 0.94
   * - vbuf_tracking_budget (mV; at most 10), window_levels (% of VDD; at most 1)
     - 2.71, 0.27
     - 0.97, 0.14
     - 0.74, 0.11
     - 2.88, 0.23
   * - pulsed pump offset, worst over the window (ps; 0.6 aim)
     - 2.82
     - 0.39
     - 1.59
     - 1.71

- At ss and -40 °C the line bench stopped: in one of its window decks tap4 gave no falling edge
  after 3.42 ns, so the line's rows give no figure there. The deck that stopped and its band and
  vctrl have not been traced. The range bench at the same crossing found every band and its
  widest span at 1.905, the closest to the limit of 2 at any corner or crossing.
- The line's walk misses at every crossing that gave a figure, and most at fast devices, 0.665 V
  and 125 °C (0.43% a stage). It stands in signoff/pending with the walk at the corners.
- Slow devices with the passives 20% low reach only 4.65 GHz at doubled wire loads, like ss
  itself (4.59 GHz), and stand in signoff/pending with range_high_wire2.
- With the passives 20% low at ss the PFD and pump offset with the real PFD grows to 1.15 ps,
  against 0.32 ps at ss, and at ss and -40 °C the pulsed pump offset at a window end reaches
  2.82 ps, against 1.77 ps at ss. Both add to the static phase error that the quadrature bench
  found already over its 0.6 ps share.
- Every pfd and pump row is met at every crossing.

