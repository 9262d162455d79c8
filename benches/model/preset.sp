* gelid-quad loop node level with preset high
* preset_setup.inc holds the corner, the blocks and the solver options; it is written for
* each run.
.include preset_setup.inc

* SUPPLIES AND CODES
* As in the bias wait: preset high and the pump off, with vctrl left to them.
vdd vdd 0 {vdd}
vss vss 0 0
vpreset preset 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* LOOP NODE
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump up upb dn dnb vss vss vss vss vctrl vbuf cp_bias vdd vss gq_charge_pump
xpreset vctrl preset vdd vss gq_vctrl_preset
vmid mid 0 {vdd/2}
xmux vss vss vss mid mid mid vbuf inp inn vdd vss gq_monitor_mux

.control
op
let preset_level = v(vctrl)
echo "preset_level $&preset_level" >> preset.txt
.endc
.end
