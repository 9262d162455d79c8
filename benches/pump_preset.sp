* gelid-quad vctrl preset from power-up, with the pump off
*
* Included after the corner header, the cells, the parent gq_charge_pump and the kit cell
* BUFx2_ASAP7_75t_R. vctrl is left to the preset switch, the loop capacitor and every gate on
* the node, and starts from zero. preset rises through its kit buffer at preset_at, as the
* logic's bias wait begins.

.param band=3
.param preset_at=1n wait=40n stop=60n

.include pump_circuit.sp

* HELD INPUTS
Vup_source up_source 0 0
Vupb_source upb_source 0 {vdd}
Vdn_source dn_source 0 0
Vdnb_source dnb_source 0 {vdd}
Ven_source en_source 0 0
Vband2_source band2_source 0 {floor(band/4)*vdd}
Vband1_source band1_source 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vband0_source band0_source 0 {(band-2*floor(band/2))*vdd}
Vpreset_source preset_source 0 PWL(0 0 {preset_at} 0 {preset_at+20p} {vdd})
Vmon2_source mon2_source 0 0
Vmon1_source mon1_source 0 {vdd}
Vmon0_source mon0_source 0 0

.ic v(vctrl)=0
.csparam stop_time={stop}
.csparam wait_end={preset_at+wait}
.options method=trap

.control
tran 1p $&stop_time 0 5p uic
meas tran level_at_wait find v(vctrl) at=$&wait_end
meas tran level_final avg v(vctrl) from=$&wait_end to=$&stop_time
wrdata preset.txt v(vctrl)
.endc
