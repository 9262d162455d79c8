* gelid-quad quadrature bench: the pump, bias and mux copies at their operating point
* Included after the corner header, the cells, the parents, the seed's cell copies and the
* run's parameters (level, the band bits). The instances and their copies are those of the
* quadrature deck, with up and dn held low, so its transient can start from these nodes.

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
vvctrl vctrl 0 {level}
ven en 0 {vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* PUMP, BIAS AND MUX
xcp up upb dn dnb en band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump__cp
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias__bias
xmux vss vdd vss vss vss vss vbuf mux_p mux_n vdd vss gq_monitor_mux__mux

.control
op
print all
let iforce = i(vvctrl)
print iforce
.endc
