* gelid-quad charge pump at one static state
*
* Included after the corner header, the cells, the parent gq_charge_pump and the kit cell
* BUFx2_ASAP7_75t_R. Every input is a held level through its kit buffer, so the operating
* point is found directly. The bench sets the state below for each run.

.param level={0.5*vdd} $ vctrl in volts
.param up_on=0 dn_on=0 enable=1 band=3

.include pump_circuit.sp

* HELD INPUTS
Vup_source up_source 0 {up_on*vdd}
Vupb_source upb_source 0 {(1-up_on)*vdd}
Vdn_source dn_source 0 {dn_on*vdd}
Vdnb_source dnb_source 0 {(1-dn_on)*vdd}
Ven_source en_source 0 {enable*vdd}
Vband2_source band2_source 0 {floor(band/4)*vdd}
Vband1_source band1_source 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vband0_source band0_source 0 {(band-2*floor(band/2))*vdd}
Vpreset_source preset_source 0 0
Vmon2_source mon2_source 0 0
Vmon1_source mon1_source 0 {vdd}
Vmon0_source mon0_source 0 0

* LOOP NODE
Vforce vctrl 0 {level}

.control
op
print all
let iforce = i(vforce)
print iforce
.endc
