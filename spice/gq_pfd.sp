.subckt gq_pfd ref fb en up upb dn dnb vdd vss

* EDGE PULSES
Xref_pulse ref ref_pulse vdd vss gq_edge_pulse
Xfb_pulse fb fb_pulse vdd vss gq_edge_pulse

* INPUT MATCH
* ref also clocks the enable flop (two n and two p gate fins), so fb carries an inverter of the same fins.
Ndummy_p fb_dummy fb vdd vdd pmos_rvt l=20n nfin=2 $ matches the p clock gates on ref
Ndummy_n fb_dummy fb vss vss nmos_rvt l=20n nfin=2 $ matches the n clock gates on ref

* ENABLE FLOP
* TSPC flop on the falling edge of ref, with hold = not en. Its one glitch is a short high
* on hold at that edge while enabled, which only resets latches that are idle then.
Nsample_p sampled en vdd vdd pmos_rvt l=20n nfin=1 $ slow path, minimum
Nsample_clock sampled ref sample_mid vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nsample_n sample_mid en vss vss nmos_rvt l=20n nfin=1 $ slow path, minimum
Nevaluate_clock evaluate_mid ref vdd vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nevaluate_p evaluated sampled evaluate_mid vdd pmos_rvt l=20n nfin=1 $ slow path, minimum
Nevaluate_n evaluated ref vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nhold_clock hold_mid ref vdd vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nhold_p hold evaluated hold_mid vdd pmos_rvt l=20n nfin=1 $ slow path, minimum
Nhold_n hold evaluated vss vss nmos_rvt l=20n nfin=1 $ slow path, minimum

* RESET GATE
* reset_n = not (up and dn or hold)
Nreset_up reset_n up reset_mid vss nmos_slvt l=20n nfin=4 $ fast fall starts the reset
Nreset_dn reset_mid dn vss vss nmos_slvt l=20n nfin=4 $ fast fall starts the reset
Nreset_hold reset_n hold vss vss nmos_rvt l=20n nfin=1 $ static path
Nrelease_hold reset_pull hold vdd vdd pmos_rvt l=20n nfin=2 $ series with the release pair
Nrelease_up reset_n up reset_pull vdd pmos_slvt l=20n nfin=2 $ release only, not timed
Nrelease_dn reset_n dn reset_pull vdd pmos_slvt l=20n nfin=2 $ release only, not timed

* SET GATE
Nset_gate set_ground reset_n vss vss nmos_slvt l=20n nfin=4 $ light load on reset_n, blocks set during reset and hold

* UP LATCH
* Set and reset each push both nodes at once, so upb and up cross together. While en is
* low the assist still lifts up to about 0.3 V at each ref pulse, which the pump, off as well, ignores.
Nup_set upb ref_pulse set_ground vss nmos_slvt l=20n nfin=4 $ beats the weak upb driver within the pulse
Nup_assist vdd ref_pulse up vss nmos_slvt l=20n nfin=5 $ lifts up with the set
Nup_reset upb reset_n vdd vdd pmos_slvt l=20n nfin=3 $ fast reset of upb
Nup_clear vss reset_n up vdd pmos_slvt l=20n nfin=4 $ pulls up down with the reset
Nup_drive_p up upb vdd vdd pmos_slvt l=20n nfin=2 $ drives two pump gates
Nup_drive_n up upb vss vss nmos_slvt l=20n nfin=2 $ drives two pump gates
Nupb_drive_p upb up vdd vdd pmos_slvt l=20n nfin=1 $ holds upb, set and reset move it
Nupb_drive_n upb up vss vss nmos_slvt l=20n nfin=1 $ holds upb, set and reset move it

* DN LATCH
* The pump's n switch gates load dnb more than its p gates load upb at the start of a set,
* so the dn set devices are one fin wider. This centres the offset at the three corners.
Ndn_set dnb fb_pulse set_ground vss nmos_slvt l=20n nfin=5 $ one fin over up, for the n gate load
Ndn_assist vdd fb_pulse dn vss nmos_slvt l=20n nfin=6 $ one fin over up, for the n gate load
Ndn_reset dnb reset_n vdd vdd pmos_slvt l=20n nfin=3 $ fast reset of dnb
Ndn_clear vss reset_n dn vdd pmos_slvt l=20n nfin=4 $ pulls dn down with the reset
Ndn_drive_p dn dnb vdd vdd pmos_slvt l=20n nfin=2 $ drives two pump gates
Ndn_drive_n dn dnb vss vss nmos_slvt l=20n nfin=2 $ drives two pump gates
Ndnb_drive_p dnb dn vdd vdd pmos_slvt l=20n nfin=1 $ holds dnb, set and reset move it
Ndnb_drive_n dnb dn vss vss nmos_slvt l=20n nfin=1 $ holds dnb, set and reset move it

* WIRE LOADS
Cwref_pulse ref_pulse vss {0.15f*wire_scale}
Cwfb_pulse fb_pulse vss {0.15f*wire_scale}
Cwfb_dummy fb_dummy vss {0.15f*wire_scale}
Cwsampled sampled vss {0.15f*wire_scale}
Cwsample_mid sample_mid vss {0.15f*wire_scale}
Cwevaluated evaluated vss {0.15f*wire_scale}
Cwevaluate_mid evaluate_mid vss {0.15f*wire_scale}
Cwhold hold vss {0.15f*wire_scale}
Cwhold_mid hold_mid vss {0.15f*wire_scale}
Cwreset_n reset_n vss {0.15f*wire_scale}
Cwreset_mid reset_mid vss {0.15f*wire_scale}
Cwreset_pull reset_pull vss {0.15f*wire_scale}
Cwset_ground set_ground vss {0.15f*wire_scale}
Cwup up vss {0.15f*wire_scale}
Cwupb upb vss {0.15f*wire_scale}
Cwdn dn vss {0.15f*wire_scale}
Cwdnb dnb vss {0.15f*wire_scale}
.ends gq_pfd
