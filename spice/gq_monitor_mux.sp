* Monitor mux, duty and window levels to the comparator
.subckt gq_monitor_mux mon_sel2 mon_sel1 mon_sel0 dd_a dd_b dd_ref vbuf inp inn vdd vss

* SELECT INVERTERS
Nsel2p sel2_b mon_sel2 vdd vdd pmos_rvt l=20n nfin=1 $ static select, drives four gates
Nsel2n sel2_b mon_sel2 vss vss nmos_rvt l=20n nfin=1 $ static select, drives four gates
Nsel1p sel1_b mon_sel1 vdd vdd pmos_rvt l=20n nfin=1 $ drives four gates only
Nsel1n sel1_b mon_sel1 vss vss nmos_rvt l=20n nfin=1 $ drives four gates only
Nsel0p sel0_b mon_sel0 vdd vdd pmos_rvt l=20n nfin=1 $ static select, drives twelve gates
Nsel0n sel0_b mon_sel0 vss vss nmos_rvt l=20n nfin=1 $ static select, drives twelve gates

* WINDOW LEVELS
* The divider draws at most 1.5 uA from vbuf, a small share of the follower's output current.
* The ladder draws 3.5 uA from vdd and nothing from vbuf.
Rmid_bottom vbuf vmid {200k*res_scale}
Rmid_top vdd vmid {200k*res_scale}
Rladder_top vdd tap_loss_high {20k*res_scale} $ 0.1 VDD below the rail
Rladder_upper tap_loss_high tap_acquire_high {25k*res_scale} $ 0.125 VDD step to 0.775 VDD
Rladder_middle tap_acquire_high tap_acquire_low {30k*res_scale} $ 0.15 VDD step to 0.625 VDD
Rladder_lower tap_acquire_low tap_loss_low {5k*res_scale} $ 0.025 VDD step to 0.6 VDD
Rladder_bottom tap_loss_low vss {120k*res_scale} $ 0.6 VDD above ground

* LEVEL SOURCE RESISTANCE
* Each level reaches its gates through the resistance that brings its source to vmid's 100 kohm.
* The comparator's kickback then settles alike on both inputs. With the bare taps (18 to 48 kohm)
* the clocked comparator read the loss levels tens of millivolts off.
Rloss_high tap_loss_high loss_high {82k*res_scale} $ 100 kohm less 20k parallel 180k
Racquire_high tap_acquire_high acquire_high {65k*res_scale} $ 100 kohm less 45k parallel 155k
Racquire_low tap_acquire_low acquire_low {53k*res_scale} $ 100 kohm less 75k parallel 125k
Rloss_low tap_loss_low loss_low {52k*res_scale} $ 100 kohm less 80k parallel 120k

* DUTY PAIR SELECT
Nduty_an duty sel0_b dd_a vss nmos_rvt l=20n nfin=2 $ passes levels near VDD/2 with the p device
Nduty_ap duty mon_sel0 dd_a vdd pmos_rvt l=20n nfin=2 $ same as the n device
Nduty_bn duty mon_sel0 dd_b vss nmos_rvt l=20n nfin=2 $ same as the a gate
Nduty_bp duty sel0_b dd_b vdd pmos_rvt l=20n nfin=2 $ same as the a gate

* REFERENCE LEVEL
* dd_ref passes a copy of the duty select, one gate of each pair on, so both comparator
* inputs see two gates in series and the same junctions while duty is read. The
* kickback then splits alike and cancels at the comparator.
Nref_an ref sel0_b dd_ref vss nmos_rvt l=20n nfin=2 $ copy of the duty gates
Nref_ap ref mon_sel0 dd_ref vdd pmos_rvt l=20n nfin=2 $ copy of the duty gates
Nref_bn ref mon_sel0 dd_ref vss nmos_rvt l=20n nfin=2 $ copy of the duty gates
Nref_bp ref sel0_b dd_ref vdd pmos_rvt l=20n nfin=2 $ copy of the duty gates

* WINDOW EDGE SELECT
* mon_sel0 picks the edge within each pair and mon_sel2 picks the pair.
Nloss_lown loss sel0_b loss_low vss nmos_rvt l=20n nfin=2 $ same as the duty gates
Nloss_lowp loss mon_sel0 loss_low vdd pmos_rvt l=20n nfin=2 $ same as the duty gates
Nloss_highn loss mon_sel0 loss_high vss nmos_rvt l=20n nfin=2 $ p device passes 0.9 VDD
Nloss_highp loss sel0_b loss_high vdd pmos_rvt l=20n nfin=2 $ p device passes 0.9 VDD
Nacquire_lown acquisition sel0_b acquire_low vss nmos_rvt l=20n nfin=2 $ same as the duty gates
Nacquire_lowp acquisition mon_sel0 acquire_low vdd pmos_rvt l=20n nfin=2 $ same as the duty gates
Nacquire_highn acquisition mon_sel0 acquire_high vss nmos_rvt l=20n nfin=2 $ same as the duty gates
Nacquire_highp acquisition sel0_b acquire_high vdd pmos_rvt l=20n nfin=2 $ same as the duty gates
Nwindow_lossn window sel2_b loss vss nmos_rvt l=20n nfin=2 $ same as the duty gates
Nwindow_lossp window mon_sel2 loss vdd pmos_rvt l=20n nfin=2 $ same as the duty gates
Nwindow_acquiren window mon_sel2 acquisition vss nmos_rvt l=20n nfin=2 $ same as the duty gates
Nwindow_acquirep window sel2_b acquisition vdd pmos_rvt l=20n nfin=2 $ same as the duty gates

* MIDPOINT COPY
* vmid passes a copy of the edge select, so it sees the same three gates in series and the
* same junctions as the edge it is compared with.
Nmid_loss_lown mid_loss sel0_b vmid vss nmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_loss_lowp mid_loss mon_sel0 vmid vdd pmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_loss_highn mid_loss mon_sel0 vmid vss nmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_loss_highp mid_loss sel0_b vmid vdd pmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_acquire_lown mid_acquisition sel0_b vmid vss nmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_acquire_lowp mid_acquisition mon_sel0 vmid vdd pmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_acquire_highn mid_acquisition mon_sel0 vmid vss nmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_acquire_highp mid_acquisition sel0_b vmid vdd pmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_window_lossn mid_window sel2_b mid_loss vss nmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_window_lossp mid_window mon_sel2 mid_loss vdd pmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_window_acquiren mid_window mon_sel2 mid_acquisition vss nmos_rvt l=20n nfin=2 $ copy of the edge gates
Nmid_window_acquirep mid_window sel2_b mid_acquisition vdd pmos_rvt l=20n nfin=2 $ copy of the edge gates

* POSITIVE INPUT
Ninp_dutyn inp sel1_b duty vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninp_dutyp inp mon_sel1 duty vdd pmos_rvt l=20n nfin=2 $ same as the first level
Ninp_midn inp mon_sel1 mid_window vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninp_midp inp sel1_b mid_window vdd pmos_rvt l=20n nfin=2 $ same as the first level

* NEGATIVE INPUT
Ninn_refn inn sel1_b ref vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninn_refp inn mon_sel1 ref vdd pmos_rvt l=20n nfin=2 $ same as the first level
Ninn_windown inn mon_sel1 window vss nmos_rvt l=20n nfin=2 $ same as the first level
Ninn_windowp inn sel1_b window vdd pmos_rvt l=20n nfin=2 $ same as the first level

* WIRE LOADS
Cwsel2_b sel2_b vss {0.15f*wire_scale}
Cwsel1_b sel1_b vss {0.15f*wire_scale}
Cwsel0_b sel0_b vss {0.15f*wire_scale}
Cwvmid vmid vss {0.15f*wire_scale}
Cwtap_loss_high tap_loss_high vss {0.15f*wire_scale}
Cwtap_acquire_high tap_acquire_high vss {0.15f*wire_scale}
Cwtap_acquire_low tap_acquire_low vss {0.15f*wire_scale}
Cwtap_loss_low tap_loss_low vss {0.15f*wire_scale}
Cwloss_high loss_high vss {0.15f*wire_scale}
Cwacquire_high acquire_high vss {0.15f*wire_scale}
Cwacquire_low acquire_low vss {0.15f*wire_scale}
Cwloss_low loss_low vss {0.15f*wire_scale}
Cwduty duty vss {0.15f*wire_scale}
Cwref ref vss {0.15f*wire_scale}
Cwloss loss vss {0.15f*wire_scale}
Cwacquisition acquisition vss {0.15f*wire_scale}
Cwwindow window vss {0.15f*wire_scale}
Cwmid_loss mid_loss vss {0.15f*wire_scale}
Cwmid_acquisition mid_acquisition vss {0.15f*wire_scale}
Cwmid_window mid_window vss {0.15f*wire_scale}
.ends gq_monitor_mux
