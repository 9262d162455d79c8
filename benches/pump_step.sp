* gelid-quad charge pump servo and follower after a small vctrl step
*
* Included after the corner header, the cells, the parent gq_charge_pump and the kit cell
* BUFx2_ASAP7_75t_R. The pump idles with its currents parked on vbuf, and vctrl steps by a
* share of vdd, about as fast as it slews in acquisition. The servo is slowest at ss near
* 0.2 VDD, which sets the length of the run.

.param band=3 level={0.5*vdd} $ vctrl in volts before the step
.param step=0.01 at=20n ramp=1n stop=1u

.include pump_circuit.sp

* HELD INPUTS
Vup_source up_source 0 0
Vupb_source upb_source 0 {vdd}
Vdn_source dn_source 0 0
Vdnb_source dnb_source 0 {vdd}
Ven_source en_source 0 {vdd}
Vband2_source band2_source 0 {floor(band/4)*vdd}
Vband1_source band1_source 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vband0_source band0_source 0 {(band-2*floor(band/2))*vdd}
Vpreset_source preset_source 0 0
Vmon2_source mon2_source 0 0
Vmon1_source mon1_source 0 {vdd}
Vmon0_source mon0_source 0 0

* LOOP NODE
Vforce vctrl 0 PWL(0 {level} {at} {level} {at+ramp} {level+step*vdd})

.csparam stop_time={stop}
.options method=trap

.control
tran 2p $&stop_time 0 100p uic
wrdata step.txt v(vctrl) v(vbuf) v(xcp.replica)
.endc
