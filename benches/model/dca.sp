* gelid-quad duty adjust over its codes, with the head stage, sampler and divider on its output
* dca_setup.inc holds the corner, the blocks, the kit buffer, the band and vctrl of the
* lock point, the clock and code waveforms and the inner nodes to keep; it is written for
* each run.
.include dca_setup.inc

* TAP LOAD
.subckt tap_load tap vdd vss
xbuffer tap out outb vdd vss gq_out_buffer
cout out vss 10f
xpulse tap pulse vdd vss gq_edge_pulse
xclock tap vdd vss gq_clock_dummy
.ends tap_load

* SUPPLIES AND CODES
vdd vdd 0 pwl(0 {(1-cold_start)*vdd} {ramp} {vdd})
vss vss 0 0
vbench vdd_bench 0 pwl(0 {(1-cold_start)*vdd} {ramp} {vdd})
vvctrl vctrl 0 pwl(0 {(1-cold_start)*vctrl} {ramp} {vctrl})
vband2 band2 0 pwl(0 {(1-cold_start)*band2*vdd} {ramp} {band2*vdd})
vband1 band1 0 pwl(0 {(1-cold_start)*band1*vdd} {ramp} {band1*vdd})
vband0 band0 0 pwl(0 {(1-cold_start)*band0*vdd} {ramp} {band0*vdd})

* CLOCK AND TRIM CODE
xdriver vss vdd_bench clock ck_in BUFx2_ASAP7_75t_R
xtrim7 vss vdd_bench trim7 dtrim7 BUFx2_ASAP7_75t_R
xtrim6 vss vdd_bench trim6 dtrim6 BUFx2_ASAP7_75t_R
xtrim5 vss vdd_bench trim5 dtrim5 BUFx2_ASAP7_75t_R
xtrim4 vss vdd_bench trim4 dtrim4 BUFx2_ASAP7_75t_R
xtrim3 vss vdd_bench trim3 dtrim3 BUFx2_ASAP7_75t_R
xtrim2 vss vdd_bench trim2 dtrim2 BUFx2_ASAP7_75t_R
xtrim1 vss vdd_bench trim1 dtrim1 BUFx2_ASAP7_75t_R
xtrim0 vss vdd_bench trim0 dtrim0 BUFx2_ASAP7_75t_R

* DUTY ADJUST AND ITS LOADS
* As in the core: the head stage, the phase sampler's clock and the divider.
xdca ck_in dca dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vdd vss gq_duty_adjust
xsmp vss vss vss vss dca s0 s90 s180 s270 vdd vss gq_phase_sampler
xdiv dca ck_div vdd vss gq_divider

* HEAD STAGE AND FIRST LINE STAGE
* tap0 and tap1 carry a stage and a tap load each, as in the core; the third stage is
* the load of tap1.
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump vss vdd vss vdd vdd band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump
xs0 dca tap0 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs1 tap0 tap1 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs2 tap1 tap2 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xload0 tap0 vdd vss tap_load
xload1 tap1 vdd vss tap_load

.save v(ck_in) v(dca) v(tap0) v(tap1) v(xsmp.clock) v(vbn) v(vbp)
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
wrdata dca.dat all
.endc
.end
