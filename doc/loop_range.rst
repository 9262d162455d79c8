Loop over the range
===================

The closed loop is run at the two ends of the input range, 3.2 and 5.0 GHz, at every corner, by
``make loop-range``. Each run is the loop bench of CI at another frequency: it characterises the
blocks at the corner, starts the transistor deck at D = 0.9 T in the band that the model's
sequence locks in, holds 100 reference cycles with the comparator clocked and the monitor mux
stepping, and then steps the period by 1% for four time constants. The bench refuses a run that
would need more than 120 ns, the limit that keeps the loop bench within CI's time.

The figures below come from ``make loop-range`` on commit 0af01e8, in 61 minutes on 8 cores (schematic, with estimated wire
loads; the model's figures are from the model on the parameters of the same run). That commit
takes the band curves on points 0.15 VDD apart. The loop at 4 GHz is in the README.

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
   * - tt, 3.2 GHz
     - not simulated: the run would need 149 ns
     -
     -
     -
     -
   * - tt, 5.0 GHz
     - locked in band 2, 93.7 ns simulated
     - -0.298
     - 0.150
     - 13.2
     - 1.68
   * - ss, 3.2 GHz
     - not simulated: the run would need 192 ns
     -
     -
     -
     -
   * - ss, 5.0 GHz
     - not simulated: the run would need 145 ns
     -
     -
     -
     -
   * - ff, 3.2 GHz
     - locked in band 7, 86.9 ns simulated
     - +0.152
     - 0.286
     - 7.3
     - 1.72
   * - ff, 5.0 GHz
     - locked in band 6, 90.6 ns simulated
     - -0.291
     - 0.077
     - 13.3
     - 2.47

Notes
-----

- The first loop settled at +5.9 ps with locked = 0 at ff and 3.2 GHz, and could not be tuned at
  ss at either end. At ff and 3.2 GHz the loop now locks at +0.15 ps. Both ff runs stalled at power-up with
  the 1.25 ps step and ran through at 1 ps.
- At ss and at 3.2 GHz the loop's gain a cycle is lowest, so settling from 0.9 T and four time
  constants after the step take longer than the bench allows. These runs stop before they print
  their gain; the model of commit 0af01e8 on the committed ss parameter set (commit 87f329a)
  gives 0.020 at ss and 3.2 GHz. These runs stay open in signoff/pending, with the loop's bandwidth at ss.
- At tt and 5.0 GHz the largest tones of the edge deviations are 0.038 ps at 50 MHz and 0.025 ps
  at 100 MHz. The 100-cycle hold lasts 20 ns there, so these are the spectrum's first two bins,
  and the hold's residual settling lands in them.
