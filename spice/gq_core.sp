.subckt gq_core ck_in band2 band1 band0 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ cp_en preset bias_en comp_clk mon_sel2 mon_sel1 mon_sel0
+ out0 out90 out180 out270 ck_div comp_q s0 s90 s180 s270 vdd vss

* DUTY ADJUST
xdca ck_in dca dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vdd vss gq_duty_adjust

* DELAY LINE
xs0 dca tap0 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs1 tap0 tap1 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs2 tap1 tap2 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs3 tap2 tap3 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs4 tap3 tap4 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs5 tap4 tap5 vbn vbp band2 band1 band0 vdd vss gq_delay_stage

* OUTPUT BUFFERS
xb0 tap0 out0 outb0 vdd vss gq_out_buffer
xb1 tap1 out90 outb90 vdd vss gq_out_buffer
xb2 tap2 out180 outb180 vdd vss gq_out_buffer
xb3 tap3 out270 outb270 vdd vss gq_out_buffer
xb4 tap4 out_dummy outb_dummy vdd vss gq_out_buffer

* PHASE DETECTOR AND TAP DUMMIES
* Taps 1 to 3 carry what a PFD input puts on tap0 and tap4: an edge pulse converter and
* the enable flop's clock load.
xpfd tap0 tap4 cp_en up upb dn dnb vdd vss gq_pfd
xep1 tap1 pulse1 vdd vss gq_edge_pulse
xep2 tap2 pulse2 vdd vss gq_edge_pulse
xep3 tap3 pulse3 vdd vss gq_edge_pulse
xcd1 tap1 vdd vss gq_clock_dummy
xcd2 tap2 vdd vss gq_clock_dummy
xcd3 tap3 vdd vss gq_clock_dummy

* CHARGE PUMP AND BIAS
xcp up upb dn dnb cp_en band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump
xbias vctrl bias_en vbn vbp cp_bias vdd vss gq_replica_bias
xpreset vctrl preset vdd vss gq_vctrl_preset

* MONITOR
xdd out0 out90 out180 out270 dd_a dd_b dd_ref vdd vss gq_duty_detector
xmux mon_sel2 mon_sel1 mon_sel0 dd_a dd_b dd_ref vbuf inp inn vdd vss gq_monitor_mux
xcmp inp inn comp_clk comp_q vdd vss gq_comparator
xsmp out0 out90 out180 out270 dca s0 s90 s180 s270 vdd vss gq_phase_sampler
xdiv dca ck_div vdd vss gq_divider
* WIRE LOADS
* The core is the top level of the IP, so its ports carry their wire loads here too.
Cwck_in ck_in vss {0.15f*wire_scale}
Cwband2 band2 vss {0.15f*wire_scale}
Cwband1 band1 vss {0.15f*wire_scale}
Cwband0 band0 vss {0.15f*wire_scale}
Cwdtrim7 dtrim7 vss {0.15f*wire_scale}
Cwdtrim6 dtrim6 vss {0.15f*wire_scale}
Cwdtrim5 dtrim5 vss {0.15f*wire_scale}
Cwdtrim4 dtrim4 vss {0.15f*wire_scale}
Cwdtrim3 dtrim3 vss {0.15f*wire_scale}
Cwdtrim2 dtrim2 vss {0.15f*wire_scale}
Cwdtrim1 dtrim1 vss {0.15f*wire_scale}
Cwdtrim0 dtrim0 vss {0.15f*wire_scale}
Cwcp_en cp_en vss {0.15f*wire_scale}
Cwpreset preset vss {0.15f*wire_scale}
Cwbias_en bias_en vss {0.15f*wire_scale}
Cwcomp_clk comp_clk vss {0.15f*wire_scale}
Cwmon_sel2 mon_sel2 vss {0.15f*wire_scale}
Cwmon_sel1 mon_sel1 vss {0.15f*wire_scale}
Cwmon_sel0 mon_sel0 vss {0.15f*wire_scale}
Cwout0 out0 vss {0.15f*wire_scale}
Cwout90 out90 vss {0.15f*wire_scale}
Cwout180 out180 vss {0.15f*wire_scale}
Cwout270 out270 vss {0.15f*wire_scale}
Cwck_div ck_div vss {0.15f*wire_scale}
Cwcomp_q comp_q vss {0.15f*wire_scale}
Cws0 s0 vss {0.15f*wire_scale}
Cws90 s90 vss {0.15f*wire_scale}
Cws180 s180 vss {0.15f*wire_scale}
Cws270 s270 vss {0.15f*wire_scale}
Cwdca dca vss {0.15f*wire_scale}
Cwtap0 tap0 vss {0.15f*wire_scale}
Cwtap1 tap1 vss {0.15f*wire_scale}
Cwtap2 tap2 vss {0.15f*wire_scale}
Cwtap3 tap3 vss {0.15f*wire_scale}
Cwtap4 tap4 vss {0.15f*wire_scale}
Cwtap5 tap5 vss {0.15f*wire_scale}
Cwoutb0 outb0 vss {0.15f*wire_scale}
Cwoutb90 outb90 vss {0.15f*wire_scale}
Cwoutb180 outb180 vss {0.15f*wire_scale}
Cwoutb270 outb270 vss {0.15f*wire_scale}
Cwout_dummy out_dummy vss {0.15f*wire_scale}
Cwoutb_dummy outb_dummy vss {0.15f*wire_scale}
Cwup up vss {0.15f*wire_scale}
Cwupb upb vss {0.15f*wire_scale}
Cwdn dn vss {0.15f*wire_scale}
Cwdnb dnb vss {0.15f*wire_scale}
Cwpulse1 pulse1 vss {0.15f*wire_scale}
Cwpulse2 pulse2 vss {0.15f*wire_scale}
Cwpulse3 pulse3 vss {0.15f*wire_scale}
Cwvctrl vctrl vss {0.15f*wire_scale}
Cwvbuf vbuf vss {0.15f*wire_scale}
Cwcp_bias cp_bias vss {0.15f*wire_scale}
Cwvbn vbn vss {0.15f*wire_scale}
Cwvbp vbp vss {0.15f*wire_scale}
Cwdd_a dd_a vss {0.15f*wire_scale}
Cwdd_b dd_b vss {0.15f*wire_scale}
Cwdd_ref dd_ref vss {0.15f*wire_scale}
Cwinp inp vss {0.15f*wire_scale}
Cwinn inn vss {0.15f*wire_scale}
.ends
