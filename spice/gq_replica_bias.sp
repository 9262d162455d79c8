* Replica bias, vctrl to equal n and p starving currents
.subckt gq_replica_bias vctrl en vbn vbp cp_bias vdd vss

* VOLTAGE TO CURRENT
Ndiodep vbp vbp vdd vdd pmos_rvt l=40n nfin=18 $ half a starving device, so each inverter carries twice its current
Nfloor vbp en tail vss nmos_rvt l=40n nfin=4 $ floor current, sets the slow end of the window
Nrise vbp vctrl tail vss nmos_slvt l=40n nfin=3 $ adds current as vctrl rises, low threshold to act from 0.2 VDD
Nfall vbp vctrl vdd vdd pmos_slvt l=40n nfin=2 $ removes current at low vctrl, evens the gain over the window
Nenable tail en vss vss nmos_rvt l=20n nfin=16 $ wide so its drop stays small

* N SIDE REPLICA
Nmirrorp vbn vbp vdd vdd pmos_rvt l=40n nfin=18 $ equal to the p diode
Ndioden vbn vbn vss vss nmos_rvt l=40n nfin=17 $ one fin under the p diode evens the n and p starving currents

* PUMP BIAS
Npump cp_bias vbp vdd vdd pmos_rvt l=40n nfin=2 $ 2 against 36 fins, 1/18 of one starving current

* DISABLE
Nrelease vbp en vdd vdd pmos_rvt l=20n nfin=2 $ holds vbp at vdd while en is low
Nhold vbn vbp vss vss nmos_sram l=100n nfin=1 $ holds vbn at vss once vbp is released, long sram device draws under 0.1% in use

* START-UP
Nsensep kick vbn vdd vdd pmos_rvt l=40n nfin=1 $ weak, so kick rises only with vbn near vss
Nsensen kick vbn vss vss nmos_rvt l=20n nfin=2 $ strong against the weak p side
Nkick vbp kick tail vss nmos_rvt l=20n nfin=2 $ pulls vbp down until current flows

* WIRE LOADS
Cwvbp vbp vss {0.15f*wire_scale}
Cwvbn vbn vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwkick kick vss {0.15f*wire_scale}
Cwcp_bias cp_bias vss {0.15f*wire_scale}
.ends gq_replica_bias
