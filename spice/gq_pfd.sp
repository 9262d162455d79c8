.subckt gq_pfd ref fb en up upb dn dnb vdd vss

* EDGE PULSES
* Each input edge becomes a short pulse that sets a latch, and the AND of the two latches
* resets both, as in Phase Detector with Minimal Blind Zone and Reset Time for GSamples/s
* DLLs (Gholami), Section 3.
Xref_pulse ref ref_pulse vdd vss gq_edge_pulse
Xfb_pulse fb fb_pulse vdd vss gq_edge_pulse

* CLOCK LOAD MATCH
Xfb_clock fb vdd vss gq_clock_dummy

* ENABLE FLOP
* TSPC flop on the rise of ref_clock, which is the fall of ref, with hold = not en. The output
* glitches low at that edge only while en is low, when the latches are idle and the pump is off.
Nclock_p ref_clock ref vdd vdd pmos_rvt l=20n nfin=1 $ the only clock load on ref, copied on fb
Nclock_n ref_clock ref vss vss nmos_rvt l=20n nfin=1 $ the only clock load on ref, copied on fb
Nsample_p sample_mid en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en is slow
Nsample_clock sampled ref_clock sample_mid vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nsample_n sampled en vss vss nmos_rvt l=20n nfin=1 $ minimum, en is slow
Nprecharge evaluated ref_clock vdd vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nevaluate_n evaluated sampled evaluate_mid vss nmos_rvt l=20n nfin=1 $ minimum
Nevaluate_clock evaluate_mid ref_clock vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nhold_p hold evaluated vdd vdd pmos_rvt l=20n nfin=1 $ minimum, hold drives two gates
Nhold_clock hold ref_clock hold_mid vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nhold_n hold_mid evaluated vss vss nmos_rvt l=20n nfin=1 $ minimum

* RESET GATE
* reset_n falls when both latches are set or hold is high. It rises again only once both edge
* pulses have ended, so a latch whose pulse outlasts the reset cannot set a second time. While a
* pulse is high and neither path drives it, reset_n keeps its level on its own capacitance.
Nreset_up1 reset_n up_logic reset_mid1 vss nmos_slvt l=20n nfin=4 $ two stacks in swapped order load up_logic and dn_logic alike
Nreset_dn1 reset_mid1 dn_logic vss vss nmos_slvt l=20n nfin=4 $ two stacks in swapped order load up_logic and dn_logic alike
Nreset_dn2 reset_n dn_logic reset_mid2 vss nmos_slvt l=20n nfin=4 $ two stacks in swapped order load up_logic and dn_logic alike
Nreset_up2 reset_mid2 up_logic vss vss nmos_slvt l=20n nfin=4 $ two stacks in swapped order load up_logic and dn_logic alike
Nreset_hold reset_n hold vss vss nmos_rvt l=20n nfin=1 $ static path, not timed
Nrelease_hold release_top hold vdd vdd pmos_rvt l=20n nfin=2 $ release is not timed
Nrelease_ref1 release_mid1 ref_pulse release_top vdd pmos_slvt l=20n nfin=2 $ two chains in swapped order load both pulses alike
Nrelease_fb1 release_low fb_pulse release_mid1 vdd pmos_slvt l=20n nfin=2 $ two chains in swapped order load both pulses alike
Nrelease_fb2 release_mid2 fb_pulse release_top vdd pmos_slvt l=20n nfin=2 $ two chains in swapped order load both pulses alike
Nrelease_ref2 release_low ref_pulse release_mid2 vdd pmos_slvt l=20n nfin=2 $ two chains in swapped order load both pulses alike
Nrelease_up reset_n up_logic release_low vdd pmos_slvt l=20n nfin=2 $ release is not timed
Nrelease_dn reset_n dn_logic release_low vdd pmos_slvt l=20n nfin=2 $ release is not timed

* RESET NOR
* reset rises when both latches are set, from the complementary logic buffers and in step
* with the fall of reset_n, so the two latch nodes are pulled apart at once.
Nreset_nor_up1 reset_top1 upb_logic vdd vdd pmos_slvt l=20n nfin=4 $ two stacks in swapped order load upb_logic and dnb_logic alike
Nreset_nor_dn1 reset dnb_logic reset_top1 vdd pmos_slvt l=20n nfin=4 $ two stacks in swapped order load upb_logic and dnb_logic alike
Nreset_nor_dn2 reset_top2 dnb_logic vdd vdd pmos_slvt l=20n nfin=4 $ two stacks in swapped order load upb_logic and dnb_logic alike
Nreset_nor_up2 reset upb_logic reset_top2 vdd pmos_slvt l=20n nfin=4 $ two stacks in swapped order load upb_logic and dnb_logic alike
Nreset_nor_upn reset upb_logic vss vss nmos_slvt l=20n nfin=2 $ release of reset is not timed
Nreset_nor_dnn reset dnb_logic vss vss nmos_slvt l=20n nfin=2 $ release of reset is not timed

* SET ARMS
* Shared by both latches. They stay off while reset_n is low, so no latch sets again under a
* pulse that outlasts the reset.
Nset_arm set_ground reset_n vss vss nmos_slvt l=20n nfin=6 $ blocks every set while reset_n is low
Nlift_arm vdd reset_n lift_top vss nmos_slvt l=20n nfin=6 $ blocks every lift while reset_n is low

* UP LATCH
* Set and reset each push both nodes at once, so up_q and up_qb cross together and the
* buffered up and upb cross with little skew between them.
Nup_set up_qb ref_pulse set_ground vss nmos_slvt l=20n nfin=2 $ against the weak lift on up_q
Nup_lift lift_top ref_pulse up_q vss nmos_slvt l=20n nfin=16 $ source follower, wide to keep pace with the set
Nup_reset up_qb reset_n vdd vdd pmos_slvt l=20n nfin=6 $ pulls up_qb high with the reset
Nup_clear up_q reset vss vss nmos_slvt l=20n nfin=2 $ pulls up_q low with the reset
Nup_q_p up_q up_qb vdd vdd pmos_slvt l=20n nfin=1 $ keeper, set and reset override it
Nup_q_n up_q up_qb vss vss nmos_slvt l=20n nfin=1 $ keeper, set and reset override it
Nup_qb_p up_qb up_q vdd vdd pmos_slvt l=20n nfin=1 $ keeper, set and reset override it
Nup_qb_n up_qb up_q vss vss nmos_slvt l=20n nfin=1 $ keeper, set and reset override it

* DN LATCH
Ndn_set dn_qb fb_pulse set_ground vss nmos_slvt l=20n nfin=2 $ as the up latch
Ndn_lift lift_top fb_pulse dn_q vss nmos_slvt l=20n nfin=16 $ as the up latch
Ndn_reset dn_qb reset_n vdd vdd pmos_slvt l=20n nfin=6 $ as the up latch
Ndn_clear dn_q reset vss vss nmos_slvt l=20n nfin=2 $ as the up latch
Ndn_q_p dn_q dn_qb vdd vdd pmos_slvt l=20n nfin=1 $ as the up latch
Ndn_q_n dn_q dn_qb vss vss nmos_slvt l=20n nfin=1 $ as the up latch
Ndn_qb_p dn_qb dn_q vdd vdd pmos_slvt l=20n nfin=1 $ as the up latch
Ndn_qb_n dn_qb dn_q vss vss nmos_slvt l=20n nfin=1 $ as the up latch

* PUMP GATE BUFFERS
* Four identical two-inverter buffers, so the up and dn paths match in polarity, delay and
* load. Sharp edges at the switch gates keep the pump's handover short, which sets most of
* its charge offset.
Nup_pre_p up_pre up_q vdd vdd pmos_slvt l=20n nfin=2 $ fanout near four into the last stage
Nup_pre_n up_pre up_q vss vss nmos_slvt l=20n nfin=2 $ fanout near four into the last stage
Nup_drive_p up up_pre vdd vdd pmos_slvt l=20n nfin=8 $ drives one pump switch gate and its copy
Nup_drive_n up up_pre vss vss nmos_slvt l=20n nfin=6 $ drives one pump switch gate and its copy
Nupb_pre_p upb_pre up_qb vdd vdd pmos_slvt l=20n nfin=2 $ as the up buffer
Nupb_pre_n upb_pre up_qb vss vss nmos_slvt l=20n nfin=2 $ as the up buffer
Nupb_drive_p upb upb_pre vdd vdd pmos_slvt l=20n nfin=8 $ as the up buffer
Nupb_drive_n upb upb_pre vss vss nmos_slvt l=20n nfin=6 $ as the up buffer
Ndn_pre_p dn_pre dn_q vdd vdd pmos_slvt l=20n nfin=2 $ as the up buffer
Ndn_pre_n dn_pre dn_q vss vss nmos_slvt l=20n nfin=2 $ as the up buffer
Ndn_drive_p dn dn_pre vdd vdd pmos_slvt l=20n nfin=8 $ as the up buffer
Ndn_drive_n dn dn_pre vss vss nmos_slvt l=20n nfin=6 $ as the up buffer
Ndnb_pre_p dnb_pre dn_qb vdd vdd pmos_slvt l=20n nfin=2 $ as the up buffer
Ndnb_pre_n dnb_pre dn_qb vss vss nmos_slvt l=20n nfin=2 $ as the up buffer
Ndnb_drive_p dnb dnb_pre vdd vdd pmos_slvt l=20n nfin=8 $ as the up buffer
Ndnb_drive_n dnb dnb_pre vss vss nmos_slvt l=20n nfin=6 $ as the up buffer

* RESET LOGIC BUFFERS
* A second set of four inverters feeds the reset gate, so the latch nodes carry equal loads
* and the pump gates carry none of the reset logic.
Nup_logic_p up_logic up_qb vdd vdd pmos_slvt l=20n nfin=2 $ drives two reset stacks and one release gate
Nup_logic_n up_logic up_qb vss vss nmos_slvt l=20n nfin=2 $ drives two reset stacks and one release gate
Nupb_logic_p upb_logic up_q vdd vdd pmos_slvt l=20n nfin=2 $ as the up logic buffer
Nupb_logic_n upb_logic up_q vss vss nmos_slvt l=20n nfin=2 $ as the up logic buffer
Ndn_logic_p dn_logic dn_qb vdd vdd pmos_slvt l=20n nfin=2 $ as the up logic buffer
Ndn_logic_n dn_logic dn_qb vss vss nmos_slvt l=20n nfin=2 $ as the up logic buffer
Ndnb_logic_p dnb_logic dn_q vdd vdd pmos_slvt l=20n nfin=2 $ as the up logic buffer
Ndnb_logic_n dnb_logic dn_q vss vss nmos_slvt l=20n nfin=2 $ as the up logic buffer

* WIRE LOADS
Cwref_pulse ref_pulse vss {0.15f*wire_scale}
Cwfb_pulse fb_pulse vss {0.15f*wire_scale}
Cwref_clock ref_clock vss {0.15f*wire_scale}
Cwsample_mid sample_mid vss {0.15f*wire_scale}
Cwsampled sampled vss {0.15f*wire_scale}
Cwevaluated evaluated vss {0.15f*wire_scale}
Cwevaluate_mid evaluate_mid vss {0.15f*wire_scale}
Cwhold hold vss {0.15f*wire_scale}
Cwhold_mid hold_mid vss {0.15f*wire_scale}
Cwreset_n reset_n vss {0.15f*wire_scale}
Cwreset_mid1 reset_mid1 vss {0.15f*wire_scale}
Cwreset_mid2 reset_mid2 vss {0.15f*wire_scale}
Cwrelease_top release_top vss {0.15f*wire_scale}
Cwrelease_mid1 release_mid1 vss {0.15f*wire_scale}
Cwrelease_mid2 release_mid2 vss {0.15f*wire_scale}
Cwrelease_low release_low vss {0.15f*wire_scale}
Cwup_qb up_qb vss {0.15f*wire_scale}
Cwup_q up_q vss {0.15f*wire_scale}
Cwdn_qb dn_qb vss {0.15f*wire_scale}
Cwdn_q dn_q vss {0.15f*wire_scale}
Cwreset reset vss {0.15f*wire_scale}
Cwreset_top1 reset_top1 vss {0.15f*wire_scale}
Cwreset_top2 reset_top2 vss {0.15f*wire_scale}
Cwset_ground set_ground vss {0.15f*wire_scale}
Cwlift_top lift_top vss {0.15f*wire_scale}
Cwup_logic up_logic vss {0.15f*wire_scale}
Cwupb_logic upb_logic vss {0.15f*wire_scale}
Cwdn_logic dn_logic vss {0.15f*wire_scale}
Cwdnb_logic dnb_logic vss {0.15f*wire_scale}
Cwup_pre up_pre vss {0.15f*wire_scale}
Cwupb_pre upb_pre vss {0.15f*wire_scale}
Cwdn_pre dn_pre vss {0.15f*wire_scale}
Cwdnb_pre dnb_pre vss {0.15f*wire_scale}
.ends gq_pfd
