* An inverter pair that loads its own output, which its parent loads again
.subckt port_stage in out vdd vss
Nfirst_p middle in vdd vdd pmos_rvt l=20n nfin=1
Nfirst_n middle in vss vss nmos_rvt l=20n nfin=1
Nsecond_p out middle vdd vdd pmos_rvt l=20n nfin=1
Nsecond_n out middle vss vss nmos_rvt l=20n nfin=1
Cwmiddle middle vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
.ends port_stage

.subckt port_top in out vdd vss
xstage in out vdd vss port_stage
Cwin in vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
.ends port_top
