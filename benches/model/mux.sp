* gelid-quad monitor mux settling after mon_sel changes, comparator clocked
* mux_setup.inc holds the corner, the blocks, the kit buffer, a vctrl point, the
* comparator clock and the mon_sel waveforms; it is written for each run.
.include mux_setup.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 {vdd}
vvctrl vctrl 0 {vctrl}

* DETECTOR
* The outputs are held, one of each pair high, which leaves the detector at mid-rail
* with the source impedance it has in lock.
xdd vdd vdd vss vss dd_a dd_b dd_ref vdd vss gq_duty_detector

* VBUF
* The pump's follower drives vbuf from vctrl.
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump vss vdd vss vdd vdd vss vss vss vctrl vbuf cp_bias vdd vss gq_charge_pump

* MONITOR AND COMPARATOR
xsel1 vss vdd_bench select1 mon_sel1 BUFx2_ASAP7_75t_R
xsel0 vss vdd_bench select0 mon_sel0 BUFx2_ASAP7_75t_R
xclock vss vdd_bench comparator_clock comp_clk BUFx2_ASAP7_75t_R
xmux vss mon_sel1 mon_sel0 dd_a dd_b dd_ref vbuf inp inn vdd vss gq_monitor_mux
xcmp inp inn comp_clk comp_q vdd vss gq_comparator
xlogic vss vdd comp_q logic_input BUFx2_ASAP7_75t_R

.save v(inp) v(inn) v(comp_clk) v(mon_sel1) v(mon_sel0)
.options method=trap
.csparam stop_time={stop}
.csparam step_max={step}

* The run starts from the operating point. The solver options that reach it are in the
* setup file.
.control
set wr_vecnames
set wr_singlescale
tran 1p $&stop_time 0 $&step_max
wrdata mux.dat all
.endc
.end
