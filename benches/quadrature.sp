* gelid-quad quadrature bench: line, output buffers, PFD, pump and bias, each device with its seed's mismatch
* Included after the corner header, the cells, the parents, the kit buffer, the seed's cell
* copies and the run's parameters: the clock period and its first edge, vctrl in volts
* (level), the band bits, the stop time and the largest step. Every block instance names its
* own copy (cell__tag), which carries a delvtrand on each device.

* SUPPLIES
* The bench buffer's supply ramps up, because its internal nodes from uic at zero stall
* the time step.
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 pwl(0 0 40p {vdd})

* CLOCK
* A 50% clock with 15 ps edges through a kit buffer, in place of the duty adjust.
vclock ck_source 0 pwl(0 0 {first} 0 {first+15p} {vdd} {first+period/2} {vdd}
+ {first+period/2+15p} 0 {first+period} 0) r={first}
xdriver vss vdd_bench ck_source dca BUFx2_ASAP7_75t_R

* CONTROLS
* vctrl is held by an ideal source, whose current is the pump's charge.
vvctrl vctrl 0 {level}
ven en 0 {vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}

* DELAY LINE
xs0 dca tap0 vbn vbp band2 band1 band0 vdd vss gq_delay_stage__s0
xs1 tap0 tap1 vbn vbp band2 band1 band0 vdd vss gq_delay_stage__s1
xs2 tap1 tap2 vbn vbp band2 band1 band0 vdd vss gq_delay_stage__s2
xs3 tap2 tap3 vbn vbp band2 band1 band0 vdd vss gq_delay_stage__s3
xs4 tap3 tap4 vbn vbp band2 band1 band0 vdd vss gq_delay_stage__s4
xs5 tap4 tap5 vbn vbp band2 band1 band0 vdd vss gq_delay_stage__s5

* OUTPUT BUFFERS
xb0 tap0 out0 outb0 vdd vss gq_out_buffer__b0
xb1 tap1 out90 outb90 vdd vss gq_out_buffer__b1
xb2 tap2 out180 outb180 vdd vss gq_out_buffer__b2
xb3 tap3 out270 outb270 vdd vss gq_out_buffer__b3
xb4 tap4 out_dummy outb_dummy vdd vss gq_out_buffer__b4
cload_out0 out0 vss 10f
cload_out90 out90 vss 10f
cload_out180 out180 vss 10f
cload_out270 out270 vss 10f

* PHASE DETECTOR AND TAP DUMMIES
xpfd tap0 tap4 en up upb dn dnb vdd vss gq_pfd__pfd
xep1 tap1 pulse1 vdd vss gq_edge_pulse__ep1
xep2 tap2 pulse2 vdd vss gq_edge_pulse__ep2
xep3 tap3 pulse3 vdd vss gq_edge_pulse__ep3
xcd1 tap1 vdd vss gq_clock_dummy__cd1
xcd2 tap2 vdd vss gq_clock_dummy__cd2
xcd3 tap3 vdd vss gq_clock_dummy__cd3

* CHARGE PUMP AND BIAS
xcp up upb dn dnb en band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump__cp
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias__bias

* MONITOR MUX
* vbuf's load in lock, set to the low window check. The duty inputs are tied low.
xmux vss vdd vss vss vss vss vbuf mux_p mux_n vdd vss gq_monitor_mux__mux

* WIRE LOADS
* The nets that the core joins between these blocks carry the loads they carry there.
Cwdca dca vss {0.15f*wire_scale}
Cwtap0 tap0 vss {0.15f*wire_scale}
Cwtap1 tap1 vss {0.15f*wire_scale}
Cwtap2 tap2 vss {0.15f*wire_scale}
Cwtap3 tap3 vss {0.15f*wire_scale}
Cwtap4 tap4 vss {0.15f*wire_scale}
Cwtap5 tap5 vss {0.15f*wire_scale}
Cwout0 out0 vss {0.15f*wire_scale}
Cwout90 out90 vss {0.15f*wire_scale}
Cwout180 out180 vss {0.15f*wire_scale}
Cwout270 out270 vss {0.15f*wire_scale}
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
Cwen en vss {0.15f*wire_scale}
Cwband2 band2 vss {0.15f*wire_scale}
Cwband1 band1 vss {0.15f*wire_scale}
Cwband0 band0 vss {0.15f*wire_scale}
Cwvctrl vctrl vss {0.15f*wire_scale}
Cwvbuf vbuf vss {0.15f*wire_scale}
Cwcp_bias cp_bias vss {0.15f*wire_scale}
Cwvbn vbn vss {0.15f*wire_scale}
Cwvbp vbp vss {0.15f*wire_scale}
Cwmux_p mux_p vss {0.15f*wire_scale}
Cwmux_n mux_n vss {0.15f*wire_scale}

* The whole deck finds no operating point, so the run starts from uic with the pump and
* bias nodes set by .ic at their operating point in the run's parameters.
.csparam stop_time={stop}
.csparam largest={largest}
.options method=trap

.control
save v(tap0) v(tap4) v(out0) v(out90) v(out180) v(out270) v(up) v(upb) v(dn) v(dnb) i(vvctrl) v(vbuf)
tran 0.5p $&stop_time 0 $&largest uic
wrdata quadrature.txt v(tap0) v(tap4) v(out0) v(out90) v(out180) v(out270) v(up) v(upb) v(dn) v(dnb) i(vvctrl) v(vbuf)
.endc
