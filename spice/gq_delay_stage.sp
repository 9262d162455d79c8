* Delay stage, two starved halves of opposite sense, each restored to full swing
.subckt gq_delay_stage in out vbn vbp band2 band1 band0 vdd vss
* A rising input falls mid1 on an n starving device and rises mid2 on a p one, and a falling
* input does the opposite, so n and p current and threshold errors cancel in the duty. The two
* halves must stay identical, down to the edge on link, which is why link carries a dummy
* inverter that stands in for the buffer, pulse converter and clock dummy on every tap.

* FIRST HALF
Nstarvep1 psource1 vbp vdd vdd pmos_lvt l=200n nfin=40 $ 400 units for matching, sized with the replica so vbp keeps headroom at 0.8 VDD
Nswitchp1 mid1 in psource1 vdd pmos_slvt l=20n nfin=12 $ several times the starving current, so starving sets the slope
Nswitchn1 mid1 in nsource1 vss nmos_slvt l=20n nfin=12 $ same as the p switch
Nstarven1 nsource1 vbn vss vss nmos_lvt l=200n nfin=40 $ 400 units, its current error is the second mismatch term after the restoring threshold
Nsnapp1 psource1 restore1 vdd vdd pmos_slvt l=20n nfin=6 $ finishes the rise of mid1 once restore1 has fallen
Nsnapn1 nsource1 restore1 vss vss nmos_slvt l=20n nfin=6 $ finishes the fall of mid1 once restore1 has risen
Xband1 mid1 band2 band1 band0 vdd vss gq_band_cap
Nrestorep1 restore1 mid1 vdd vdd pmos_slvt l=20n nfin=24 $ its threshold on the slow ramp sets the crossing, so area buys delay matching
Nrestoren1 restore1 mid1 vss vss nmos_slvt l=20n nfin=24 $ same as the p side
Ndrivep1 link restore1 vdd vdd pmos_slvt l=20n nfin=16 $ equal to the tap driver, link is loaded like a tap
Ndriven1 link restore1 vss vss nmos_slvt l=20n nfin=16 $ same as the p side
Nlinkloadp linkload link vdd vdd pmos_rvt l=20n nfin=24 $ trimmed so the link edge matches the tap edge at tt and ss
Nlinkloadn linkload link vss vss nmos_rvt l=20n nfin=24 $ same as the p side

* SECOND HALF
Nstarvep2 psource2 vbp vdd vdd pmos_lvt l=200n nfin=40 $ as in the first half
Nswitchp2 mid2 link psource2 vdd pmos_slvt l=20n nfin=12 $ as in the first half
Nswitchn2 mid2 link nsource2 vss nmos_slvt l=20n nfin=12 $ as in the first half
Nstarven2 nsource2 vbn vss vss nmos_lvt l=200n nfin=40 $ as in the first half
Nsnapp2 psource2 restore2 vdd vdd pmos_slvt l=20n nfin=6 $ as in the first half
Nsnapn2 nsource2 restore2 vss vss nmos_slvt l=20n nfin=6 $ as in the first half
Xband2 mid2 band2 band1 band0 vdd vss gq_band_cap
Nrestorep2 restore2 mid2 vdd vdd pmos_slvt l=20n nfin=24 $ as in the first half
Nrestoren2 restore2 mid2 vss vss nmos_slvt l=20n nfin=24 $ as in the first half
Ndrivep2 out restore2 vdd vdd pmos_slvt l=20n nfin=16 $ the tap carries a stage, a buffer, a pulse converter and a clock dummy
Ndriven2 out restore2 vss vss nmos_slvt l=20n nfin=16 $ same as the p side

* WIRE LOADS
Cwpsource1 psource1 vss {0.15f*wire_scale}
Cwnsource1 nsource1 vss {0.15f*wire_scale}
Cwmid1 mid1 vss {0.15f*wire_scale}
Cwrestore1 restore1 vss {0.15f*wire_scale}
Cwlink link vss {0.15f*wire_scale}
Cwlinkload linkload vss {0.15f*wire_scale}
Cwpsource2 psource2 vss {0.15f*wire_scale}
Cwnsource2 nsource2 vss {0.15f*wire_scale}
Cwmid2 mid2 vss {0.15f*wire_scale}
Cwrestore2 restore2 vss {0.15f*wire_scale}
.ends gq_delay_stage
