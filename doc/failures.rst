Design failures
===============

Each failure met while building gelid-quad, with its cause and its fix.

Simulation and measurement
--------------------------

- The kit buffer that drives ck_in gave NaN at the operating point. Cause: the extracted kit cell holds
  10 uOhm resistors, which keep the operating point from converging. Fix: the runner raises every
  resistor under 1 mOhm to 1 mOhm when it copies a kit cell into a run folder.
- Decks with ``run`` in a ``.control`` block were simulated twice in batch mode, doubling the CPU time.
  Fix: the runner ends such a block with ``quit``.
- A capacitor line with no value was dropped with only a warning and ngspice still exited 0. Fix: the
  runner fails on that warning.
- A ``param`` measure on an undefined name printed ``failed`` with no error line. Fix: the runner fails
  on any failed measure.
- A deck title holding the word "error" failed a good run. Fix: the title line is not scanned.
- A common delay near half a period made the ripple measurement jump by a whole period. Cause: each
  output was compared with a grid starting at time zero. Fix: the grid takes the mean phase of the
  four outputs, and an output more than T/8 from its place is an error.
- NaN or unsorted edge times passed silently through the edge-pairing functions. Fix: they are
  checked and raise.
- Resource lines of the ngspice log ("Stack = 0 bytes.") were read as measures. Fix: stricter parsing.

Charge pump and closed loop
---------------------------

- The first closed loop at tt passed through zero phase error and kept going: vctrl went on falling
  and the error reached +21 ps after 75 ns. Cause: the servo set the whole up current, and its
  8 pF compensation from the replica node to ground could not follow vctrl as it slewed in
  acquisition. In a pump run with vctrl ramped from 0.44 to 0.30 V in 40 ns the up current fell
  to 0.2 uA against 12.6 uA down, and stayed there. Fix: the up source mirrors the bias chain
  (five sixths of the sink) and the servo drives a trim device beside it, and the compensation
  returns to vbuf, so the replica node follows vctrl. In the same ramp run the up current is within
  3% of the down current 35 ns after the ramp.
- Without the replica node's RC the servo oscillated, with the replica node swinging 0.58 V pk-pk at
  0.2 VDD (pump bench step run). Fix: the RC stays, returned to vbuf as above.
- The whole core finds no operating point, and from uic the servo's compensation charged from zero
  for tens of nanoseconds while the loop ran. Fix: the pump and bias nodes start from a DC run of the
  pump and bias alone at the start vctrl.
- A 500 fF loop capacitor gave a gain of 0.015 a cycle (about 10 MHz) and a loop run twice as long as
  needed. Fix: 250 fF, for 0.029 a cycle and about 19 MHz at tt and 4 GHz.
- Line tuning at 0.2 VDD in band 4 found no edge on tap4: the slowest point of a band swallows a
  4 GHz clock. Fix: the loop bench leaves out tuning points where the line does not pass the clock,
  as long as the others bracket one period.

Comparator, sampler and divider
-------------------------------

- The comparator's offset sigma was 1.0 mV against 0.5 mV. Cause: small latch devices (160 units
  n, 32 units p) whose mismatch, divided by the pair's gain, matched the input pair's own. Fix:
  input pair of 4800 units, n latch of 640 units and long rvt p latch of 512 units, for 0.39 to
  0.45 mV over the corners.
- A decision ramp with 0.1 mV steps read the p latch's sensitivity as 0.2 when it was nearer 0.05.
  Fix: sensitivities are read from the latch's differential voltage while it is still linear.
- The sampler check counted a kit buffer's settling edge near time zero as a clock edge. Fix: clock
  edges before the first planned one are skipped.
