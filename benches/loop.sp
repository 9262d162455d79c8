* gelid-quad closed loop from preset codes, hold and period step
* loop_setup.inc holds the corner, the blocks, the codes, the clock and select
* waveforms and the start state; it is written for each run.
.include loop_setup.inc

* SUPPLIES
* The bench buffers' supply ramps up, because their internal nodes from uic at
* zero stall the time step at ff.
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 pwl(0 0 40p {vdd})

* CODES
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vdtrim7 dtrim7 0 {dtrim7*vdd}
vdtrim6 dtrim6 0 {dtrim6*vdd}
vdtrim5 dtrim5 0 {dtrim5*vdd}
vdtrim4 dtrim4 0 {dtrim4*vdd}
vdtrim3 dtrim3 0 {dtrim3*vdd}
vdtrim2 dtrim2 0 {dtrim2*vdd}
vdtrim1 dtrim1 0 {dtrim1*vdd}
vdtrim0 dtrim0 0 {dtrim0*vdd}
vpreset preset 0 0

* CORE
xcore ck_in band2 band1 band0 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ cp_en preset vdd comp_clk vss mon_sel1 mon_sel0
+ out0 out90 out180 out270 ck_div comp_q s0 s90 s180 s270 vdd vss gq_core

* COMPARATOR CLOCK
* In lock the logic keeps the comparator's clock gate open, so comp_clk is ck_div
* through one kit buffer standing for the gate.
xcomp_clock 0 vdd_bench ck_div comp_clk BUFx2_ASAP7_75t_R

* LOADS
* Each phase drives its 10 fF sampler load, and each logic input is one kit flop's
* D pin (about 0.6 fF).
cload_out0 out0 vss 10f
cload_out90 out90 vss 10f
cload_out180 out180 vss 10f
cload_out270 out270 vss 10f
clogic_comp_q comp_q vss 0.6f
clogic_s0 s0 vss 0.6f
clogic_s90 s90 vss 0.6f
clogic_s180 s180 vss 0.6f
clogic_s270 s270 vss 0.6f

* The whole core finds no operating point, so the run starts from uic with vctrl
* and the pump's servo nodes set by .ic in loop_setup.inc.
* Trap rings on the kit buffers' extracted input nets, whose time constants lie far below
* the step, and at ff the ringing stopped Newton at 1.34 ns whatever drove ck_in. Gear damps
* such stiff nodes, where a damped trap only moved the stall.
.options method=gear
.tran 1p {stop} 0 {largest_step} uic

.control
save v(ck_in) v(xcore.tap0) v(xcore.tap4) v(out0) v(out90) v(out180) v(out270) v(xcore.vctrl) i(vdd)
run
wrdata loop.dat v(ck_in) v(xcore.tap0) v(xcore.tap4) v(out0) v(out90) v(out180) v(out270) v(xcore.vctrl) i(vdd)
.endc
.end
