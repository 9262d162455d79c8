Control logic
=============

The control logic brings gelid-quad from reset to lock and keeps it there. It runs on ck_div, the
input clock divided by 8 (400 to 625 MHz), except for the register block and a clock monitor, which
run on the host's reg_clk. It sets the band and the duty trim, presets vctrl, enables the pump and
steers the monitor mux, and it reads the clocked comparator and the four phase samples. Every
timing below is a count of ck_div cycles, so the sequence is slowest at 3.2 GHz (2.5 ns a cycle).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - ck_div from the core's divider
   * - rst_n
     - in
     - asserted low asynchronously, released through a synchroniser in each clock domain
   * - comp_q
     - in
     - comparator decision, high when inp is above inn; two-flop synchroniser
   * - s0, s90, s180, s270
     - in
     - phase samples of out0 to out270 at the rising edge of the duty adjust output; two-flop
       synchronisers
   * - band[2:0]
     - out
     - band code, 0 the fastest
   * - dtrim[7:0]
     - out
     - duty trim, duty rises with the code, mid code 128 after reset
   * - cp_en
     - out
     - charge pump enable
   * - preset
     - out
     - holds vctrl at the fast end of the window (0.8 VDD) and the pump off
   * - comp_en
     - out
     - clock gate enable of the comparator (comp_clk is ck_div gated by comp_en)
   * - mon_sel[2:0]
     - out
     - monitor selection, see below
   * - locked, lol, cal_fail, search_fail
     - out
     - status, registered on reg_clk from synchronised copies of the sequence's flags (see
       Registers)
   * - reg_clk, reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - register port, written on the rising edge of reg_clk when reg_we is high; reg_clk runs at
       25 to 200 MHz
   * - reg_rdata[7:0]
     - out
     - register read data, registered on reg_clk

Monitor selections and decisions
--------------------------------

.. list-table::
   :header-rows: 1

   * - mon_sel
     - Comparator inputs
     - comp_q high means
   * - 000
     - duty A (out0 and out180 averaged) against VDD/2
     - duty A above 50%, so dtrim must fall
   * - 001
     - duty B (out90 and out270 averaged) against VDD/2
     - duty B above 50%
   * - 010
     - (vbuf + VDD)/2 against 0.6 VDD
     - vctrl above the loss window's low edge (0.2 VDD)
   * - 011
     - (vbuf + VDD)/2 against 0.9 VDD
     - vctrl above the loss window's high edge (0.8 VDD)
   * - 110
     - (vbuf + VDD)/2 against 0.625 VDD
     - vctrl above the acquisition window's low edge (0.25 VDD)
   * - 111
     - (vbuf + VDD)/2 against 0.775 VDD
     - vctrl above the acquisition window's high edge (0.55 VDD)

mon_sel[2] is ignored while mon_sel[1] is low, so 100 and 101 read the duties as 000 and 001 do,
and the logic never drives them. The stuck check reads the acquisition pair and the checks in lock
read the loss pair. Because the comparator sees (vbuf + VDD)/2, its offset moves each vctrl edge by
twice as much (7 mV for the worst ss seed of 3.5 mV).

Every reading is a majority of VOTES decisions taken after BLANK cycles. The blanking starts again
at every change of mon_sel, dtrim or band, and the decisions made during it are discarded, because
the detector and the mux need five detector time constants to settle (about 9 ns at ss).

Sequence
--------

The sequence runs from the release of reset, from a restart written by the host and from the
return of ck_div after it stopped.

1. Bias wait. The pump is off, vctrl is preset, band is 0 and dtrim is 128, for BIAS_WAIT cycles.
2. Pre-trim. With the loop open in band 0 and vctrl preset to the fast end of the window (D at most
   T there), an 8-bit successive approximation on duty A sets dtrim. Each bit tries the code with
   that bit set and keeps it if comp_q reads low. Open loop, out0 and out180 are D/2 apart rather
   than T/2, so the detector's ripple does not cancel and the comparator, clocked at exactly f/8,
   sees one ripple phase. Pre-trim therefore only has to bring the duty within 4% for the search.
3. Band search. With vctrl still preset, band steps from 0 upward. After SETTLE cycles in a band
   the samples are read as a majority of SAMPLES cycles. s90 is high when D exceeds T (within 8%
   for a duty of 50 ± 4%), so the first band with s90 high, k, is the first whose fast end is
   slower than one period. Its neighbour k − 1 then reaches T inside its window, and the lock
   starts there. k = 0 starts in band 0, and no band with s90 high starts in band 7. Because D
   grows by about 15% a band, the search meets D = T before any harmonic image (D near 2T).
   The band found this way holds T within about 15% of its fast end, so its lock point usually
   lies above the acquisition window, and the stuck check then moves the lock to a faster band.
4. Lock. preset falls and cp_en rises, and the loop settles for LOCK_WAIT cycles. The PFD starts
   at a falling edge of ref, and D starts near T, so only D = T can be reached.
5. Stuck check. The acquisition window is read with mon_sel 110 and, if vctrl is above its low
   edge, with 111. vctrl below 0.25 VDD moves to the band above (slower), vctrl above 0.55 VDD to
   the band below (faster), and the sequence returns to step 4 with vctrl preset for PRESET_WAIT
   cycles. A band outside 0 to 7, or one in which lock was already tried since the search began,
   ends in search_fail. The acquisition window is narrower than the loss window because the
   line's gain falls fast above 0.55 VDD (to about 40% of its peak by 0.65 VDD), which would take
   the loop bandwidth under its limit, while a lock inside it still leaves 8 to 18% of delay room
   to the loss window's edges.
6. Trim in lock. A 7-bit successive approximation on duty A over the 128 codes from
   base = min(max(pre-trim code - 64, 0), 128), so it is centred on the pre-trim code. In lock
   out0 and out180 are T/2 apart and the ripple cancels. A result at either end of the 128 codes
   (every decision alike) is cal_fail, and locked stays low. Duty B is then read once and kept in
   the status register, because duty A is blind to a duty walk along the line.
7. Locked. The logic repeats four checks: the loss window's low edge (mon_sel 010), its high edge
   (011), the phase samples (one majority over SAMPLES cycles of s0 low and s180 high; s90 and s270
   sit on edges in lock), and one duty A reading of 15 cycles that moves dtrim by one code. locked
   rises when the first window and phase checks have passed, so that a band held on a harmonic
   (possible only when the band is forced) never shows as locked. Besides the round, s0 and s180
   are watched in every cycle of step 7, and two cycles out of the lock pattern among the
   last three count as a failed phase check. A failed window or phase check raises lol, counts a
   loss of lock, clears locked and returns to step 2, because the duty correction depends on the
   period.

The duty tracker of step 7 keeps to the 128 codes of the trim in lock, base to base + 127, so the
line stays inside the duty cases that it was verified for. A reading that asks for a code beyond
either end leaves dtrim where it is, and RAIL_READINGS such readings in a row (about 200 cycles)
are a cal_fail: locked falls, lol stays as it was, and the sequence holds as after a failed trim.
An input duty that drifts beyond what the trim reaches therefore holds locked high at the rail
for RAIL_READINGS readings at most.

A search_fail waits RETRY_WAIT cycles and starts again at step 1, and stays high until locked
rises. A cal_fail, from the trim in lock or from the tracker, holds with the loop locked and the
comparator's clock gated off until a restart. Every restart, from the host or from the clock
monitor, clears cal_fail and search_fail.

A forced band (see Registers) replaces the search: pre-trim runs in the forced band and the lock
starts there, and a stuck forced band, or one that locks outside the acquisition window, ends
in search_fail. A forced dtrim or skipped duty
calibration leaves out the pre-trim, the trim in lock, the duty B reading and the tracking, and
a loss of lock then returns to the band search, or to the lock in a forced band.

.. list-table:: Sequence timing
   :header-rows: 1

   * - Name
     - Cycles
     - Reason
   * - BIAS_WAIT
     - 16
     - replica bias start-up and the preset of vctrl (0.5 ns) with margin
   * - BLANK
     - 8
     - five detector time constants at ss (9 ns) at 625 MHz
   * - VOTES
     - 7
     - majority of 7 against comparator noise near the decision
   * - SETTLE
     - 8
     - band plates and line after a band change
   * - SAMPLES
     - 3
     - majority of three synchronised samples
   * - LOCK_WAIT
     - 60
     - ten loop time constants at 400 MHz and 18 MHz bandwidth (150 ns)
   * - PRESET_WAIT
     - 16
     - vctrl back to the preset after a stuck band
   * - RETRY_WAIT
     - 1024
     - search_fail retry
   * - RAIL_READINGS
     - 4
     - tracking readings in a row past a rail before cal_fail, so that one reading on comparator
       noise at the rail is not a failure

A reading after a change of dtrim or band discards one decision more than one after a change of
mon_sel alone, because the new code reaches the line a cycle later. A bit of either trim and the
duty B reading therefore take 16 cycles (9 discarded, 7 votes), a band of the search 12 (9
discarded, 3 samples) and a window or tracking reading 15 (8 discarded, 7 votes). The reset
synchroniser holds the sequence for the first two ck_div edges after reset release. From reset
release to the sequence's locked without a stuck retry this is 2 + 16 + 128 + 12·(k + 1) + 60 +
30 + 112 + 16 + 33 cycles, at most 493 cycles (1.23 us at 3.2 GHz). Each move from the
acquisition window's high edge adds 30 + 16 + 60 = 106 cycles (265 ns at 3.2 GHz), and one from
its low edge 91. The locked pin follows within three reg_clk edges (see Registers), 120 ns at a
25 MHz reg_clk, and the lock time is taken at the pin. Two moves from band 7 take 705 cycles and
the pin 120 ns, 1.88 us in all, and a third move would pass the specification's 2 us at 3.2 GHz.

Clock monitor
-------------

A flop in the ck_div domain toggles once every 16 ck_div cycles (25.6 to 40 ns), and reg_clk
samples it through a two-flop synchroniser. The toggle is kept this slow because a flop toggling
every cycle, sampled by a slower reg_clk, can alias to a level that never changes and read as a
stopped clock. When the sample has not changed for STOP_LIMIT = 16 reg_clk cycles (80 ns at
200 MHz, more than one 40 ns half period), the monitor takes ck_div as stopped: locked is cleared,
lol is set and a loss of lock is counted. The stopped flag also crosses into the ck_div domain
through a two-flop synchroniser, and the control logic restarts from step 1 at its rising edge,
two cycles after ck_div returns. A restart carried by the status handshake would first wait for
the round that the stop left in flight, about 90 ck_div cycles at a 25 MHz reg_clk, so only the
host's restart goes that way. Status rounds started before ck_div was seen again are dropped.

A gap too short for the monitor still moves vctrl, because dn stays set without ref edges. On the
measured loop a gap of 10 ns takes vctrl below the window. Once the clock returns, the pump brings
vctrl back into the window within a few cycles, and a window reading, 15 cycles long, sees the
gap only if it ends while vctrl is still out. Otherwise lol is raised only if the line stops
passing edges below the window, so that the phase watch of step 7 sees s0 and s180 leave the lock
pattern.

This rests on the line stopping below the window, which the model's parameter sets of the
whole-window characterisation do not show. They measure the line down to 0.2 VDD, and the model
holds the delay of the lowest point below it, so after a short gap the line passes the clock at
about 1.37 T (tt, 3.2 GHz), s0 and s180 stay in the lock pattern, and the loop is back at D = T
with the right pairing within about 12 cycles, before any window reading ends. No lol is raised,
and the logic bench's four short-gap cases failed on that (model, interim parameter sets stored
on main at commit 3776656). On the parameter sets of the re-spaced bands (commit 8ae8f24) every
case passes, short gaps included. On the sets of the present bank (make model-params on commit
95d1230) the short gap at 5.0 GHz fails at both host clocks, and no lol is raised. Whether the
transistor line stops below 0.2 VDD has not been simulated, so the short-gap cases rest on the
model's hold of the lowest point.

Harmonic lock
-------------

At D = 2T every tap edge falls on a half period of the sampler's clock, so at 50% duty the phase
samples sit on edges and the phase check can read a harmonic as valid (the model reads s0 low and
s180 high for D from 2.0055 T to 2.0235 T at 5 GHz). The phase check is therefore not what keeps
the loop off a harmonic. The search is: it starts near D = T from the fastest band, and a band's
window spans a delay ratio under 2, so D = 2T lies outside the window of any band that holds T
and the window check of step 7 rejects it. Only a band forced by the host can hold a harmonic.
On the measured band curves the line stops passing the clock before D reaches 2T, so the logic
bench holds a harmonic on the synthetic curves while no measured set reaches it.

Registers
---------

Registers are 8 bits wide on reg_clk. A multi-bit value crosses between reg_clk and ck_div only
as a held bus with a synchronised request, never bit by bit. The request is a four-phase
handshake that runs continuously. When reg_clk raises the request, it copies the control
registers (force bits, skip bit, forced band and forced dtrim) into a held bus, which stays
steady until the acknowledge has returned. ck_div sees the request through a two-flop
synchroniser, loads the whole bus at once, applies a restart carried by the same round one cycle
later, and one cycle after that captures a snapshot of the codes, the state and the loss count,
which reg_clk copies on the acknowledge. A code written while its force bit is set therefore
reaches the line whole, one round later (about 6 reg_clk cycles), and a control written before a
restart is in force when the restart is taken.

We chose the held bus over refusing writes while forced. Writing a forced code while forced is
how a host steps the duty trim or the band by hand to characterise them, and a refused write
would have to be reported to the host and checked by it. Bits that each crossed on their own
synchroniser could instead put any code on the line for a cycle (a write of 128 after 127 that
lands in a ck_div setup window gives 255 or 0), which the logic bench shows by letting every
synchroniser's first flop resolve at random near its clock edge.

The status pins do not wait for a round. locked, lol, cal_fail and search_fail each cross on a
two-flop synchroniser and a pin flop on reg_clk, so a pin follows the sequence's own flag by two
to three reg_clk edges (at most 120 ns at 25 MHz). locked is held low while lol is high, since the
two flags cross on separate synchronisers and must never show high together, and it may lag lol
by one reg_clk cycle. From a restart or a stop of ck_div until the first round copied after it,
the synchronised flags still show the sequence before the restart, so locked, cal_fail and
search_fail are held low until then. The status register reads the pins.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - control
     - read and write
     - 0 force band, 1 force dtrim, 2 skip duty calibration, 3 restart (reads 1 while pending,
       then clears itself)
   * - 1
     - forced band
     - read and write
     - 2:0 band used while force band is set
   * - 2
     - forced dtrim
     - read and write
     - 7:0 dtrim used while force dtrim is set
   * - 3
     - status
     - read only
     - 0 locked, 1 lol, 2 cal_fail, 3 search_fail, 4 ck_div stopped (also from reset until ck_div
       is first seen), 5 duty B above 50%
   * - 4
     - band
     - read only
     - 2:0 band in use
   * - 5
     - dtrim
     - read only
     - 7:0 dtrim in use
   * - 6
     - state
     - read only
     - 3:0 sequence step 1 to 7 (the preset wait reads 5, the duty B reading 6), 8 the search_fail
       retry wait, 9 the cal_fail hold
   * - 7
     - loss-of-lock count
     - read only
     - 7:0 saturating count, cleared by reset

lol stays high from a loss of lock, or from a stop of ck_div, until locked rises again. The host
must wait two reg_clk cycles after reset release before it uses the register port, for the reset
synchroniser.
