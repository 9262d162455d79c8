* A subcircuit cut off before its .ends
.subckt cut_stage in out vdd vss
Nfirst_p out in vdd vdd pmos_rvt l=20n nfin=1
Nfirst_n out in vss vss nmos_rvt l=20n nfin=1
Cwout out vss {0.15f*wire_scale}
