* gelid-quad impulse sensitivity of the line and its control nodes at the lock point
* noise_line_setup.inc holds the corner, the blocks, the kit buffer, the band and vctrl
* of the lock point, the clock and the charge kicks into the copies xkick and xkick_bias;
* it is written for each run.
.include noise_line_setup.inc

* TAP LOAD
.subckt tap_load tap vdd vss
xbuffer tap out outb vdd vss gq_out_buffer
cout out vss 10f
xpulse tap pulse vdd vss gq_edge_pulse
xclock tap vdd vss gq_clock_dummy
.ends tap_load

* LINE WITH ITS BIAS AND LOOP NODE
* The pump is enabled and idle, so vctrl holds its charge on the loop capacitor and a
* kick there stays, as in lock between comparisons. The switch ties vctrl to the lock point
* while the supplies ramp and the bias settles, since the gates on vctrl couple the ramp
* onto it, and opens before the first kick. The inductor holds vctrl in the operating point
* and against the pump's leakage, and over the run it passes no current to speak of (with
* the loop capacitor it rings over microseconds).
.subckt noise_line_copy clock hold release band2 band1 band0 vdd vss vdd_bench
xdriver vss vdd_bench clock ck_in BUFx2_ASAP7_75t_R
shold hold vctrl release 0 hold_switch
lhold hold vctrl 1
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump vss vdd vss vdd vdd band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump
xpreset vctrl vss vdd vss gq_vctrl_preset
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
.ends noise_line_copy

* SUPPLIES AND CODES
vdd vdd 0 pwl(0 {(1-cold_start)*vdd} {ramp} {vdd})
vss vss 0 0
vbench vdd_bench 0 pwl(0 {(1-cold_start)*vdd} {ramp} {vdd})
vhold hold 0 {vctrl}
vrelease release 0 pwl(0 1 {0.8*start_delay+1p} 1 {0.8*start_delay+11p} 0)
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e15 $ 100 ohm settles the loop node within a tenth of the start delay
vband2 band2 0 pwl(0 {(1-cold_start)*band2*vdd} {ramp} {band2*vdd})
vband1 band1 0 pwl(0 {(1-cold_start)*band1*vdd} {ramp} {band1*vdd})
vband0 band0 0 pwl(0 {(1-cold_start)*band0*vdd} {ramp} {band0*vdd})

* THREE COPIES
* xkick takes the kicks into the stage's nodes, and xkick_bias those of the first few
* nodes and then those into vbn and vbp, whose slow return takes longer. A kick into
* vctrl stays, so it comes last in xkick, clear of the bias kicks' return. xref shares their time
* steps, so the difference of their edges holds the kicks' effect and not the settling
* after the start.
xkick clock hold release band2 band1 band0 vdd vss vdd_bench noise_line_copy
xkick_bias clock hold release band2 band1 band0 vdd vss vdd_bench noise_line_copy
xref clock hold release band2 band1 band0 vdd vss vdd_bench noise_line_copy

.save v(xkick.tap0) v(xkick.tap1) v(xkick.tap2) v(xkick.tap3) v(xkick.tap4) v(xkick.tap5)
.save v(xkick_bias.tap0) v(xkick_bias.tap1) v(xkick_bias.tap2) v(xkick_bias.tap3) v(xkick_bias.tap4) v(xkick_bias.tap5)
.save v(xref.tap0) v(xref.tap1) v(xref.tap2) v(xref.tap3) v(xref.tap4) v(xref.tap5)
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
wrdata noise_line.dat all
.endc
.end
