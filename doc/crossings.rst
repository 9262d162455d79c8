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

So far only the model bench has been run at the crossings, since the loop gain is the figure that
moves most with them. It characterises every block at the crossing, the comparator's centre
search and its 30 mismatch seeds included, and runs the model's sequence and loop over the
range. The other blocks' shortest benches (line, range, pfd, pump) have not been run at the
crossings.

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
