Loop over the range
===================

The closed loop is run at the two ends of the input range, 3.2 and 5.0 GHz, at every corner, by
``make loop-range``. Each run is the loop bench of CI at another frequency: it characterises the
blocks at the corner, starts the transistor deck at D = 0.9 T in the band that the model's
sequence locks in, holds 100 reference cycles with the comparator clocked and the monitor mux
stepping, and then steps the period by 1% for four time constants. The deck runs as long as the
loop needs.

The figures below are schematic figures with estimated wire loads. The ss pair ran on commit
2a6e607 (``make loop-range RANGE_CORNERS=ss``) and the tt and ff pairs on commit 7a4434e
(``make loop-range RANGE_CORNERS=tt,ff``), whose circuits and loop bench are those of 2a6e607. The
two commands overlapped on the 8 cores, and the quadrature bench at tt ran beside them for part
of the time. The loop at 4 GHz is in the README. These runs used the band bank before band1's
capacitor went from 1.55 to 1.29 units; with the present bank tt locks 5.0 GHz in band 2, not
band 1, and ss locks 3.2 GHz lower in band 2, and neither pair was run again.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Outcome
     - Static phase error, signed (ps; limit 3)
     - Ripple jitter (ps pk-pk; limit 1)
     - Step error (%; limit 20)
     - Power (mW)
     - CPU seconds
   * - tt, 3.2 GHz
     - locked in band 5 at 0.353 V, 148.3 ns simulated
     - -0.096
     - 0.247
     - 9.7
     - 1.33
     - 2301
   * - tt, 5.0 GHz
     - locked in band 2 at 0.383 V, 103.3 ns simulated
     - -0.329
     - 0.113
     - 7.7
     - 1.64
     - 1875
   * - ss, 3.2 GHz
     - locked in band 2 at 0.352 V, 203.3 ns simulated
     - -0.081
     - 0.116
     - 4.2
     - 1.01
     - 2725
   * - ss, 5.0 GHz
     - locked in band 0 at 0.333 V, 185.9 ns simulated
     - -0.120
     - 0.137
     - 2.3
     - 1.19
     - 2530
   * - ff, 3.2 GHz
     - locked in band 7 at 0.268 V, 123.3 ns simulated
     - +0.134
     - 0.140
     - 8.0
     - 1.69
     - 2408
   * - ff, 5.0 GHz
     - locked in band 5 at 0.350 V, 70.2 ns simulated
     - -0.079
     - 0.059
     - 10.0
     - 2.24
     - 4056

Every run locked, with its two half-holds within 0.04 ps of each other, and every loop row is
met at both ends of the range at every corner. The largest static error, -0.33 ps at tt and
5.0 GHz, stays inside the 0.6 ps budget.

Notes
-----

- At tt and 5.0 GHz the loop bench's sequence locks band 2 at 0.383 V, 2 mV under the top of the
  acquisition window (0.385 V), while the model bench's sweep puts the lock of its own band 2
  curve just above that edge and moves on to band 1, at 0.264 V. The two curves come from
  different runs and vctrl points, so at this edge the band can go either way. Both bands lock.
- At 5.0 GHz at every corner the duty adjust gives no falling edge at code 255 with a 50% input,
  and the loop bench records it (dca_codes_without_edge = 1). The model then refuses that code,
  which no lock used.
- At ss the loop's gain a cycle is 0.021 at 3.2 GHz and 0.014 at 5.0 GHz, so these runs need the
  most simulated time, 186 to 203 ns, and 2530 to 2725 CPU seconds each.

Earlier runs
------------

On commit 0af01e8, before the bands were re-spaced and when the bench still refused runs over
120 ns, ``make loop-range`` locked tt at 5.0 GHz (-0.298 ps) and ff at 3.2 and 5.0 GHz (+0.152
and -0.291 ps), and did not simulate tt at 3.2 GHz or either ss run. The first loop had settled
at +5.9 ps with locked = 0 at ff and 3.2 GHz. On commit afb35d8 (the re-spaced bands and the
360 fF loop capacitor) the command gave no figure. Five runs hit the bench's 70-minute time-out
at nice 19 beside a whole CI run, and ss at 5.0 GHz stopped at the duty adjust's missing edge at
code 255, which the loop bench now records instead (Design failures, Loop bench).

Starts from D = 0.85 T and 1.15 T
---------------------------------

The PFD's first comparison must pair the nearest edges whether the line starts fast or slow
(R2 of the design review). The loop bench takes the start as a share of the period
(``make loop AT=start_fraction=1.15``), and was run at 4 GHz from D = 0.85 T and 1.15 T on
commit 7a71793 (schematic, with estimated wire loads), each by its own ``signoff sim`` run, with
other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Corner, start
     - Outcome
     - Static phase error, signed (ps; limit 3)
     - Ripple jitter (ps pk-pk; limit 1)
     - Step error (%; limit 20)
     - CPU seconds
   * - tt, 0.85 T
     - locked in band 3, 94.1 ns simulated
     - -0.056
     - 0.163
     - 3.1
     - 1634
   * - tt, 1.15 T
     - locked in band 3, 90.4 ns simulated
     - -0.048
     - 0.168
     - 3.2
     - 1569
   * - ss, 0.85 T
     - locked in band 1, 168.4 ns simulated
     - -0.005
     - 0.157
     - 4.5
     - 2147
   * - ss, 1.15 T
     - locked in band 1, 146.1 ns simulated
     - +0.014
     - 0.115
     - 2.3
     - 1901

The loop locked from both starts at tt and at ss, with the same band and codes as from 0.9 T. ff
was not run from these starts.
