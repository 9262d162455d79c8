.subckt gq_edge_pulse in out vdd vss

* INPUT INVERTER
Nin_p inb in vdd vdd pmos_rvt l=20n nfin=2 $ tap load, matched on every tap
Nin_n inb in vss vss nmos_rvt l=20n nfin=2 $ tap load, matched on every tap

* PULSE WIDTH DELAY
* Only the rise of late ends a pulse, so the long pull-up alone sets the width.
Nlate_p late inb vdd vdd pmos_rvt l=40n nfin=1 $ long and narrow, sets the width
Nlate_n late inb vss vss nmos_rvt l=40n nfin=1 $ minimum, its edge is not timed

* NOR OUTPUT
Nnor_top pulse_mid late vdd vdd pmos_slvt l=20n nfin=4 $ series pull-up drives 9 to 11 set gate fins
Nnor_out out inb pulse_mid vdd pmos_slvt l=20n nfin=4 $ first to switch, next to the output
Nnor_hold out inb vss vss nmos_slvt l=20n nfin=1 $ holds out low between edges
Nnor_end out late vss vss nmos_slvt l=20n nfin=2 $ ends the pulse

* WIRE LOADS
Cwinb inb vss {0.15f*wire_scale}
Cwlate late vss {0.15f*wire_scale}
Cwpulse_mid pulse_mid vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
.ends gq_edge_pulse
