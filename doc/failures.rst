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

Delay line and phase detector
-----------------------------

- The pfd bench found no operating point at ff, with the enable flop's dynamic nodes floating.
  Fix: it starts from uic and leaves out the first cycles.
- The range deck found no operating point either. Fix: its supplies ramp from zero under uic, and
  the first edges are left out.
- The pump's n switch gates load dnb more than its p gates load upb at the start of a set, which
  moved the PFD's offset off centre. Fix: the dn set and assist devices are one fin wider than the
  up ones, which centres the offset at the three corners.
- The pfd bench loaded up, upb, dn and dnb with a copy of the pump's switch gates, and the range
  bench loaded each tap with a copy of the edge pulse's input inverter and cp_bias with a 2-fin
  diode where the pump has 8 fins. Copies drift from the blocks they stand for. Fix: the pfd bench
  drives the charge pump itself and the range bench the edge pulse converter itself, and the diode
  matches the pump's.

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
- The loop bench took the loop capacitance from the netlist's Cloop value rather than from a run,
  which leaves out the gates and junctions on vctrl. Fix: it is measured by a small-signal run of
  pump, bias and preset at the lock vctrl (260 fF at tt against the 250 fF capacitor).
- The pump and bias found no operating point at ff at scattered points of the window (band 7 at
  0.301 V in one CI run), and the loop bench failed there. Changing one solver option only moved the
  failures (4 of 156 points with noopiter, 2 with gmin=1e-15). Fix: the DC runs try four option sets
  in turn and fail only if all of them do. None failed in 600 runs over every band and the window at
  each corner.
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

Duty adjust, detector and monitor mux
-------------------------------------

- A switched-capacitor trim with 0.15 fF of wire on each plate made the step from code 127 to 128
  about ten times the others. Fix: the trim capacitors are pmos gates, which have no plate net.
- pmos trim capacitors with drain and source joined and the body at vdd left the operating point
  singular. Fix: the body goes to the bit, and the bench starts from uic as the others do.
- The trim ramp was not emptied between cycles, which squeezed the high codes together. Fix: the
  ramp is reset from the input's rise plus about 20 ps by a 24-fin nmos.
- Once the ramp reset early, the output rose on the reset rather than on the set signal, by about
  3 ps depending on the code. Fix: a set/reset latch holds the output, so the rising edge comes from
  the set signal alone.
- A set gate built as NAND(in, delayed in) needed the rise delay to be shorter than the input's high
  time, which fails at 5 GHz with a 40% input. Fix: a resistor ramp whose window runs past the
  input's fall.
- Gate leakage of a long-gate pmos on the 20 kOhm node held it at 0.09 V at tt and 0.19 V at ss, so
  the rising edge never fired. Fix: that pmos is short (l=20n).
- At ss the rising edge moved by 1.7 ps after a late fall, from S0's input kick. Fix: wider output
  devices (20 fins), for 1.08 ps, still over the 1 ps aim and listed.
- Every transmission gate of the monitor mux had gate and source swapped, giving 349 mV of error.
  Fixed.
- The comparator clocked at 500 MHz kicks about 95 mV into dd_a through the mux. Not fixed: the
  block bench holds the comparator in reset and says so, and the case is on the pending list.
- The dca bench's monitor deck found no operating point at ff ("timestep too small" in a kit
  buffer). Fix: it starts from uic like the trim deck.

Loop bench
----------

- With the duty adjust at its mid code the line's output duty at tt was 55%, and the slow end of
  band 4 stretched it to 75% at tap4 and swallowed pulses below 0.28 V. At ss the line amplifies any
  duty error from stage to stage (62% at tap0 and 76% at tap1 at code 128, 41%, 33% and then 4% at
  code 32), until a tap stops. Fix: the loop bench first trims out0 to 50% at band 0 from two codes,
  standing in for the logic's pre-trim, and the band search takes a line that cannot pass the clock
  as too slow.
- Tuning runs at ff stopped with "timestep too small" in the kit buffer that drives ck_in. Fix: a
  maximum step of 1 ps (was 2 ps) and a 40 ps ramp on the bench buffers' supply.
