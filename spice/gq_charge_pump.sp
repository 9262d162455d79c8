.subckt gq_charge_pump up upb dn dnb en band2 band1 band0 vctrl vbuf bias vdd vss

* BIAS MIRROR
Nbias_diode bias bias vss vss nmos_rvt l=40n nfin=8          $ 1.25 uA per fin at 10 uA
Nbias_mirror pbias bias vss vss nmos_rvt l=40n nfin=8        $ copies the bias current 1:1
Npbias_diode pbias pbias vdd vdd pmos_rvt l=40n nfin=8       $ reference of eight leg units

* BAND LEGS
* Each leg is on while every band bit on its switches is low, so bands 0 to 7 carry 11, 10, 9,
* 8, 6, 5, 5 and 4 units, a unit less than a binary weighting in bands 4 and 5. Band 5 carries
* the fast corner near 5 GHz, where the bandwidth is highest. Band 0 keeps 11 units, since with
* 12 the pump's up and down currents part by over 1% at 0.8 VDD and ff.
* Switches sit at the sources, where they see the full supply, so rvt keeps the
* off legs from leaking at 125 C. Four fins a unit hold their drop near 2 mV.
Nsel_base leg_base vss vdd vdd pmos_rvt l=20n nfin=16        $ always on, matches the switched legs
Nsel_band2 leg_band2 band2 vdd vdd pmos_rvt l=20n nfin=16      $ four fins a leg unit
Nsel_band1 leg_band1 band1 vdd vdd pmos_rvt l=20n nfin=4       $ four fins a leg unit
Nsel_band0 leg_band0 band0 vdd vdd pmos_rvt l=20n nfin=4       $ four fins a leg unit
Nsel_band21_upper stack_band21 band2 vdd vdd pmos_rvt l=20n nfin=8 $ eight fins a unit, so the pair drops what one switch does
Nsel_band21_lower leg_band21 band1 stack_band21 vdd pmos_rvt l=20n nfin=8 $ as the upper switch
Nleg_base sink_ref pbias leg_base vdd pmos_rvt l=40n nfin=4  $ weight 4, always on
* An off leg's source would float between two off devices, and at -40 C its leakage is too
* small for the operating point to settle, so a small device holds it at vss instead. The paired
* leg's middle node is held by the bit of its upper switch, and its source by the lower one.
Npark_band2 leg_band2 band2 vss vss nmos_rvt l=20n nfin=1 $ rvt, so it leaks little into an on leg at 125 C
Npark_band1 leg_band1 band1 vss vss nmos_rvt l=20n nfin=1 $ as above
Npark_band0 leg_band0 band0 vss vss nmos_rvt l=20n nfin=1 $ as above
Npark_stack_band21 stack_band21 band2 vss vss nmos_rvt l=20n nfin=1 $ as above
Npark_band21 leg_band21 band1 vss vss nmos_rvt l=20n nfin=1 $ as above
Nleg_band2 sink_ref pbias leg_band2 vdd pmos_rvt l=40n nfin=4 $ weight 4
Nleg_band1 sink_ref pbias leg_band1 vdd pmos_rvt l=40n nfin=1 $ weight 1
Nleg_band0 sink_ref pbias leg_band0 vdd pmos_rvt l=40n nfin=1 $ weight 1
Nleg_band21 sink_ref pbias leg_band21 vdd pmos_rvt l=40n nfin=1 $ weight 1, on in bands 0 and 1
Nsink_ref sink_ref sink_ref vss vss nmos_rvt l=40n nfin=24   $ half of the down sink

* CURRENT SOURCES
* The up source is a mirror of the bias chain, so it follows vctrl and band at once,
* and the servo moves only a trim device beside it. A servo that sets the whole up
* current lags the bias while vctrl slews in acquisition and starves the up path.
Nsource_mirror source_ref sink_ref vss vss nmos_rvt l=40n nfin=24 $ copies the sink reference 1:1
Nsource_diode source_ref source_ref vdd vdd pmos_rvt l=40n nfin=24 $ p reference for the up source
Nsource_up up_node source_ref vdd vdd pmos_rvt l=40n nfin=16 nf=2 $ 2/3 of the down sink, so the trim can also take away
Ntrim_up up_node up_gate vdd vdd pmos_rvt l=40n nfin=12 nf=2 $ covers -33 to over +20% of the mirror share
Nsink_down down_node sink_ref vss vss nmos_rvt l=40n nfin=24 nf=2 $ twice the reference, weak inversion

* UP STEERING
* Each switch is a transmission gate, and the up and dn paths use the same pair of gates, so
* up, upb, dn and dnb each drive one n and one p gate. One device of each gate conducts
* through the handover at every vctrl level, where a single n or p switch would leave both
* sides of its pair off near one end of the window.
* The n side carries the small currents of the low end, so it is kept small, since its
* channel charge lands on vctrl with the same sign in both paths. The p side is sized for
* the largest current at the high end.
Nup_on_n up_steer up up_node vss nmos_slvt l=20n nfin=2 $ small, its channel charge sets the offset at 0.2 VDD
Nup_on_p up_steer upb up_node vdd pmos_slvt l=20n nfin=2 nf=2 $ carries 47 uA at 0.8 VDD at ff
Nup_enable vctrl en_b up_steer vdd pmos_slvt l=20n nfin=32 $ wide, its drop is copied below
Nup_off_n up_park upb up_node vss nmos_slvt l=20n nfin=2 $ as the on gate
Nup_off_p up_park up up_node vdd pmos_slvt l=20n nfin=2 nf=2 $ as the on gate
Nup_match vbuf vss up_park vdd pmos_slvt l=20n nfin=32 $ copies the enable drop
Nup_bypass vbuf en up_node vdd pmos_slvt l=20n nfin=2 $ pump off

* DOWN STEERING
Ndn_on_n down_steer dn down_node vss nmos_slvt l=20n nfin=2 $ as the up path
Ndn_on_p down_steer dnb down_node vdd pmos_slvt l=20n nfin=2 nf=2 $ as the up path
Ndn_enable vctrl en down_steer vss nmos_slvt l=20n nfin=32 $ wide, its drop is copied below
Ndn_off_n down_park dnb down_node vss nmos_slvt l=20n nfin=2 $ as the up path
Ndn_off_p down_park dn down_node vdd pmos_slvt l=20n nfin=2 nf=2 $ as the up path
Ndn_match vbuf vdd down_park vss nmos_slvt l=20n nfin=32 $ copies the enable drop
Ndn_bypass vbuf en_b down_node vss nmos_slvt l=20n nfin=2 $ pump off

* REPLICA BRANCH
* Half-size copy of one steered path, always on, with its middle node at replica. At half the
* current a one-fin n switch drops what the two-fin switch of the path drops, which a quarter
* copy cannot do with whole fins.
Nreplica_up replica_up source_ref vdd vdd pmos_rvt l=40n nfin=16 $ half of the up source
Nreplica_trim replica_up up_gate vdd vdd pmos_rvt l=40n nfin=12 $ half of the trim
Nreplica_up_on_n replica_up_steer vdd replica_up vss nmos_slvt l=20n nfin=1 $ half of the on gate
Nreplica_up_on_p replica_up_steer vss replica_up vdd pmos_slvt l=20n nfin=2 $ half of the on gate
Nreplica_up_enable replica vss replica_up_steer vdd pmos_slvt l=20n nfin=16 $ half of the enable
Nreplica_dn_enable replica vdd replica_dn_steer vss nmos_slvt l=20n nfin=16 $ half of the enable
Nreplica_dn_on_n replica_dn_steer vdd replica_down vss nmos_slvt l=20n nfin=1 $ half of the on gate
Nreplica_dn_on_p replica_dn_steer vss replica_down vdd pmos_slvt l=20n nfin=2 $ half of the on gate
Nreplica_down replica_down sink_ref vss vss nmos_rvt l=40n nfin=24 $ half of the down sink

* SERVO COMPENSATION
* The replica node alone has a gain near 50 at mid-window and under 1 at the
* ends, so a series RC there keeps the servo stable over the whole range. It
* returns to vbuf, not ground, so the replica node follows vctrl in acquisition
* without the trim having to charge it.
Rservo_zero replica servo_zero {30k*res_scale}
Cservo_zero servo_zero vbuf {8p*cap_scale}

* ENABLE
Nen_p en_b en vdd vdd pmos_rvt l=20n nfin=2 $ drives the two enable gates
Nen_n en_b en vss vss nmos_rvt l=20n nfin=2 $ drives the two enable gates

* SERVO AND FOLLOWER
Xservo replica vctrl up_gate bias pbias vdd vss gq_cp_amp cc=1p rz=9.5k
Xfollower vctrl vbuf vbuf bias pbias vdd vss gq_cp_amp cc=100f

* SWITCH NODE CAPACITORS
* Near either end of the window both gates of a pair are nearly off through the handover, and
* the node between the source and its switches would move far enough to change the current
* it carries. The hold capacitors keep that node still. The vbuf capacitor makes the parking
* side as stiff as vctrl at the switching edges, so each switch shares its charge alike on both.
Cup_hold up_node vss {10f*cap_scale}
Cdown_hold down_node vss {10f*cap_scale}
Cvbuf vbuf vss {100f*cap_scale}

* LOOP CAPACITOR
Cloop vctrl vss {340f*cap_scale} $ centres the bandwidth sweep from 3.2 to 5.0 GHz between 10 and 40 MHz with the lock inside the acquisition window, 10.1 MHz at ss and 38.0 MHz at ff

* WIRE LOADS
Cwpbias pbias vss {0.15f*wire_scale}
Cwleg_base leg_base vss {0.15f*wire_scale}
Cwleg_band2 leg_band2 vss {0.15f*wire_scale}
Cwleg_band1 leg_band1 vss {0.15f*wire_scale}
Cwleg_band0 leg_band0 vss {0.15f*wire_scale}
Cwleg_band21 leg_band21 vss {0.15f*wire_scale}
Cwstack_band21 stack_band21 vss {0.15f*wire_scale}
Cwsink_ref sink_ref vss {0.15f*wire_scale}
Cwup_node up_node vss {0.15f*wire_scale}
Cwsource_ref source_ref vss {0.15f*wire_scale}
Cwdown_node down_node vss {0.15f*wire_scale}
Cwup_steer up_steer vss {0.15f*wire_scale}
Cwdown_steer down_steer vss {0.15f*wire_scale}
Cwup_park up_park vss {0.15f*wire_scale}
Cwdown_park down_park vss {0.15f*wire_scale}
Cwreplica_up replica_up vss {0.15f*wire_scale}
Cwreplica_up_steer replica_up_steer vss {0.15f*wire_scale}
Cwreplica replica vss {0.15f*wire_scale}
Cwservo_zero servo_zero vss {0.15f*wire_scale}
Cwreplica_dn_steer replica_dn_steer vss {0.15f*wire_scale}
Cwreplica_down replica_down vss {0.15f*wire_scale}
Cwen_b en_b vss {0.15f*wire_scale}
Cwup_gate up_gate vss {0.15f*wire_scale}
.ends gq_charge_pump
