* gelid-quad impulse sensitivity of the duty adjust at the lock point
* noise_head_setup.inc holds the corner, the blocks, the kit buffer, the band and vctrl of
* the lock point, the clock and the charge kicks into the copies xkick and xkick_second; it
* is written for each run.
.include noise_head_setup.inc

* TAP LOAD
.subckt tap_load tap vdd vss
xbuffer tap out outb vdd vss gq_out_buffer
cout out vss 10f
xpulse tap pulse vdd vss gq_edge_pulse
xclock tap vdd vss gq_clock_dummy
.ends tap_load

* DUTY ADJUST WITH ITS LOADS AND THE FIRST STAGES
* dtrim at mid code, as after reset. The duty adjust drives the head stage, the phase
* sampler's clock and the divider; tap0 and tap1 carry a stage and a tap load each.
.subckt noise_head_copy clock vctrl band2 band1 band0 vdd vss vdd_bench
xdriver vss vdd_bench clock ck_in BUFx2_ASAP7_75t_R
xdca ck_in dca vdd vss vss vss vss vss vss vss vdd vss gq_duty_adjust
xsmp vss vss vss vss dca s0 s90 s180 s270 vdd vss gq_phase_sampler
xdiv dca ck_div vdd vss gq_divider
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump vss vdd vss vdd vdd band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump
xs0 dca tap0 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs1 tap0 tap1 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs2 tap1 tap2 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xload0 tap0 vdd vss tap_load
xload1 tap1 vdd vss tap_load
.ends noise_head_copy

* SUPPLIES AND CODES
vdd vdd 0 pwl(0 {(1-cold_start)*vdd} {ramp} {vdd})
vss vss 0 0
vbench vdd_bench 0 pwl(0 {(1-cold_start)*vdd} {ramp} {vdd})
vvctrl vctrl 0 pwl(0 {(1-cold_start)*vctrl} {ramp} {vctrl})
vband2 band2 0 pwl(0 {(1-cold_start)*band2*vdd} {ramp} {band2*vdd})
vband1 band1 0 pwl(0 {(1-cold_start)*band1*vdd} {ramp} {band1*vdd})
vband0 band0 0 pwl(0 {(1-cold_start)*band0*vdd} {ramp} {band0*vdd})

* THREE COPIES
* The kicks go into xkick and xkick_second, half the nodes each, since a node's kicks take
* a cycle each; xref shares their time steps, so the difference of their edges holds the
* kicks' effect and not the settling after the start.
xkick clock vctrl band2 band1 band0 vdd vss vdd_bench noise_head_copy
xkick_second clock vctrl band2 band1 band0 vdd vss vdd_bench noise_head_copy
xref clock vctrl band2 band1 band0 vdd vss vdd_bench noise_head_copy

.save v(xkick.dca) v(xkick.tap0) v(xkick.tap1) v(xkick_second.dca) v(xkick_second.tap0) v(xkick_second.tap1)
.save v(xref.dca) v(xref.tap0) v(xref.tap1)
.options method=trap
.csparam stop_time={stop+start_delay}
.csparam cold={cold_start}
.csparam step_max={step}

* The run starts from the operating point with the clock low, which the solver options
* of the setup file reach. A cold start ramps the supplies from zero under uic instead,
* and the setup's waveforms wait start_delay for the bias to settle.
.control
set wr_vecnames
set wr_singlescale
if cold = 1
  tran 1p $&stop_time 0 $&step_max uic
else
  tran 1p $&stop_time 0 $&step_max
end
wrdata noise_head.dat all
.endc
.end
