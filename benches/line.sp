* gelid-quad line bench: the line on its replica bias, each tap loaded as in the core
* The parameter file ahead of this deck sets the number of cases (slots) and, for each case,
* the clock period, the start, the tap0 duty of each three-cycle step (step 0 warms the line),
* vctrl, the band and the transient.

.subckt line_case vdd vss vdd_bench per=250p st=1.2n d0=0.5 d1=0.5 d2=0.5 d3=0.5 d4=0.5 d5=0.5 d6=0.5 d7=0.5 vc=0.5 b2=0 b1=0 b0=0

* CLOCK
* Each step holds its duty for three cycles, and the middle one is measured.
vclock source 0 pwl(0 0
+ {st+0*per} 0 {st+0*per+15p} {vdd} {st+0*per+d0*per} {vdd} {st+0*per+d0*per+15p} 0
+ {st+1*per} 0 {st+1*per+15p} {vdd} {st+1*per+d0*per} {vdd} {st+1*per+d0*per+15p} 0
+ {st+2*per} 0 {st+2*per+15p} {vdd} {st+2*per+d0*per} {vdd} {st+2*per+d0*per+15p} 0
+ {st+3*per} 0 {st+3*per+15p} {vdd} {st+3*per+d1*per} {vdd} {st+3*per+d1*per+15p} 0
+ {st+4*per} 0 {st+4*per+15p} {vdd} {st+4*per+d1*per} {vdd} {st+4*per+d1*per+15p} 0
+ {st+5*per} 0 {st+5*per+15p} {vdd} {st+5*per+d1*per} {vdd} {st+5*per+d1*per+15p} 0
+ {st+6*per} 0 {st+6*per+15p} {vdd} {st+6*per+d2*per} {vdd} {st+6*per+d2*per+15p} 0
+ {st+7*per} 0 {st+7*per+15p} {vdd} {st+7*per+d2*per} {vdd} {st+7*per+d2*per+15p} 0
+ {st+8*per} 0 {st+8*per+15p} {vdd} {st+8*per+d2*per} {vdd} {st+8*per+d2*per+15p} 0
+ {st+9*per} 0 {st+9*per+15p} {vdd} {st+9*per+d3*per} {vdd} {st+9*per+d3*per+15p} 0
+ {st+10*per} 0 {st+10*per+15p} {vdd} {st+10*per+d3*per} {vdd} {st+10*per+d3*per+15p} 0
+ {st+11*per} 0 {st+11*per+15p} {vdd} {st+11*per+d3*per} {vdd} {st+11*per+d3*per+15p} 0
+ {st+12*per} 0 {st+12*per+15p} {vdd} {st+12*per+d4*per} {vdd} {st+12*per+d4*per+15p} 0
+ {st+13*per} 0 {st+13*per+15p} {vdd} {st+13*per+d4*per} {vdd} {st+13*per+d4*per+15p} 0
+ {st+14*per} 0 {st+14*per+15p} {vdd} {st+14*per+d4*per} {vdd} {st+14*per+d4*per+15p} 0
+ {st+15*per} 0 {st+15*per+15p} {vdd} {st+15*per+d5*per} {vdd} {st+15*per+d5*per+15p} 0
+ {st+16*per} 0 {st+16*per+15p} {vdd} {st+16*per+d5*per} {vdd} {st+16*per+d5*per+15p} 0
+ {st+17*per} 0 {st+17*per+15p} {vdd} {st+17*per+d5*per} {vdd} {st+17*per+d5*per+15p} 0
+ {st+18*per} 0 {st+18*per+15p} {vdd} {st+18*per+d6*per} {vdd} {st+18*per+d6*per+15p} 0
+ {st+19*per} 0 {st+19*per+15p} {vdd} {st+19*per+d6*per} {vdd} {st+19*per+d6*per+15p} 0
+ {st+20*per} 0 {st+20*per+15p} {vdd} {st+20*per+d6*per} {vdd} {st+20*per+d6*per+15p} 0
+ {st+21*per} 0 {st+21*per+15p} {vdd} {st+21*per+d7*per} {vdd} {st+21*per+d7*per+15p} 0
+ {st+22*per} 0 {st+22*per+15p} {vdd} {st+22*per+d7*per} {vdd} {st+22*per+d7*per+15p} 0
+ {st+23*per} 0 {st+23*per+15p} {vdd} {st+23*per+d7*per} {vdd} {st+23*per+d7*per+15p} 0
+ )
xdriver vss vdd_bench source ck_in BUFx2_ASAP7_75t_R

* CONTROLS
vvctrl vctrl 0 pwl(0 0 100p {vc*vdd})
ven en 0 pwl(0 0 100p {vdd})
vband2 band2 0 pwl(0 0 100p {b2*vdd})
vband1 band1 0 pwl(0 0 100p {b1*vdd})
vband0 band0 0 pwl(0 0 100p {b0*vdd})

* BIAS
xbias vctrl en vbn vbp cp_bias vdd vss gq_replica_bias
* the pump's bias diode, the only load on cp_bias
Npumpdiode cp_bias cp_bias vss vss nmos_rvt l=40n nfin=8

* LINE
xs0 ck_in tap0 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs1 tap0 tap1 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs2 tap1 tap2 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs3 tap2 tap3 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs4 tap3 tap4 vbn vbp band2 band1 band0 vdd vss gq_delay_stage
xs5 tap4 tap5 vbn vbp band2 band1 band0 vdd vss gq_delay_stage

* TAP LOADS
xbuffer0 tap0 out0 outb0 vdd vss gq_out_buffer
cout0 out0 vss 10f
xpulse0 tap0 pulse0 vdd vss gq_edge_pulse
xdummy0 tap0 vdd vss gq_clock_dummy
xbuffer1 tap1 out1 outb1 vdd vss gq_out_buffer
cout1 out1 vss 10f
xpulse1 tap1 pulse1 vdd vss gq_edge_pulse
xdummy1 tap1 vdd vss gq_clock_dummy
xbuffer2 tap2 out2 outb2 vdd vss gq_out_buffer
cout2 out2 vss 10f
xpulse2 tap2 pulse2 vdd vss gq_edge_pulse
xdummy2 tap2 vdd vss gq_clock_dummy
xbuffer3 tap3 out3 outb3 vdd vss gq_out_buffer
cout3 out3 vss 10f
xpulse3 tap3 pulse3 vdd vss gq_edge_pulse
xdummy3 tap3 vdd vss gq_clock_dummy
xbuffer4 tap4 out4 outb4 vdd vss gq_out_buffer
cout4 out4 vss 10f
xpulse4 tap4 pulse4 vdd vss gq_edge_pulse
xdummy4 tap4 vdd vss gq_clock_dummy
.ends line_case

* SUPPLIES
* The supplies ramp under uic, because the kit buffers' operating point fails at ff.
vdd vdd 0 pwl(0 0 100p {vdd})
vss vss 0 0
vbench vdd_bench 0 pwl(0 0 100p {vdd})

* CASES
* The run's parameter file sets slots, the number of cases in this run, from 1 to 4.
xcase1 vdd vss vdd_bench line_case per={per_1} st={st_1} d0={d0_1} d1={d1_1} d2={d2_1} d3={d3_1} d4={d4_1} d5={d5_1} d6={d6_1} d7={d7_1} vc={vc_1} b2={b2_1} b1={b1_1} b0={b0_1}
.if (slots >= 2)
xcase2 vdd vss vdd_bench line_case per={per_2} st={st_2} d0={d0_2} d1={d1_2} d2={d2_2} d3={d3_2} d4={d4_2} d5={d5_2} d6={d6_2} d7={d7_2} vc={vc_2} b2={b2_2} b1={b1_2} b0={b0_2}
.endif
.if (slots >= 3)
xcase3 vdd vss vdd_bench line_case per={per_3} st={st_3} d0={d0_3} d1={d1_3} d2={d2_3} d3={d3_3} d4={d4_3} d5={d5_3} d6={d6_3} d7={d7_3} vc={vc_3} b2={b2_3} b1={b1_3} b0={b0_3}
.endif
.if (slots >= 4)
xcase4 vdd vss vdd_bench line_case per={per_4} st={st_4} d0={d0_4} d1={d1_4} d2={d2_4} d3={d3_4} d4={d4_4} d5={d5_4} d6={d6_4} d7={d7_4} vc={vc_4} b2={b2_4} b1={b1_4} b0={b0_4}
.endif

.csparam slots={slots}
.options method=trap
.control
run
wrdata line_case1.txt v(xcase1.tap0) v(xcase1.tap1) v(xcase1.tap2) v(xcase1.tap3) v(xcase1.tap4)
if slots >= 2
  wrdata line_case2.txt v(xcase2.tap0) v(xcase2.tap1) v(xcase2.tap2) v(xcase2.tap3) v(xcase2.tap4)
end
if slots >= 3
  wrdata line_case3.txt v(xcase3.tap0) v(xcase3.tap1) v(xcase3.tap2) v(xcase3.tap3) v(xcase3.tap4)
end
if slots >= 4
  wrdata line_case4.txt v(xcase4.tap0) v(xcase4.tap1) v(xcase4.tap2) v(xcase4.tap3) v(xcase4.tap4)
end
quit
.endc
.end
