* Monitor mux, duty and window levels to the comparator
.subckt gq_monitor_mux mon_sel1 mon_sel0 dd_a dd_b dd_ref vbuf inp inn vdd vss

* SELECT INVERTERS
Nsel1p sel1_b mon_sel1 vdd vdd pmos_rvt l=20n nfin=1 $ drives four gates only
Nsel1n sel1_b mon_sel1 vss vss nmos_rvt l=20n nfin=1 $ drives four gates only
Nsel0p sel0_b mon_sel0 vdd vdd pmos_rvt l=20n nfin=1 $ static select, drives six gates
Nsel0n sel0_b mon_sel0 vss vss nmos_rvt l=20n nfin=1 $ static select, drives six gates

* WINDOW LEVELS
* The divider draws at most 1.5 uA from vbuf, a small share of the follower's output current.
Rmid_bottom vbuf vmid {200k*res_scale}
Rmid_top vdd vmid {200k*res_scale}
Rladder_top vdd ref90 {20k*res_scale}
Rladder_mid ref90 ref60 {60k*res_scale}
Rladder_bottom ref60 vss {120k*res_scale}

* DUTY PAIR SELECT
Nduty_an duty sel0_b dd_a vss nmos_rvt l=20n nfin=2 $ passes levels near VDD/2 with the p device
Nduty_ap duty mon_sel0 dd_a vdd pmos_rvt l=20n nfin=2 $ same as the n device
Nduty_bn duty mon_sel0 dd_b vss nmos_rvt l=20n nfin=2 $ same as the a gate
Nduty_bp duty sel0_b dd_b vdd pmos_rvt l=20n nfin=2 $ same as the a gate

* WINDOW EDGE SELECT
Nwindow_lown window sel0_b ref60 vss nmos_rvt l=20n nfin=2 $ same as the duty gates
Nwindow_lowp window mon_sel0 ref60 vdd pmos_rvt l=20n nfin=2 $ same as the duty gates
Nwindow_highn window mon_sel0 ref90 vss nmos_rvt l=20n nfin=2 $ p device passes 0.9 VDD
Nwindow_highp window sel0_b ref90 vdd pmos_rvt l=20n nfin=2 $ p device passes 0.9 VDD

* REFERENCE LEVEL
* dd_ref passes a copy of the duty select, one gate of each pair on, so both comparator
* inputs see two gates in series and the same junctions while duty is read. The
* kickback then splits alike and cancels at the comparator.
Nref_an ref sel0_b dd_ref vss nmos_rvt l=20n nfin=2 $ copy of the duty gates
Nref_ap ref mon_sel0 dd_ref vdd pmos_rvt l=20n nfin=2 $ copy of the duty gates
Nref_bn ref mon_sel0 dd_ref vss nmos_rvt l=20n nfin=2 $ copy of the duty gates
Nref_bp ref sel0_b dd_ref vdd pmos_rvt l=20n nfin=2 $ copy of the duty gates

* POSITIVE INPUT
Ninp_dutyn inp sel1_b duty vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninp_dutyp inp mon_sel1 duty vdd pmos_rvt l=20n nfin=2 $ same as the first level
Ninp_midn inp mon_sel1 vmid vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninp_midp inp sel1_b vmid vdd pmos_rvt l=20n nfin=2 $ same as the first level

* NEGATIVE INPUT
Ninn_refn inn sel1_b ref vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninn_refp inn mon_sel1 ref vdd pmos_rvt l=20n nfin=2 $ same as the first level
Ninn_windown inn mon_sel1 window vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninn_windowp inn sel1_b window vdd pmos_rvt l=20n nfin=2 $ same as the first level

* WIRE LOADS
Cwsel1_b sel1_b vss {0.15f*wire_scale}
Cwsel0_b sel0_b vss {0.15f*wire_scale}
Cwvmid vmid vss {0.15f*wire_scale}
Cwref90 ref90 vss {0.15f*wire_scale}
Cwref60 ref60 vss {0.15f*wire_scale}
Cwduty duty vss {0.15f*wire_scale}
Cwwindow window vss {0.15f*wire_scale}
Cwref ref vss {0.15f*wire_scale}
Cwinp inp vss {0.15f*wire_scale}
Cwinn inn vss {0.15f*wire_scale}
.ends gq_monitor_mux
