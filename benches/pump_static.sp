* gelid-quad charge pump currents and vbuf at static states in one band
*
* Included after the corner header, the cells, the parent gq_charge_pump and the kit cell
* BUFx2_ASAP7_75t_R. Every input is a held level through its kit buffer, and each state is
* one operating point. The pump's servo loops leave no DC sweep to continue from one point
* to the next at ff, so every point is solved on its own.

.param band=3
.param currents=1 $ 1 runs the up and dn currents at 0.2, 0.5 and 0.8 VDD
.param idle=0 $ 1 runs the idle points over 0.15 to 0.85 VDD and the disabled pump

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
Vforce vctrl 0 {0.5*vdd}

.csparam rail={vdd}
.csparam currents={currents}
.csparam idle={idle}
.csparam level_015={0.15*vdd}
.csparam level_02={0.2*vdd}
.csparam level_035={0.35*vdd}
.csparam level_05={0.5*vdd}
.csparam level_065={0.65*vdd}
.csparam level_08={0.8*vdd}
.csparam level_085={0.85*vdd}

.control
if currents > 0
* UP TO VCTRL
  alter vup_source dc = $&rail
  alter vupb_source dc = 0
  alter vforce dc = $&level_02
  op
  let up_02 = i(vforce)
  print up_02
  alter vforce dc = $&level_05
  op
  let up_05 = i(vforce)
  print up_05
  alter vforce dc = $&level_08
  op
  let up_08 = i(vforce)
  print up_08

* DOWN FROM VCTRL
  alter vup_source dc = 0
  alter vupb_source dc = $&rail
  alter vdn_source dc = $&rail
  alter vdnb_source dc = 0
  alter vforce dc = $&level_02
  op
  let dn_02 = i(vforce)
  print dn_02
  alter vforce dc = $&level_05
  op
  let dn_05 = i(vforce)
  print dn_05
  alter vforce dc = $&level_08
  op
  let dn_08 = i(vforce)
  print dn_08
  alter vdn_source dc = 0
  alter vdnb_source dc = $&rail
end

if idle > 0
* IDLE, BOTH CURRENTS ON VBUF
  alter vforce dc = $&level_015
  op
  let idle_015 = i(vforce)
  print idle_015
  let vbuf_015 = v(vbuf) - v(vctrl)
  print vbuf_015
  alter vforce dc = $&level_02
  op
  let idle_02 = i(vforce)
  print idle_02
  let vbuf_02 = v(vbuf) - v(vctrl)
  print vbuf_02
  alter vforce dc = $&level_035
  op
  let idle_035 = i(vforce)
  print idle_035
  let vbuf_035 = v(vbuf) - v(vctrl)
  print vbuf_035
  alter vforce dc = $&level_05
  op
  let idle_05 = i(vforce)
  print idle_05
  let vbuf_05 = v(vbuf) - v(vctrl)
  print vbuf_05
  alter vforce dc = $&level_065
  op
  let idle_065 = i(vforce)
  print idle_065
  let vbuf_065 = v(vbuf) - v(vctrl)
  print vbuf_065
  alter vforce dc = $&level_08
  op
  let idle_08 = i(vforce)
  print idle_08
  let vbuf_08 = v(vbuf) - v(vctrl)
  print vbuf_08
  alter vforce dc = $&level_085
  op
  let idle_085 = i(vforce)
  print idle_085
  let vbuf_085 = v(vbuf) - v(vctrl)
  print vbuf_085

* PUMP OFF WITH UP HELD HIGH
  alter vup_source dc = $&rail
  alter vupb_source dc = 0
  alter ven_source dc = 0
  alter vforce dc = $&level_05
  op
  let disabled = i(vforce)
  print disabled
end
.endc
