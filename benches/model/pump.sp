* gelid-quad pump up and down currents in one band over the vctrl window
* pump_setup.inc holds the corner, the blocks, the band, the vctrl points and the solver
* options; it is written for each run.
.include pump_setup.inc

* SUPPLIES AND CODES
vdd vdd 0 {vdd}
vss vss 0 0
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
ven en 0 {vdd}
vpreset preset 0 0

* PUMP SWITCHES
* Static logic levels through kit buffers, as the PFD's buffers hold them between edges.
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
xup_buffer vss vdd up_src up BUFx2_ASAP7_75t_R
xupb_buffer vss vdd upb_src upb BUFx2_ASAP7_75t_R
xdn_buffer vss vdd dn_src dn BUFx2_ASAP7_75t_R
xdnb_buffer vss vdd dnb_src dnb BUFx2_ASAP7_75t_R

* LOOP NODE
* vctrl is forced, and the current into the pump and every gate on the node flows
* through vforce.
vforce vctrl 0 dc {vctrl_low}
xpump up upb dn dnb en band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpreset vctrl preset vdd vss gq_vctrl_preset

* LOADS
* The monitor mux on vbuf. The line's stages only put gates on vbn and vbp, which
* draw no current, so they are left out.
vmid mid 0 {vdd/2}
xmux vss vss vss mid mid mid vbuf inp inn vdd vss gq_monitor_mux

.csparam vctrl_low={vctrl_low}
.csparam vctrl_step={vctrl_step}
.csparam vctrl_high={vctrl_low+(vctrl_points-0.9)*vctrl_step}
.csparam vctrl_points={vctrl_points}
.csparam high={vdd}

.control
* CURRENTS
* Each state is one DC sweep over the vctrl points, so every point starts from the last.
alter vup dc = high
alter vupb dc = 0
dc vforce $&vctrl_low $&vctrl_high $&vctrl_step
let current = i(vforce)
let sweep = v(vctrl)
let k = 0
while k < vctrl_points
  let value = current[k]
  let level = sweep[k]
  echo "pump_up $&k $&level $&value" >> pump.txt
  let k = k + 1
end
alter vup dc = 0
alter vupb dc = high
alter vdn dc = high
alter vdnb dc = 0
dc vforce $&vctrl_low $&vctrl_high $&vctrl_step
let current = i(vforce)
let sweep = v(vctrl)
let k = 0
while k < vctrl_points
  let value = current[k]
  let level = sweep[k]
  echo "pump_down $&k $&level $&value" >> pump.txt
  let k = k + 1
end
.endc
.end
