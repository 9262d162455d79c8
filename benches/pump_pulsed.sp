* gelid-quad charge pump pulsed at 4 GHz with equal up and dn pulses
*
* Included after the corner header, the cells, the parent gq_charge_pump and the kit cell
* BUFx2_ASAP7_75t_R. Up and dn rise together once a period and stay high for the width, as
* the PFD's reset pulse leaves them in lock, each through its own kit buffer. The net charge
* into vctrl per cycle is then the pump's own offset.

.param band=3 level={0.5*vdd} $ vctrl in volts
.param period=250p ramp=15p width=20p
.param first=500p cycles=8 $ the first cycle is left out of the measurement

.include pump_circuit.sp

* PULSE TRAINS
Vup_source up_source 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {first+ramp+width} {vdd}
+ {first+2*ramp+width} 0 {first+period} 0) r={first}
Vupb_source upb_source 0 PWL(0 {vdd} {first} {vdd} {first+ramp} 0 {first+ramp+width} 0
+ {first+2*ramp+width} {vdd} {first+period} {vdd}) r={first}
Vdn_source dn_source 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {first+ramp+width} {vdd}
+ {first+2*ramp+width} 0 {first+period} 0) r={first}
Vdnb_source dnb_source 0 PWL(0 {vdd} {first} {vdd} {first+ramp} 0 {first+ramp+width} 0
+ {first+2*ramp+width} {vdd} {first+period} {vdd}) r={first}

* HELD INPUTS
Ven_source en_source 0 {vdd}
Vband2_source band2_source 0 {floor(band/4)*vdd}
Vband1_source band1_source 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vband0_source band0_source 0 {(band-2*floor(band/2))*vdd}
Vpreset_source preset_source 0 0
Vmon2_source mon2_source 0 0
Vmon1_source mon1_source 0 {vdd}
Vmon0_source mon0_source 0 0

* LOOP NODE
Vforce vctrl 0 {level}

.csparam stop_time={first+cycles*period}
.csparam from_time={first+period}
.options method=trap

.control
tran 0.5p $&stop_time 0 1p uic
meas tran charge integ i(vforce) from=$&from_time to=$&stop_time
meas tran supply_current avg i(vpump) from=$&from_time to=$&stop_time
.endc
