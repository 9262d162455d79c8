* Replica bias, vctrl to equal n and p starving currents
.subckt gq_replica_bias vctrl en vbn vbp cp_bias vdd vss

* VOLTAGE TO CURRENT
* The floor sets the slow end of the window and the rise device the fast end. Their ratio
* keeps the starving current at 0.8 VDD under about twice that at 0.2 VDD at every corner, so
* no band spans a delay ratio of 2, and a lock in the band below the searched one cannot be
* pulled onto a harmonic.
Ndiodep vbp vbp vdd vdd pmos_lvt l=200n nfin=80 $ two p starving devices, its gm sets the vbp pole
Nfloor vbp en tail vss nmos_rvt l=100n nfin=12 $ floor current, about half the current at 0.8 VDD
Nrise vbp vctrl tail vss nmos_slvt l=40n nfin=22 $ adds current as vctrl rises, low threshold to act from 0.2 VDD
Nenable tail en vss vss nmos_rvt l=20n nfin=48 $ wide so its drop stays small

* N SIDE REPLICA
* The mirror runs with little drain headroom at 0.8 VDD, so it is made a ninth wider than the
* p diode to keep the n starving current equal to the p one there.
Nmirrorp vbn vbp vdd vdd pmos_lvt l=200n nfin=90 $ the p diode plus a ninth for its low headroom at the fast end
Ndioden vbn vbn vss vss nmos_lvt l=200n nfin=80 $ two n starving devices

* DECOUPLING
* Every switch that turns on kicks the shared gates through its starving device, and the ripple
* moves the edges of the stages that are mid-ramp at that moment, a little differently at each
* position along the line. At 40 fF the first stage walked -0.34% of duty at ss (band 3, D 1.22 T),
* and at 200 fF the worst stage walks 0.14%. The vbn pole falls to about 340 MHz at ss.
Cdecoupp vbp vdd {200f*cap_scale}
Cdecoupn vbn vss {200f*cap_scale}

* PUMP BIAS
Npump cp_bias vbp vdd vdd pmos_lvt l=200n nfin=4 $ a tenth of one starving current

* DISABLE
Nrelease vbp en vdd vdd pmos_rvt l=20n nfin=4 $ holds vbp at vdd while en is low
Nhold vbn vbp vss vss nmos_sram l=100n nfin=1 $ holds vbn at vss once vbp is released, long sram device draws under 0.1% in use

* START-UP
Nsensep kick vbn vdd vdd pmos_rvt l=40n nfin=1 $ weak, so kick rises only with vbn near vss
Nsensen kick vbn vss vss nmos_rvt l=20n nfin=2 $ strong against the weak p side
Nkick vbp kick tail vss nmos_rvt l=20n nfin=2 $ pulls vbp down until current flows

* WIRE LOADS
Cwtail tail vss {0.15f*wire_scale}
Cwkick kick vss {0.15f*wire_scale}
.ends gq_replica_bias
