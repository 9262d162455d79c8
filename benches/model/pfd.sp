* gelid-quad phase detector on the pump, ref and fb from delay stages at the lock point
* pfd_setup.inc holds the corner, the blocks, the kit buffer, the band and vctrl of the
* lock point and the ref and fb clocks with their offset steps; it is written for each run.
.include pfd_setup.inc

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
ven_source en_source 0 pwl(0 0 20p 0 40p {vdd}) td={start_delay}
xen vss vdd_bench en_source en BUFx2_ASAP7_75t_R

* BIAS
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias

* REF PATH
* Two stages, so that ref has the edge of a tap driven by a tap. ref carries the next
* stage and an output buffer as well as the detector.
xref_driver vss vdd_bench ref_clock ref_in BUFx2_ASAP7_75t_R
xref_first ref_in ref_tap vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xref_tap_load ref_tap vdd vss tap_load
xref_stage ref_tap ref vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xref_next ref ref_next vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xref_buffer ref ref_out ref_outb vdd vss gq_out_buffer
cref_out ref_out vss 10f

* FB PATH
xfb_driver vss vdd_bench fb_clock fb_in BUFx2_ASAP7_75t_R
xfb_first fb_in fb_tap vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xfb_tap_load fb_tap vdd vss tap_load
xfb_stage fb_tap fb vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xfb_next fb fb_next vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xfb_buffer fb fb_out fb_outb vdd vss gq_out_buffer
cfb_out fb_out vss 10f

* DETECTOR AND PUMP
* vctrl is held at the lock point, so the pump's switching does not move the line.
xpfd ref fb en up upb dn dnb vdd vss gq_pfd
xpump up upb dn dnb en band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump

.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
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
wrdata pfd.dat all
.endc
.end
