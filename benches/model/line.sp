* gelid-quad line delay in one band at one vctrl point, clocked at 5.0, 3.2 and 4.0 GHz
* line_setup.inc holds the corner, the blocks, the kit buffer, the band, the vctrl point
* and the clock; it is written for each run.
.include line_setup.inc

* TAP LOAD
* What every tap of the core carries besides the next stage.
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

* CLOCK
xdriver vss vdd_bench clock ck_in BUFx2_ASAP7_75t_R

* BIAS
* The pump is idle and serves as the bias's real load on cp_bias.
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump vss vdd vss vdd vdd band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump

* LINE
xs0 ck_in tap0 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs1 tap0 tap1 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs2 tap1 tap2 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs3 tap2 tap3 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs4 tap3 tap4 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs5 tap4 tap5 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xload0 tap0 vdd vss tap_load
xload1 tap1 vdd vss tap_load
xload2 tap2 vdd vss tap_load
xload3 tap3 vdd vss tap_load
xload4 tap4 vdd vss tap_load

.save v(ck_in) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4)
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
wrdata line.dat all
.endc
.end
