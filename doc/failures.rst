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
- Tests of picosecond figures passed with the wrong answer: pytest.approx with no tolerance takes an
  absolute tolerance of 1e-12 besides the relative one, so any value under a picosecond in seconds
  matched any other. Fix: the test configuration makes approx relative only when no tolerance is
  given, and figures in seconds are compared with a stated tolerance.
- CI of the second landing took 73 minutes on 8 cores with up to 20 ngspice processes at once, so
  the niced short benches took cores from the loop runs that set CI's length. Fix: every ngspice
  run holds one of as many machine-wide slots as there are cores, taken by flock on files under the
  system's temporary folder, and a waiting run stands aside while one of lower nice value waits.
- Nets joined in the core carried no wire load: tap0 to tap5, dca, up to dnb, vctrl, vbuf, the bias
  and monitor nets, and the core's own ports, as well as up_gate in the pump and the flop nets
  of the divider and sampler. Cause: each block loaded its own internal nets and some of its
  ports, so a net carried a load only when the block that drives it happened to hold one, and
  the core added none. Fix: every net carries 0.15 fF·wire_scale once, in the subcircuit where
  it is defined, and a block never loads its own ports. The core is the top level of the IP, so
  its ports are loaded there. A unit test reads spice/ and names each net that breaks either rule.
- The landing CI of commit 7bc550d was stopped at 120 minutes. The CI run of the same commit here
  had taken 7081 s, against 4826 s for the same decks in the run of commit 8984606, because the
  host ran every deck 1.4 to 1.6 times slower, and within this session one line deck took 31 to
  46 CPU seconds from one hour to the next. Cause: the model bench at ff ends with its two impulse
  decks, which ran about 20 minutes alone after the line curves, in the spec run and again under
  the circuit fault, and every line deck at ff ran three times, stalling at 2 and 1.25 ps (6 and
  4 CPU seconds) before it ran at 0.5 ps (31 s). Fix: each impulse deck runs as two parts side by
  side, each with half of the line nodes and its own reference copy, and a deck that has stalled
  twice at a step starts its later runs at the next one. Run together from the same state, the
  line impulse deck of the CI run of 7bc550d took 1370 CPU seconds and its two parts 807 and 860,
  so the parts cost 22% more and end in 63% of the time. The model bench at ff alone (signoff sim
  on commit 7c8bd36) took 1327 s of wall time and 5878 CPU seconds, 2535 of them in the 80 line
  decks. The CI run of commit 3a383ec then took 5116 s, its faults 1464 s against 2611 s in the
  run of 7bc550d, on a host whose loop bench at tt used 1663 CPU seconds against 2087 there.
- A loop bench run with three slots (GELID_QUAD_NGSPICE_SLOTS=3) and nice 0 held back model
  benches at nice 5 for most of twenty minutes while five of the eight slots stood free. Cause: a
  waiter stood aside for any waiter of lower nice value, even one that could only take slots
  that were all held. Fix: each waiter registers its count, and one of higher nice value leaves
  only the slots below that count to it.

Delay line and phase detector
-----------------------------

- The first stage amplified duty error until a tap stopped (L1 of the design review). Two stages
  were compared on one short bench at ss with an ideal bias: a single starved inverter with a
  restoring inverter walked +0.55% a stage in band 2 and took a 51.3% tap0 to 80.4% at tap4 in
  band 7, while two starved inverters of opposite sense, each restored to full swing, walked
  -0.12% a stage with no growth, and +0.01 to +0.03% once the two halves' input edges were
  matched. The pair was chosen because a rising input falls one half on an n device and raises
  the other on a p device, so the n and p errors cancel in the duty. The pseudo-differential
  stage with weak cross-coupling was not simulated.
- The first line stage walked -0.34% in duty at ss with 40 fF on vbn and vbp. Cause: each starving
  device that switches kicks the shared bias lines, and the ripple moves the edges of stages in
  mid-ramp by different amounts at each position. Fix so far: 200 fF on each line, for -0.14% in
  steady state and 0.243% worst in the line bench, still over 0.2%. The larger decoupling lowers
  vbn's pole to 336 MHz at ss and 0.5 VDD, so a stronger replica diode is the next step.
- Some range and line decks stopped with "timestep too small" at the kit buffer's input, and at ff
  every estimate deck did during power-up. 1 Ohm straps on the buffer did not help. Fix: such a
  deck runs once more with chgtol=1e-16, at about twice the time.
- The range bench failed with "D moved" at tt. Cause: the bias with its larger decoupling needs
  about 2 ns of running clock to settle. Fix: D is the mean of 4 edges after 2 ns of clock, and
  the run fails if the two halves differ by more than 0.1%.
- The range bench's "out of interval" error came from an aborted transient that the edge counts
  hid. Fix: edges are read from the waveforms and paired stage by stage, and a clocked run fails
  unless every tap passes exactly one rise for each clock edge.
- Duty steps of two cycles overstated the line's walk (0.52% against 0.19% in steady state at tt),
  because the next step's pulse shared the line with the judged one. Fix: steps of three cycles,
  the middle one judged.
- The range bench stopped at ss in CI on repeated time points in one clocked deck's waveform file
  (11 rows at 9.238 ns), which the waveform check refuses as time that does not increase. Fix:
  the reader keeps the last of rows that share a time, the solution the simulator went on
  from, and still refuses time that runs backwards.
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
- The binary band bank (1.7 fF units at 4/2/1) gave equal capacitance steps, so adjacent bands
  differed in delay by 1.33 at the fast end and 1.08 at the slow end, while one band spans only
  about 1.33 inside the acquisition window at ss. Bands 0 and 1 barely touched at ss, and 4.0 GHz
  at ss locked at the bottom of band 0, where Kdl keeps about 35% of its peak (4.8 MHz, model
  bench at ss on commit e2ea810). Fix: four capacitors, one of them switched by band2 and band1 in series, whose codes
  give 0 to 6.6 units with adjacent ratios of 1.08 to 1.25.
- A first re-spaced bank of five capacitors (a second series pair on band2 and band0, ratios
  1.15 to 1.22) slowed band 0 at ss and 0.55 VDD from 188.5 to 201.5 ps, under 5.0 GHz. Each
  plate's own wire load costs about 5 ps there; without the plate loads the same bank gave
  174 ps (scratch line decks of the model's characterisation at ss). Fix: four capacitors,
  194 ps.
- With the band edges taken at the acquisition window's ends, band 0 reaches 5.17 GHz at ss but
  4.59 GHz with every wire load doubled (range bench at ss, schematic), which misses
  range_high_wire2. The binary bank gave 5.19 GHz there at 0.8 VDD, and its band 0 sits about
  8% lower at 0.55 VDD than at 0.8 VDD, so it would miss as well. Doubling the wires adds
  24.5 ps to band 0's D, and the four plate loads, at about 5.4 ps each, are most of it. Fix:
  open. Band 0 needs about 9% more speed at ss with doubled wires, from less fixed capacitance
  on the starved nodes or more starving current.
- At slow devices and -40 °C the line bench stopped, because tap4 gave no falling edge after
  3.42 ns in one of its window decks (make crossings on commit 6ca04f4, schematic). The range
  bench at the same crossing found every band, with the widest span at 1.905 against 2, so the
  line passes the clock at the window's ends in the search runs. Which case stopped, and whether
  a stage stops or the window run's start is too short at this slowest crossing, was not traced
  there.
- With band1's capacitor at 1.29 units the search at ss and 3.2 GHz reaches band 4, and the line
  bench stopped at ss in the same way (CI run of commit f9dcaf7): in the window deck of band 4 at
  0.2 VDD tap4 rose at 3.45 ns, 0.85 ns after the lone pulse's launch, and its fall, a pulse
  width later, lay past the deck's end at 4.0 ns. The line did pass the clock; the tuning decks'
  tail of 1.4 ns was too short. Fix: the tail is 1.8 ns. The crossing's stop above has the same
  form and was not run again.

Charge pump and closed loop
---------------------------

- With the re-spaced bands and the binary pump weights, the model's sweep at ff put 4.7 to
  5.0 GHz in band 5 at about 41 MHz, over the specification's 40 MHz (the ff parameter set of
  commit e2ea810 with its band curves interpolated to the new bank's capacitance). A pump
  weight of 12 units in band 0, which the paired legs first gave, parted the up and down
  currents by 1.07% at ff and 0.8 VDD (pump bench at ff). Fix: bands 0 to 7 carry 11, 10, 9, 8,
  6, 5, 5 and 4 units, with one leg switched by band2 and band1 in series.
- With the four-capacitor bank the model's sweep at ss reaches 9.6 MHz at 3.3 GHz, under the
  project's 10 MHz (model bench at ss). Band 2 stops at 3.28 GHz at 0.55 VDD (range bench at
  ss), so 3.3 GHz goes to band 1 and locks at 0.33 VDD, where Kdl is 523 ps/V. Band 2 is
  slower than designed because the band2-band1 capacitor hangs on its stack node in series
  while band1 alone is on, which puts a ratio of 1.31 between bands 1 and 2 at ss against
  1.25 designed. With the loop capacitor at 340 fF the 0.1 GHz sweep read 10.21 MHz at 3.3 GHz,
  and the dip moved between its points: band 2 leaves its window just above 3.21 GHz, and from
  there to 3.28 GHz band 1 holds the period at 0.31 VDD, at 8.8 to 10.0 MHz. The sweep, stepping
  0.1 GHz, never took those frequencies. Fix: the sweep steps 5 MHz and bisects to the first
  frequency past each band change (it then read 8.77 MHz at 3.2111 GHz at ss, signoff sim of the
  model bench on commit 073088c), and band1's capacitor is 2.2 fF (1.29 units) with the paired
  one 1.94 fF, so the step from band 1 to band 2 is 1.57 fF where it was 1.99 fF (ac runs of the
  bank at ss). Band 2 now carries ss up to 3.388 GHz, and band 1 takes the lock there at 0.36
  VDD with 11.3 MHz; the sweep's low point at ss is 10.76 MHz at 3.38 GHz, at the top of band
  2's window (model bench at ss on commit 95d1230).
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
- The pulsed pump gave an offset of 8.2 ps at ss and 0.2 VDD. Cause: at the low end of the window
  only the n steering switches conduct, and their channel charge reaches vctrl with the same sign
  from the up and the dn path (up alone delivered 34.3 ps worth of charge against dn's 26.0 for
  35 ps pulses). Fix: 2-fin n and 2x2-fin p switches, 10 fF on each switch source node and 100 fF
  on vbuf, for a worst of 1.5 ps in the pump bench and 0.15 to 0.36 ps with the real PFD.
- With the smaller switches the quarter-size replica mismatched by 3.0% at tt, 0.2 VDD and band 0,
  because it cannot copy a 2-fin switch's drop with whole fins. Fix: a half-size replica (0.13%).
- vbuf settled in 191 ns at tt and 580 ns at ff at 0.8 VDD. Cause: the follower's rvt p input pair
  cuts off above about 0.75 VDD and the output creeps through the starved drive node. Fix: an lvt
  p pair, for 24 ns at tt and 114 ns at ff.
- The pfd bench missed its first ref edges at ss, because the stages on the replica bias pass no
  edge for about 0.9 ns after start-up. Fix: the clocks start at 1 ns.
- The model's bandwidth runs from 10.1 MHz (ss, 3.2 GHz) to 31.8 MHz (ff, 4 GHz), 13.8 MHz at
  ss and 4 GHz, and the loop run at ss needs 155 ns against its 120 ns (CI run of commit
  b7b1cbe). Cause: at 4 GHz Icp Kdl at ss is 0.58 of tt's and at ff 0.93 of it, while cap_scale
  makes the loop capacitor 1.2 times larger at ss and 0.8 at ff. Tried and withdrawn: the loop
  capacitor as eight 85-fin l=200n nmos_slvt gates, whose capacitance follows the kit's gate
  oxide (eot 1.25 nm at ss, 0.75 nm at ff, so 23.3, 31.2 and 44.4 fF a device at 0.37 V at ss,
  tt and ff in scratch runs). With parameters from the loop bench's own characterisation
  (schematic) the model gave 14.0 to 32.8 MHz and 25.7 MHz at ss and 4 GHz, and the loop runs
  took 84, 100 and 112 ns at tt, ss and ff. The ss run tracked the model within 6.1% after the
  period step but was not locked by the bench's rule, its half-holds reading -0.310 and
  -0.167 ps while the error still fell toward -0.12 ps, because the transistors reached 0.5 ps
  about 10 ns after the model. A design review of the change then showed cases it made worse,
  because the gate capacitance rises with vctrl where Kdl falls: at ff between the rows'
  frequencies the sequence locks band 7 at 0.67 to 0.72 VDD, and the model gave 5.4 MHz at
  4.9 GHz against 10.0 MHz with the ideal capacitor, and fast devices at 125 C and 0.665 V with
  passives 20% low gave 5.0 MHz at 4 GHz against 8.1 MHz. The ideal capacitor stays. The model
  now takes the capacitance on vctrl as a table over the vctrl points, which a capacitor that
  varies with vctrl needs.

Comparator, sampler and divider
-------------------------------

- The comparator's offset sigma was 1.0 mV against 0.5 mV. Cause: small latch devices (160 units
  n, 32 units p) whose mismatch, divided by the pair's gain, matched the input pair's own. Fix:
  input pair of 4800 units, n latch of 640 units and long rvt p latch of 512 units, for 0.39 to
  0.45 mV over the corners.
- A decision ramp with 0.1 mV steps read the p latch's sensitivity as 0.2 when it was nearer 0.05.
  Fix: sensitivities are read from the latch's differential voltage while it is still linear.
- On the measured parameter sets the logic bench's locks at tt at 3.2 and 5.0 GHz each took a
  stuck retry (1557 ns at 3.2 GHz against about 1.23 us without one). Cause: the phase sampler's
  clock lags tap0 by about 10.7 ps, so s90 changes about 21 ps above T at 5 GHz, outside the
  plan's T ± 8%, and the search can start one band too slow. Fix: not built yet; the lock time
  still meets the specification's 2 us, and the skew stands in signoff/pending.
- The sampler check counted a kit buffer's settling edge near time zero as a clock edge. Fix: clock
  edges before the first planned one are skipped.
- At slow devices, 0.665 V and -40 C the model bench stopped in the comparator's centre search,
  which saw its decision flip twice over the first row of inputs. Cause: the lvt input pair sat
  below threshold at the mid-rail common mode, so the comparator took 1.1 to 1.4 ns after its
  clock edge to decide, and the deck stopped 0.52 ns after it. The search read the latch while
  the drains still coupled through the latch gates and moved the difference against the input.
  Fix: the pair is slvt, which decides within about 0.7 ns at 2 mV there, against ck_div's high
  phase of 0.8 ns at 5 GHz. The deck now runs to 1.35 ns, and a latch whose difference has not
  reached half of VDD by then raises instead of being read as a decision. On the lvt pair the
  search now stops there with "has not decided 1268 ps after its clock edge at input 0.001 mV".
  The cost is offset. Over the 30 seeds the sigma goes from 0.774 to 0.852 mV at tt and from
  1.315 to 1.445 mV at ss, with the balance at 0.011 and 0.013 mV at tt. A latch of slvt n
  devices as well decided in 0.65 ns but gave 0.931 mV at tt. These are scratch block runs of
  the model bench's comparator decks.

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
- The comparator clocked at 500 MHz kicks about 95 mV into dd_a through the mux, and the kick
  settled unequally on the two inputs (dd_a through 10 kOhm, 80 fF and two gates, dd_ref through
  20 kOhm, 50 fF and one), so the comparator read a balance of +45 to +80 mV (scratch runs at tt
  and ss, clocked at ck_div rate). Fix: dd_ref comes from a 20 kOhm / 20 kOhm divider with 80 fF,
  matching pair A, and passes a copy of the duty-select gates, for a balance within 0.25 mV of
  zero at tt, ss and ff. The comparator still carries about 1.4 mV of its last decision into the
  next, so decisions within 1 mV of the balance alternate. Isolating the kick is not built.
- The duty adjust is non-monotonic when its bits are driven from a kit cell, as the logic drives
  them: 127 to 128 drops 13 ps at tt and 21 ps at ss, and at ss 63 to 64 drops 4.1 ps, 191 to
  192 1.8 ps and 31 to 32 0.4 ps. Cause: each trim capacitor draws its channel charge through
  the driver's output resistance while the ramp runs, so it counts for only part of its weight.
  The block bench drove dtrim from ideal sources and did not see it. At 5 GHz and 40% input its
  largest code gave -4.9 ps at ss, because the bit lines did not recover between cycles. Fix:
  each bit has a driver of its own in the block, with a pull-up fin for each capacitor fin, and
  the block bench drives every bit through a kit buffer and steps through the carries. With cell
  drive the steps are 0.39 to 0.48 ps (at most 1.17 LSB) at tt, ss and ff (make blocks, scratch
  runs on this block).
- Local drivers with a pull-up fin for every two 80n capacitor fins made every carry monotonic
  but left code 0 at -30.4 ps at ss, short of the 60% case at 3.2 GHz. Cause: the overlap of
  the 255 off capacitor fins was most of the ramp's fixed load, and the kit's gate charge at ss
  is about 0.78 of tt's. Fix: 160n gates with half the fins (the charge of two 80n fins for the
  overlap of one), Rramp 3.4 kOhm and Rdelay 22 kOhm, for a falling-less-rising span of -42.3 to
  +48.7 ps at ss, -47.6 to +52.8 ps at tt and -53.0 to +57.5 ps at ff at 3.2 GHz, and +26.1 ps at
  ss with the largest code at 5 GHz and 40% input.
- Trim capacitors at l=320n with a quarter of the fins moved the code 0 crossing ahead of set_b's
  release at ss and ff, and the first steps fell to 0.08 ps at ss. With nqsmod=1 a 320n gate also
  lost 2.7% of its charge on an 80 ps ramp, against 0.6% at 160n. Kept at 160n.
- With Rdelay at 22 kOhm and a faster set_b release, the output sagged 65 mV at ss, 5 GHz and
  40% input once set_b rose, because out_b was still at half swing and the clear pair
  conducted. Fix: a 4-fin out_b pull-down pair, for a 29 mV sag.
- The dca bench's monitor deck found no operating point at ff ("timestep too small" in a kit
  buffer). Fix: it starts from uic like the trim deck.
- The stuck check had only the loss pair to read (vmid against 0.6 and 0.9 VDD), so a lock at
  0.717 VDD in band 1 at ss and 4.35 GHz, with about 5 MHz of bandwidth, passed it. Moving the
  two levels inward would have put a 3.3 GHz lock at ss 2.7 mV inside the loss edge. Fix: a third
  select bit and two more ladder taps at 0.625 and 0.775 VDD, the acquisition pair for vctrl at
  0.25 and 0.55 VDD. The edge is picked by a tree of two gates ahead of the input gate, and vmid
  passes a copy of the tree, so both inputs see three gates and the same junctions.
- With the comparator clocked at 625 MHz the window checks read far from their levels, with the
  old mux and the new one alike. At the 0.9 VDD edge the comparator still read high with vbuf
  60 mV below its level (scratch runs at tt, vbuf ramped through each level). Cause: vmid comes
  from a 100 kOhm source and the ladder taps from 18 to 48 kOhm, so the kickback settled
  unequally on the two inputs, which the DC levels and the dca bench (comparator held in reset)
  do not show. Fix: a series resistor from each tap brings every level's source to 100 kOhm. It
  carries no current, so the DC levels do not move.
- At fast devices with the passives 20% high (0.735 V, -40 C, res_scale and cap_scale 1.2) the
  duty adjust gave no output edge within 0.8 T of the input's fall at code 192 and 4 GHz, and the
  model bench stopped there (doc/crossings.rst, signoff sim on commit 7a71793). Code 192 is one
  that the pre-trim can try, so the output clock could stop during a pre-trim at this crossing.
  The ramp is charged through Rramp, 20% larger here. Not fixed. The ramp must reach the
  detector's threshold at every code over the resistors' spread.

Logic
-----

- Register writes made right after reset were lost in the logic bench, because the register
  block's reset is released through a synchroniser on reg_clk. Fix: the host waits two reg_clk
  cycles after reset, as the sequence note says, and the bench does the same.
- The model's copy of the sequence and the RTL drifted apart where the register domain sees
  locked, so lock times in the two disagreed. Fix: the model passes comp_q and the phase samples
  through two-flop synchronisers as the RTL does, and the logic bench runs the model beside the
  RTL in every case and compares them.
- On the measured parameter sets no short clock gap raised lol. Cause: after the gap the line
  passes no edges and the PFD holds up, so the pump brings vctrl back into the window within two
  or three cycles, before a window reading of 15 cycles can see it. Fix: s0 and s180 are watched
  in every cycle of step 7, and two cycles out of the lock pattern among the last three are a
  loss of lock, in the RTL and in the model's sequence.
- After a long clock gap at 3.2 GHz with a 25 MHz reg_clk, locked rose 2023 ns after the clock
  returned. Cause: the restart travelled in a status round, which waited about 90 ck_div cycles
  for the round the stop had left in flight, on top of a lock with one stuck retry (1.49 us) and
  the status handshake back. Fix: the sequencer restarts from the stopped flag synchronised to
  ck_div, two cycles after the clock returns, for 1783 ns.
- The RTL and the model's sequence ended the trim in lock 4 codes apart on the ss set at 5 GHz
  and 40% input. Cause: after a new dtrim or band the RTL discarded 8 comparator decisions, not
  the 9 of the sequence note, and at ss the comparator's inputs were still settling at the
  ninth, so one bit read differently. Fix: the RTL votes over the same cycles as the model after
  a code change, in the trims, the duty B reading and the band search.
- The stuck check passed any lock between 0.2 and 0.8 VDD, so a lock at 0.717 VDD in band 1 at ss
  and 4.35 GHz (Kdl 94 ps/V, about 5 MHz of bandwidth) was kept. Cause: the monitor mux offered
  only the two loss levels, and moving them would have put a 3.3 GHz lock at ss 2.7 mV inside
  the loss edge. Fix: two more ladder levels and a third select bit, mon_sel[2:0]. The stuck check
  reads the acquisition pair (0.25 and 0.55 VDD) and moves a lock above it to the faster band,
  and the checks in lock keep the loss pair. The logic bench's high lock case fails on the
  sequencer without it (locked in band 4 at 0.675 VDD on the synthetic curves at 4.65 GHz).
- With the acquisition window the logic bench fails 19 of its 35 cases on the model parameter sets
  stored from commit 51149f6 (lock at tt 3.2 and 5.0 GHz, ss 3.2 and 4.0 GHz, ff 5.0 GHz, the
  frequency jumps and the clock monitor cases, which run at tt at 3.2 and 5.0 GHz). Cause: those
  sets hold a band over the window only where it was the lock band, and every other band at the
  preset level alone, so the faster band that the stuck check moves to has no curve below 0.8 VDD
  (0.65 VDD at ff and 5 GHz), and the sequence ends in search_fail. At ss and 4 GHz band 1 locks
  at 0.542 VDD, under the top edge but above it once the worst comparator offset (3.5 mV, 7 mV of
  vctrl) is counted. Fix: the characterisation takes every band over the whole window.
- Forced band and dtrim codes crossed from reg_clk to ck_div bit by bit, each bit on its own
  two-flop synchroniser, so a write of 128 after 127 landing in a ck_div setup window could put
  255 or 0 on the line for a cycle. A zero-delay simulation never shows it. Fix: the control
  registers cross as a held bus loaded on the synchronised request of the register round, and
  the logic bench's forced write sweep lets every synchroniser's first flop resolve at random near
  its clock edge. On the bit-by-bit crossing that case gave 13 cycles with a code other than the
  old or the new one in 48 writes, run on the RTL of commit 9e7c10a; on the held bus none.
- The locked and lol pins were copied from a status round, up to about 9 reg_clk cycles (360 ns at
  25 MHz) after the sequence's own flags, while the model's lock time stopped at the sequence.
  Fix: the status pins follow synchronised copies of the sequence's flags, two to three reg_clk
  edges behind, and the model's lock time is taken to the pin at a 25 MHz reg_clk with the reset
  synchroniser's two cycles counted.
- The duty tracker clamped at codes 0 and 255 with no flag, so an input duty drifting beyond the
  trim's reach left locked high with every duty under 48%. Fix: the tracker keeps to the trim's
  128 codes, and four readings in a row past either end raise cal_fail and leave lock, in the RTL
  and in the model's sequence.
- The model's copy of the sequence set the pre-trim code to mid code when the pre-trim was
  skipped, where the RTL keeps its old one, and it had no reset synchroniser and restarted at once
  on the clock's return, where the RTL takes two ck_div edges for each. Fix: the model follows
  the RTL in all three, and the logic bench compares lock cycles and codes with no tolerance.
- On the interim parameter sets of the whole-window characterisation no short clock gap raises
  lol, in the RTL or in the model's sequence, and the four short-gap cases of the logic bench
  fail (20 checks). Cause: the sets hold the line's delay down to 0.2 VDD only, and the model
  holds the lowest point's delay below it, so the line passes the clock at about 1.37 T after
  the gap instead of stopping, the phase samples stay in the lock pattern, and the loop is back
  at D = T within about 12 cycles, inside the blanking of the window reading then running. Not
  fixed. It needs the line's behaviour below 0.2 VDD on transistors, and, if the line does pass
  the clock there, a check in lock that sees a transient of that length. On the parameter sets
  of the re-spaced bands (commit 8ae8f24) every short-gap case passes, and so it does on those of
  commit 04c2ee8 in the logic bench's CI runs, but whether the transistor line stops below
  0.2 VDD is still not simulated, so these cases rest on the model's hold of the lowest point and
  the entry stays open.

- With band1's capacitor at 1.29 units the logic bench, run on the parameter sets of that bank
  (make model-params on commit 95d1230), failed gap_short at 5.0 GHz at both host clocks, 10
  checks: no loss of lock after a gap too short for the clock monitor. tt now locks 5.0 GHz in
  band 2 at 0.51 VDD, not band 1, and after the gap the pump brings vctrl from ground back into
  the window in 6 ck_div cycles, where band 1 took 17, so no window reading ends while vctrl is
  out. The model holds the line's delay at its 0.2 VDD value below the window, so the line keeps
  passing edges and the phase watch sees nothing. A scratch plant whose line passes no edges below
  0.2 VDD caught the gap (a phase loss 4 cycles after it) but failed both frequency jump cases,
  whose vctrl dips under 0.2 VDD while the line still runs. Fix: open. The line's curves need
  points below the window; the logic bench stays on the sets of commit 7a71793 meanwhile.

Phase-domain model and characterisation
---------------------------------------

- The model's loop gain was about two thirds of the transistors'. In the CI run of commit
  978e693 the phase error after the 1% period step decayed at 0.048 to 0.065 a cycle on
  transistors at tt and 0.033 in the model, and the model's rate at ff jumped from 0.033 to 0.060
  as vctrl crossed a curve point, which gave the 21.3% step error at ff. Cause: the band curves
  were straight between points 0.1 V apart, so Kdl at lock was the secant of one segment of a
  convex curve (331 ps/V at tt and 4 GHz). Fix: the curves are monotone cubics in 1/D through the
  measured points, in the model, the loop bench's start state and the characterisation's lock
  point. On the committed tt and ff parameter sets (model) Kdl becomes 427 and 473 ps/V, and
  against the step records of that run the step error falls to 8.0% at tt and 16.9% at ff. The
  bandwidth moves with it, to 10.8 to 14.0 MHz at ss and 24.9 to 33.2 MHz at ff.
  What remains was read from the per-cycle phase error and vctrl of the same run, over the
  cycles with errors of 0.2 to 8 ps before the step: the transistors give Kdl 469 ps/V at tt and
  622 ps/V at ff, and a vctrl change a cycle of 1.01e8 and 1.05e8 V per second of error, where
  the model has 427 ps/V and 0.93e8 V/s at tt. The transistor loop's gain near lock is therefore
  about 1.2 times the model's, and its bandwidth higher by as much. The curve points now lie
  0.075 VDD apart instead of 0.15 VDD, which adds six line runs at tt, and the model bench at tt
  (signoff sim on this grid, in the change that brought it) gives Kdl 458 ps/V at 4 GHz against
  the loop's 469 ps/V.
- With the gate loop capacitor above, the model's random jitter estimate doubled at tt (0.116 to
  0.211 ps at 4 GHz) in a scratch model bench, because the line's impulse sensitivities did.
  Cause: the impulse deck starts cold under uic with vctrl set by .ic, and with noopiter among
  its options ngspice dropped that level on a node that only device charge holds (0.37 V became
  3 mV, and D ran at 358 ps against 250). A capacitor element keeps the level. Fix: cold decks
  with .ic states run without noopiter (D within 6 ps of the period, shifts within 20% of the
  ideal-capacitor deck's at tt), and the impulse deck fails where its line runs more than 4% of
  the period away from it.
- At exactly 4 GHz the model blended the unused 3.2 GHz curve with a weight of zero, and a NaN
  point times zero is NaN, so the line read as stopped and the model ended in search_fail. Fix: a
  curve measured at the frequency itself is used alone.
- After a frequency jump from lock the model's pre-trim and search saw a stopped line in every band
  measured at the preset level alone, and the 60% jump case ended in search_fail. Cause: the vbp
  pole left the line's control a few ulp from the preset, and a point next to a NaN interpolates
  to NaN. Fix: the line's control is taken as settled within 1 nV of vctrl.
- The preset level sat 2 mV under the top point of the band curves, so the two delays were equal
  and the 4 GHz band looked non-monotonic. Fix: the top point lies 3% of VDD above the preset.
- The mux time-constant fit at ss failed with three decisions a selection ("readings do not
  settle"). Fix: five decisions a selection.
- Every 40% input case of the model ended in cal_fail at tt and ss. Cause: comparator kickback
  leaves a balance of about +52 mV between its inputs with dd_a and dd_ref equal (dd_a comes
  through 10 kOhm, 80 fF and two pass gates, dd_ref through 20 kOhm, 50 fF and one), so the trim
  settles with the duties about 7.5% high. At ss, 3.2 GHz and 40% the duty adjust also falls
  0.7 ps short even with an ideal comparator, because its own fall-less-rise of -11.9 ps at code
  128 uses up range.
- The characterisation's line decks found no operating point at ff with the two-half stage and its
  snap devices, under every solver option set. Fix: after a failed operating point the decks that
  hold the line start from zero under uic with ramped supplies, and the first 2.5 ns are left out.
  At tt, band 3, the two starts agreed within 0.04 ps of D.
- The model bench stopped at tt after the mux change, because the readings after a return to
  duty A neither settled as a single pole nor were settled by the first decision: the comparator
  carries part of its last decision into the next, so settled readings alternate by about
  1.4 mV. Fix: the time constant comes from the first reading over the alternating floor, with
  the final level the mean of the last four readings.
- The range decks at ff stalled at power-up with a time step too small at the kit buffer that
  drives the line, with chgtol=1e-16, gear integration, rshunt or a separate ramped supply for the
  buffer alike. Fix: a stalled deck runs once more with a largest step of 0.5 ps.
- A CI run limited to four benches at a time queued the loop benches behind the six range runs and
  would have taken over two hours. Fix: CI runs every bench at once, with time-outs set for a
  fully loaded machine.
- Running every band over the whole vctrl window at 3.2, 4.0 and 5.0 GHz took the characterisation
  at tt from 791 to 1259 CPU seconds of ngspice (model bench, signoff sim at tt), 897 s of it in
  the 80 line decks. A deck costs about 0.5 s before its first time step against 11 s in all, so
  putting several points in one deck would save little, and the decks were shortened instead.
  What did not work: two cycles in place of three in the first segment moved D at 5 GHz by 1.7 ps
  (band 3, 0.5 VDD, tt), a largest step of 2.5 ps moved D by 0.4 ps, and a flat tail of 0.25 ns
  made slow points run twice (band 6 at 0.4 VDD took 28 s instead of 9 s). Fix: the clock's tail
  after the last segment is 0.25 ns unless the next faster point of the band asks for more, which
  gives 11% fewer steps and the same delays, and a point below one where no clock passes at any
  frequency is not run. The characterisation at tt then took 1094 CPU seconds.
- At ff the new line decks of band 0 stalled at power-up, with a time step too small at the kit
  buffer that drives ck_in, at 2 and 1.25 ps under every option set. Fix: a last try at 0.5 ps,
  which runs through.
- With the lock held inside the acquisition window, the model's sweep from 3.2 to 5.0 GHz spans
  9.5 MHz (ss, 4.1 GHz) to 50.5 MHz (ff, 4.7 GHz) with the 280 fF loop capacitor, a spread of 5.3
  against the 3.3 that a capacitor can centre (model benches at tt, ss and ff on the whole-window
  curves). At ss band 0 and band 1 overlap by 3.5% inside the window, so from 4.1 GHz band 1 would
  lock above 0.55 VDD and band 0 takes the lock at 0.29 VDD, where Kdl is 311 ps/V and Icp
  12.5 uA. At ff band 5 carries 4.7 to 5.0 GHz with its larger pump share (24 to 26 uA) and gives
  46 to 50 MHz. At 3.2, 4.0 and 5.0 GHz alone, ff at 5.0 GHz reads 45.9 MHz, over the
  specification's 40 MHz. Fix, in part: the loop capacitor is 360 fF, which puts those three
  frequencies at 11.0 to 35.5 MHz over the corners (the capacitance tables of the three
  parameter sets moved by the capacitor's change times cap_scale). The sweep still reaches
  7.4 MHz at ss between 4.1 and 4.3 GHz, which needs the bands re-spaced. With the bands
  re-spaced the capacitor was re-centred at 340 fF, and the sweep then runs from 10.21 MHz (ss,
  3.3 GHz) to 37.44 MHz (ff, 4.9 GHz) (model benches at tt, ss and ff on commit 7a71793).
- The random jitter estimate kept only the cycle average of each impulse sensitivity (S6 of the
  design review). The 20 kicks of a source sat in one cycle and were summed, so white noise folded
  down from the reference's harmonics was left out. Fix: a line or duty adjust node takes one kick a
  cycle, its phase rising by a twentieth of the period each cycle, so that every edge holds at most
  one kick's response and each phase is read on its own. The model folds the white floor of each
  density through the mean square of the sensitivity over the phases, and the flicker above it
  through the cycle average. The kicks into vbn, vbp and vctrl still share one cycle and count as
  flat. On the model bench (signoff sim, schematic) the estimate rose from 0.112 to 0.148 ps at tt
  and from 0.162 to 0.230 ps at ss. The rms over the phases is 2 to 2.5 times the mean for the
  starving devices and the duty adjust's slow path, and up to 6.7 times for the narrow switch nodes.
  Read on alternate phases alone, the tt rows give 0.136 and 0.159 ps against 0.148 ps, so a ten-
  phase grid, which would about halve the noise decks' cost, would miss by 8%, and the narrowest
  sensitivities, one phase wide, are only sampled even at twenty. vctrl's sensitivity had also read
  a third high (0.49 against 0.37 ps/uA at tap4), because its block followed vbp's in xkick_bias and
  started on the last 0.5 ps of vbp's return. vctrl now comes last in xkick, after line nodes alone.
  The noise decks grew from 268 to 987 run seconds at tt and from 163 to 656 at ss, and the bench's
  CPU seconds from 1751 to 2479 at tt and from 1036 to 1381 at ss, on a machine shared with other
  runs.
- The noise deck's line ran 4.6% faster than the period at tt with the loop capacitor fault
  (36 fF), and 2.9% faster at ff with the design's capacitor, so the bench stopped there or took
  sensitivities away from the lock point. Cause: a cold start ramps the supplies under uic, the
  gates on vctrl couple the ramp onto it, and the 1 H inductor that held vctrl returns it only
  over microseconds. Fix: a switch ties vctrl to the lock point through 100 ohm until 0.8 of the
  start delay, and then opens, before the first kick. A scratch run of the deck alone then gave D
  within 0.2% of the period at tt under the fault and within 0.5% at ff with the design's
  capacitor.

- A kick into vbn or vctrl right after a line block of the same copy moved that block's last
  edge at tap3 to tap5, because it changes every stage's current while that edge is still in the
  line, and the shift was read as the line node's. In a model bench run at ff with the impulse
  decks split and no gap (signoff sim, schematic), vbn's kicks moved psource2's last edge by
  0.29 ps at tap4 and 0.90 ps at tap5, as much as its 20 kicks together, and nswitchp2's
  sensitivity at tap4 read +0.25 ps/uA against -0.08 ps/uA before. Earlier runs carry the same
  error in nsource1 and restore2, the line blocks just ahead of vbn and vctrl. Fix: a quiet cycle
  lies between a line block and a bias or vctrl block. From the CI run of commit 7bc550d to that
  of commit 3a383ec the estimate stayed at 0.135 ps at tt, and moved from 0.243 to 0.252 ps at
  ss and from 0.162 to 0.158 ps at ff.
- Not mended: a line node's kicks also reach vbn and vbp through its own stage, so a block's
  first kicks move the cycle before it at tap4 and tap5, and that cycle is the block's reference,
  taken once for each of its 21 rows. At ff the mid2 block's first kicks moved that cycle by 7 and
  16 fs (signoff sim on commit 7c8bd36), about 0.04 ps/uA at tap4. A reference two cycles back,
  behind two quiet cycles, would cost about 16% more impulse runs. It stands in signoff/pending.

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
- The first loop's 0.82 ps of ripple jitter at ss was not a periodic source. That hold's two
  halves differed by 0.38 ps, so the loop was still settling, and the peak-to-peak figure carried
  the tail. A scratch run at ss with the clocked comparator and the stepping mux, started from a
  parameter set of an older line, ended its hold with halves 0.46 ps apart and its three largest
  spectral lines at 40, 80 and 120 MHz, the lowest bins of a 100-cycle hold, which is again a
  settling tail. The same bench at tt, settled (halves 0.02 ps apart), gave 0.11 ps with its
  largest line 0.019 ps near 500 MHz, the comparator's clock. Fix: lock needs the two halves
  within 0.1 ps, and the settling time comes from the model's own run from the start point
  rather than from one time constant at the lock point.
- The loop bench could not start at ss, because the lock band's fast end was slower than 0.9 T
  (226 ps at 4 GHz). Fix: such a band starts halfway between the lock point and its fast end.
- The characterisation at ff took over 45 minutes. Its bias deck alone ran 13 minutes, every
  vctrl point failing gmin and source stepping and falling back to a transient operating point,
  and each line deck first failed its operating point and then started cold. The preset's
  divider between its two off switches and the band plates are islands held only by
  femtoampere leakage at -40 C. Fix: the first solver option set carries the pump bench's
  10 Gohm shunt on every node (under 0.1 nA into any node), which finds the bias deck's points in
  22 s and a line deck's in one source-stepping pass. The bias deck also holds its line's band
  switches on, because the plates do not touch vbn or vbp.
- The loop bench at tt stopped after its whole transistor run, in the model's step response: after
  the 1% period step the model blended the band curves of 3.2 and 4.0 GHz, and the 3.2 GHz curve
  is measured only where the search reads it, so the blend was NaN at the lock point. Fix: the
  model keeps the start frequency's curves through the step, and a model error ends the bench
  with one line instead of a traceback.
- Every clocked range deck at ff stalled on its time step and ran again with the finer step,
  so each deck cost its stalled part on top of the rerun. Fix: once two decks of a bench have
  stalled, the later ones start with the finer step; the line bench does the same.
- The model bench at ff gave 40.7 MHz at 5 GHz (band 6, Icp 26 uA) against the 40 MHz limit,
  with 12.5 MHz at ss and 4 GHz at the other end. Fix: the loop capacitor goes from 250 to
  280 fF, which in the model on the same parameter sets puts the bandwidth at 11.2 MHz (ss) to
  36.3 MHz (ff), about 10% inside each limit. It lengthens the loop run at ss further.
- The loop bench at ff stalled at power-up (0.27 ns, at a kit buffer) with its 1.25 ps largest
  step, after its whole characterisation, in the CI run of commit 0f8bbdc. The same deck runs
  through power-up with 1 ps. Fix: a stalled loop run is run once more with 1 ps, and the range
  and line decks step down through 1 ps before 0.5 ps, which halves the cost of a stalled range
  deck at ff.
- CI took over 120 minutes. The range bench at ff ran every deck at the finer step, four lines of
  sixteen done after 47 minutes on a loaded machine, and the model bench ran three more times for
  the circuit fault. Fix: the finer steps above, the longest benches first, and the circuit fault
  kept out of CI.
- The closed-loop deck at ff stalled with its 1.25 ps largest step and was run again at 1 ps. Runs
  of the first 1 to 2 ns of the same deck at the stored ff parameter set (band 7, dtrim 116,
  start at 0.578 VDD) stalled at 0.66 ns at the input gate of the kit buffer that drives ck_in, at
  0.72 ns with the first clock edge moved to 150 ps, and at 0.93 ns with every supply and code
  ramped from zero over 100 ps, so power-up was not the cause. The clock source's current changed
  sign at every time step: the buffer's extracted input RC, tied to the ideal PWL source, rings
  under trap, and the core's kicks on ck_in reach it through the buffer. A damped trapezoidal rule
  (xmu 0.45 and 0.49) only moved the stall to 1.07 and 1.57 ns, while gear ran through. Fix: a
  second kit buffer drives ck_in's buffer, so the input tied to the source sees no kick. The same
  2 ns runs then ran through with trap at 1.25 ps at tt, ss and ff (two start points and two
  first edges at ff), and the loop deck runs once at every corner.
- The loop bench at ff stopped again in CI, this time in its characterisation: the pump deck of
  band 7 found no operating point at -40 C with any solver option. With every band leg off, each
  leg's source node hung between two off devices on femtoamperes of leakage. Fix: a one-fin
  device holds each off leg's source at vss, and the deck then settles with the plain options.
- With the pump mended the closed-loop deck at ff stalled at 1.34 ns at the input of the first
  bench buffer on ck_in, and with a 200 ohm source resistor it stalled at the same instant on the
  resistor's node, so the drive was not the cause. A damped trap (xmu 0.45) ran past that point,
  but had only moved the stall in earlier runs. Fix: the closed-loop deck uses gear, which damps
  the extracted buffer nets' stiff modes. Over 6 ns at ff it ran through at the same CPU cost a
  nanosecond as trap (12.4 against 12.0 s).
- The model's circuit fault, the loop capacitor entered as 36 fF, was not caught in the CI run of
  commit afb35d8. At tt and ff the model bench stopped in its noise deck, whose reference line
  ran 4.6% from the lock point once the loop node held so little charge, so bandwidth_high gave
  no value there, and a row that gives no value does not count as caught. Entered as 180 fF the
  fault gave 57.2 MHz at tt, but at ff the deck still ran 5.5% from the lock point. Fix: the
  noise deck ties vctrl to the lock point until just before its first kick (the entry on the noise
  deck's drifting lock point, under the model), and the fault is entered again against the 340 fF
  capacitor as 34 fF. In the CI run of commit 2a6e607 it was caught at every corner, with
  bandwidth_high at 315.6, 157.1 and 378.9 MHz at tt, ss and ff.
- The loop bench at ss and 5.0 GHz stopped in its characterisation at the duty adjust, with no
  falling edge within 0.8 T of the input's fall at code 255 (make loop-range on commit afb35d8).
  The cause lies in the block, not in the measurement's window. The trim ramp runs from the
  input's fall until early rises, about 30 ps after the input's next rise, and at ss with a 50%
  input at 5 GHz the ramp of the top codes peaks at 0.34 to 0.35 V, under the detector's
  threshold, so the output stays high from then on. Scratch runs of the same deck (band 0,
  vctrl 0.333 V) gave a fall delay of 100.9 ps at code 128 and 135.1 ps at code 224, and no edge
  at 240 or 255 once the code had been held a cycle. With a 45% or a 40% input every code passed,
  with 136.1 and 125.0 ps at code 255. The pre-trim tries a code above 192 only when code 192
  still leaves the output under 50%, which needs an input well under 50% (at 45% code 192
  already gives 57.4%), so the sequence does not meet these codes at a 50% input. Fix: the loop
  bench's characterisation records an end code without an edge as such, with NaN in the curve,
  a line in the log and dca_codes_without_edge among the bench's figures, and the model refuses a
  dtrim beyond the last code with an edge. A missing edge at the mid code or between codes with
  edges still stops the run, and so does any missing edge in the model bench's characterisation.

Quadrature bench
----------------

- In the first runs of the circuit without mismatch at tt the line's edges settled within 3 ns,
  but the pump's charge a cycle into the vctrl source was still moving by 0.3 to 1 aC a cycle at
  8 ns, a tail with a time constant near 1.7 ns from the pump's mirror nodes. Averaged from 3 ns
  it would have moved the zero-charge point by about 0.2 ps of phi. Fix: the charge is taken where
  the geometric tail of three block means ends, and a tail of more than 10 aC, or block means that
  do not close in, counts as a pump that has not settled.
- The first run of the bench (make quadrature CORNER=tt on commit d6493c5) stopped at seed 2,
  whose block means of the charge a cycle were -29.4, -12.1 and +5.8 aC. Cause: with that seed's
  mismatch the follower in gq_cp_amp holds its output pull-down gate (drive_n) at 69 mV, near
  off, so vbuf swings by about 20 mV with a period near 12.5 ns, and the pump's charge swings
  with it. A 60 ns run of the same deck showed the swing growing rather than dying away. Fix: the
  bench runs every seed, lists each seed whose pump does not settle with its block means and
  vbuf's movement, and then fails, so that no seed is left out of the figures unseen.
- The second run (make quadrature CORNER=tt on commit 30113ed) ran every seed and failed, with 16
  of the 30 seeds at 3.2 GHz and 2 of the 5 worst at 5.0 GHz listed as unsettled. The two at
  5.0 GHz were the bench's error: their block means moved by 0.05 to 0.25 aC (+70.06, +70.24 and
  +70.49 aC for seed 27), the scatter of the cycles' integrals, against a floor of 0.05 aC. Fix:
  the floor is 0.5 aC, about 0.03 ps of phi. The 16 at 3.2 GHz moved by 10 to 180 aC from block
  to block, with vbuf's cycle means spanning 4 to 56 mV. Cause: the circuit. Both amplifiers of
  gq_cp_amp, the follower and
  the servo, take the quiescent current of their output stage from the offset between their n and
  p input halves, and drive_n sits at 0.21 V without mismatch. At 3.2 GHz every seed with drive_n
  under 0.19 V in either amplifier at the operating point failed to settle, and every seed above
  it settled. In a 60 ns run of seed 5 the servo's drive_n fell to 5 mV and the replica node
  swung from 0.30 to 0.58 V, with vctrl at 0.35 V, in a relaxation cycle of about 30 ns. The
  amplifiers must hold their output stage's current whatever the offset between the halves. No
  circuit was changed.
- The third run (make quadrature CORNER=tt on commit 4bc8812) settled all
  five seeds at 5.0 GHz and failed on the same 16 seeds at 3.2 GHz, in 3136 s of CPU and 1164 s of
  wall time with six simulators. Over the 19 seed runs that settled, the worst spacing error is
  +2.276 ps (270 to 0, seed 26 at 5.0 GHz), of which phi (-2.878 ps) gives +2.159 ps. The PFD's
  own offset there is -1.011 ps, so most of phi comes from the pump (schematic).
- The quadrature deck still leaves out three loads that the core puts on its blocks: the duty
  detector and the phase sampler on out0 to out270, and the comparator, clocked as the logic
  clocks it in lock, behind the monitor mux. It also reads each seed's figures on the straight
  line between the two runs that bracket zero charge, which without mismatch lies 0.13 ps from
  a run at the midpoint at 3.2 GHz. Fix: open. The next run adds the three blocks with their
  seeds' copies and simulates each seed once more at its zero-charge point.

