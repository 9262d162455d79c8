Loop over the range
===================

The closed loop is run at the two ends of the input range, 3.2 and 5.0 GHz, at every corner, by
``make loop-range``. Each run is the loop bench of CI at another frequency: it characterises the
blocks at the corner, starts the transistor deck at D = 0.9 T in the band that the model's
sequence locks in, holds 100 reference cycles with the comparator clocked and the monitor mux
stepping, and then steps the period by 1% for four time constants. The bench refuses a run that
would need more than 120 ns, the limit that kept the loop bench within CI's time on that commit.
The bench no longer refuses a long run.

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

Run on the re-spaced bands
--------------------------

``make loop-range`` was run again on commit afb35d8 (the re-spaced bands, the 360 fF loop
capacitor and the acquisition window), at nice 19 beside a whole CI run on the same 8 cores, so
that it took cores only while CI left them idle. It gave no figure.

- tt at 3.2 and 5.0 GHz, ss at 3.2 GHz and ff at 3.2 and 5.0 GHz hit the bench's 70-minute
  time-out. tt at 3.2 GHz and ss at 3.2 GHz had started their transistor decks, which ask for
  154.9 ns and 213.3 ns of simulated time. The others were still in their characterisation.
- ss at 5.0 GHz stopped in its characterisation, at the duty adjust: no output edge came within
  160 ps of the reference edge. The duty adjust is characterised at 4 GHz in every CI bench, so
  this is the first run of it at ss and 5 GHz. Whether the block or the measurement's window is
  at fault has not been traced.

These runs stay open in signoff/pending. The duty adjust's missing edge at ss and 5.0 GHz was
traced later to the block (Design failures, Loop bench), and the loop bench now records such an
end code instead of stopping; the pair has not been run again since.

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
