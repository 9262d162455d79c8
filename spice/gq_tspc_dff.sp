* TSPC flop, rising edge, with output inverter
.subckt gq_tspc_dff d clk q qb vdd vss

* INPUT LATCH
Ninput_p1 input_stack d vdd vdd pmos_rvt l=20n nfin=2               $ falling d sets the setup time
Ninput_p2 input_latch clk input_stack vdd pmos_rvt l=20n nfin=2     $ falling d sets the setup time
Ninput_n input_latch d vss vss nmos_rvt l=20n nfin=1                $ weak, shortens the hold time

* PRECHARGE STAGE
Nprecharge_p precharge clk vdd vdd pmos_lvt l=20n nfin=2                    $ recharges in half a 5 GHz cycle
Nprecharge_n1 precharge input_latch precharge_stack vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nprecharge_n2 precharge_stack clk vss vss nmos_lvt l=20n nfin=3             $ fast evaluation, short hold

* OUTPUT LATCH
Noutput_p qb precharge vdd vdd pmos_lvt l=20n nfin=2                $ drives own d and the inverter
Noutput_n1 qb clk output_stack vss nmos_lvt l=20n nfin=1            $ weak, keeps the qb glitch small
Noutput_n2 output_stack precharge vss vss nmos_lvt l=20n nfin=1     $ weak, keeps the qb glitch small

* OUTPUT INVERTER
Nbuffer_p q qb vdd vdd pmos_rvt l=20n nfin=2                        $ clocks the next stage
Nbuffer_n q qb vss vss nmos_rvt l=20n nfin=2                        $ clocks the next stage

* WIRE LOADS
Cwinput_stack input_stack vss {0.15f*wire_scale}
Cwinput_latch input_latch vss {0.15f*wire_scale}
Cwprecharge precharge vss {0.15f*wire_scale}
Cwprecharge_stack precharge_stack vss {0.15f*wire_scale}
Cwoutput_stack output_stack vss {0.15f*wire_scale}
.ends gq_tspc_dff
