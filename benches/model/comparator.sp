* gelid-quad comparator decisions over rows of input levels, one row for each mismatch seed
* comparator_setup.inc holds the corner, the blocks and the kit buffer, a copy of the
* comparator for each seed with a threshold shift on every device, and for each input
* level one offset_chain with its comparator copy and load; it is written for each run.
.include comparator_setup.inc

* ONE DECISION
* The comparator sits behind the duty detector and the monitor mux on duty A, as in use,
* so its kickback into them counts. The detector's inputs put dd_a level above dd_ref,
* which is mid-rail.
.subckt offset_chain clock vdd vss vdd_bench inp inn clk level=0
vpair o0 vss {vdd/2+level}
vother o90 vss {vdd/2}
xdd o0 o90 o0 o90 dd_a dd_b dd_ref vdd vss gq_duty_detector
xmux vss vss vss dd_a dd_b dd_ref vdd inp inn vdd vss gq_monitor_mux
xclock vss vdd_bench clock clk BUFx2_ASAP7_75t_R
.ends offset_chain

* The comparator's output drives a logic input.
.subckt decision_load q vdd vss
xlogic vss vdd q logic BUFx2_ASAP7_75t_R
.ends decision_load

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 {vdd}
vclock clock 0 pwl(0 0 50p 0 65p {vdd})

.options method=trap
.csparam stop_time={stop}
.csparam step_max={step}

* The run starts from the operating point with the clock low. The solver options that
* reach it are in the setup file.
.control
set wr_vecnames
set wr_singlescale
tran 0.5p $&stop_time 0 $&step_max
wrdata comparator.dat all
.endc
.end
