* gelid-quad charge pump circuit, shared by the pump decks
*
* The pump with its replica bias, the preset switch on vctrl and the monitor mux on vbuf,
* each input driven through a kit buffer from a node named after it with _source. The decks
* that include this file put the sources on those nodes, force vctrl through vforce and run.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpump vdd_pump 0 {vdd} $ the pump's own supply, for its power

* INPUT DRIVERS
* Each source reaches its buffer through 1 kohm, which keeps the buffer's input node, joined
* to the source by the kit's milliohm straps, from stalling the time step. It adds about
* 1 ps to edges of 15 to 20 ps.
Rup_input up_source up_input {1k*res_scale}
Xup_driver vss vdd up_input up BUFx2_ASAP7_75t_R
Rupb_input upb_source upb_input {1k*res_scale}
Xupb_driver vss vdd upb_input upb BUFx2_ASAP7_75t_R
Rdn_input dn_source dn_input {1k*res_scale}
Xdn_driver vss vdd dn_input dn BUFx2_ASAP7_75t_R
Rdnb_input dnb_source dnb_input {1k*res_scale}
Xdnb_driver vss vdd dnb_input dnb BUFx2_ASAP7_75t_R
Ren_input en_source en_input {1k*res_scale}
Xen_driver vss vdd en_input en BUFx2_ASAP7_75t_R
Rband2_input band2_source band2_input {1k*res_scale}
Xband2_driver vss vdd band2_input band2 BUFx2_ASAP7_75t_R
Rband1_input band1_source band1_input {1k*res_scale}
Xband1_driver vss vdd band1_input band1 BUFx2_ASAP7_75t_R
Rband0_input band0_source band0_input {1k*res_scale}
Xband0_driver vss vdd band0_input band0 BUFx2_ASAP7_75t_R
Rpreset_input preset_source preset_input {1k*res_scale}
Xpreset_driver vss vdd preset_input preset BUFx2_ASAP7_75t_R
Rmon2_input mon2_source mon2_input {1k*res_scale}
Xmon2_driver vss vdd mon2_input mon_sel2 BUFx2_ASAP7_75t_R
Rmon1_input mon1_source mon1_input {1k*res_scale}
Xmon1_driver vss vdd mon1_input mon_sel1 BUFx2_ASAP7_75t_R
Rmon0_input mon0_source mon0_input {1k*res_scale}
Xmon0_driver vss vdd mon0_input mon_sel0 BUFx2_ASAP7_75t_R

* PUMP, BIAS AND PRESET
xcp up upb dn dnb en band2 band1 band0 vctrl vbuf cp_bias vdd_pump vss gq_charge_pump
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpreset vctrl preset vdd vss gq_vctrl_preset

* MONITOR MUX
* The mux selects the window check, which joins vbuf's divider to the comparator input.
* The duty inputs are tied low, since only the vbuf side is under test.
xmux mon_sel2 mon_sel1 mon_sel0 vss vss vss vbuf mux_p mux_n vdd vss gq_monitor_mux

* WIRE LOADS
* The nets the core joins between these blocks carry the loads they carry there.
Cwup up vss {0.15f*wire_scale}
Cwupb upb vss {0.15f*wire_scale}
Cwdn dn vss {0.15f*wire_scale}
Cwdnb dnb vss {0.15f*wire_scale}
Cwen en vss {0.15f*wire_scale}
Cwband2 band2 vss {0.15f*wire_scale}
Cwband1 band1 vss {0.15f*wire_scale}
Cwband0 band0 vss {0.15f*wire_scale}
Cwpreset preset vss {0.15f*wire_scale}
Cwmon_sel2 mon_sel2 vss {0.15f*wire_scale}
Cwmon_sel1 mon_sel1 vss {0.15f*wire_scale}
Cwmon_sel0 mon_sel0 vss {0.15f*wire_scale}
Cwvctrl vctrl vss {0.15f*wire_scale}
Cwvbuf vbuf vss {0.15f*wire_scale}
Cwcp_bias cp_bias vss {0.15f*wire_scale}
Cwvbn vbn vss {0.15f*wire_scale}
Cwvbp vbp vss {0.15f*wire_scale}
Cwmux_p mux_p vss {0.15f*wire_scale}
Cwmux_n mux_n vss {0.15f*wire_scale}
