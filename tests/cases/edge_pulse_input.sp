* An edge pulse cell for the input-device parser: two n devices share the input, one p device
.subckt gq_edge_pulse in out vdd vss
Nin_p inb in vdd vdd pmos_rvt l=20n nfin=16 $ input
Nin_n1 inb in vss vss nmos_rvt l=20n nfin=8 $ input, first half
Nin_n2 inb in vss vss nmos_rvt l=40n nfin=2 nf=2 $ input, second half
Nlate_p late inb vdd vdd pmos_rvt l=40n nfin=1 $ not on the input
Cwinb inb vss {0.15f*wire_scale}
.ends gq_edge_pulse

.subckt gq_no_input a b vdd vss
Nother b a vss vss nmos_rvt l=20n nfin=1 $ gate on a
.ends gq_no_input

.subckt gq_odd_model in out vdd vss
Nodd out in vss vss resistor_model l=20n nfin=1 $ no n or p model
.ends gq_odd_model
