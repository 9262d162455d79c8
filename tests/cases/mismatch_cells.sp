* Cells for the mismatch writer's tests
.subckt test_leaf in out vdd vss width=1
Nleaf_p out in vdd vdd pmos_rvt l=20n nfin=4 $ 7.5 mV
Nleaf_n out in vss vss nmos_slvt l=40n nfin=16 nf=2 $ 1.875 mV
Cwout out vss {0.15f*wire_scale}
.ends test_leaf

.subckt test_parent in out vdd vss
Nhead_p mid in vdd
+ vdd pmos_lvt l=200n nfin=40 $ 0.75 mV, on a continued line
Nhead_n mid in vss vss nmos_lvt l=200n nfin=40
Xfirst mid inner vdd vss test_leaf width=2
Xsecond inner out vdd vss test_leaf
Rload out vss {10k*res_scale}
.ends test_parent
