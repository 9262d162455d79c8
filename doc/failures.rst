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
