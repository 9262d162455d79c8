* gelid-quad duty detector driven by the four output buffers, through a duty step
* detector_setup.inc holds the corner, the blocks, the kit buffer and the four phase
* waveforms with their duty step; it is written for each run.
.include detector_setup.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 {vdd}

* OUTPUTS
* Each phase comes from a kit buffer through an output buffer into its 10 fF load.
xdrive0 vss vdd_bench phase0 tap0 BUFx2_ASAP7_75t_R
xdrive90 vss vdd_bench phase90 tap1 BUFx2_ASAP7_75t_R
xdrive180 vss vdd_bench phase180 tap2 BUFx2_ASAP7_75t_R
xdrive270 vss vdd_bench phase270 tap3 BUFx2_ASAP7_75t_R
xb0 tap0 out0 outb0 vdd vss gq_out_buffer
xb1 tap1 out90 outb90 vdd vss gq_out_buffer
xb2 tap2 out180 outb180 vdd vss gq_out_buffer
xb3 tap3 out270 outb270 vdd vss gq_out_buffer
cload0 out0 vss 10f
cload90 out90 vss 10f
cload180 out180 vss 10f
cload270 out270 vss 10f

* DETECTOR, MONITOR AND COMPARATOR
* duty A is selected, so vbuf is left to the mux's divider. The comparator is held in
* reset, so its kickback is left out.
xdd out0 out90 out180 out270 dd_a dd_b dd_ref vdd vss gq_duty_detector
xmux vss vss vss dd_a dd_b dd_ref vbuf inp inn vdd vss gq_monitor_mux
xcmp inp inn vss comp_q vdd vss gq_comparator

.save v(out0) v(out180) v(dd_a) v(dd_ref)
.options method=trap
.csparam stop_time={stop}
.csparam step_max={step}

* The run starts from the operating point. The solver options that reach it are in the
* setup file.
.control
set wr_vecnames
set wr_singlescale
tran 1p $&stop_time 0 $&step_max
wrdata detector.dat all
.endc
.end
