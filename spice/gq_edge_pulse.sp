.subckt gq_edge_pulse in out vdd vss

* INPUT INVERTER
Nin_p inb in vdd vdd pmos_rvt l=20n nfin=16 $ 3.75 mV threshold sigma, the offset budget at tap slopes
Nin_n inb in vss vss nmos_rvt l=20n nfin=16 $ same area as the p side

* PULSE WIDTH DELAY
* Only the rise of late ends a pulse, so the long pull-up alone sets the width.
Nlate_p late inb vdd vdd pmos_rvt l=40n nfin=1 $ long and narrow, sets the width
Nlate_n late inb vss vss nmos_rvt l=20n nfin=2 $ resets late quickly after the input falls

* NOR OUTPUT
Nnor_top pulse_mid late vdd vdd pmos_slvt l=20n nfin=6 $ series pull-up drives the set gate and two reset gates
Nnor_out out inb pulse_mid vdd pmos_slvt l=20n nfin=6 $ first to switch, next to the output
Nnor_hold out inb vss vss nmos_slvt l=20n nfin=1 $ holds out low between edges
Nnor_end out late vss vss nmos_slvt l=20n nfin=3 $ ends the pulse

* WIRE LOADS
Cwinb inb vss {0.15f*wire_scale}
Cwlate late vss {0.15f*wire_scale}
Cwpulse_mid pulse_mid vss {0.15f*wire_scale}
.ends gq_edge_pulse
