* Two inverters with the net between them left without its wire load
.subckt plain_stage in out vdd vss
Nfirst_p middle in vdd vdd pmos_rvt l=20n nfin=1
Nfirst_n middle in vss vss nmos_rvt l=20n nfin=1
Nsecond_p out middle vdd vdd pmos_rvt l=20n nfin=1
Nsecond_n out middle vss vss nmos_rvt l=20n nfin=1
.ends plain_stage

.subckt plain_top in out vdd vss
xstage in between vdd vss plain_stage
xlast between out vdd vss plain_stage
Cwin in vss {0.15f*wire_scale}
Cwbetween between vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
.ends plain_top
