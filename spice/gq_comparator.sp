* Clocked StrongARM comparator with set-reset output latch
.subckt gq_comparator inp inn clk q vdd vss

* INPUT PAIR AND TAIL
* The pair is slvt. As lvt it sat below threshold at a mid-rail input at slow devices and
* -40 C, and the comparator took 1.1 to 1.4 ns to decide, against ck_div's high phase of
* 0.8 ns at 5 GHz. slvt brings that to about 0.7 ns and raises the offset sigma by a tenth.
Ntail tail clk vss vss nmos_lvt l=20n nfin=16                   $ fast integration start, shared by both sides
Ninput_p drain_p inp tail vss nmos_slvt l=120n nfin=20 nf=40    $ 4800 units, 0.31 mV of the 0.5 mV sigma
Ninput_n drain_n inn tail vss nmos_slvt l=120n nfin=20 nf=40    $ 4800 units, 0.31 mV of the 0.5 mV sigma

* LATCH
* The latch devices are long so their mismatch stays under a quarter of the input
* pair's after division by the pair gain. rvt on the p side delays its turn-on.
Nlatch_np latch_p latch_n drain_p vss nmos_lvt l=80n nfin=10 nf=16  $ 640 units, about 0.25 mV at the input
Nlatch_nn latch_n latch_p drain_n vss nmos_lvt l=80n nfin=10 nf=16  $ 640 units, about 0.25 mV at the input
Nlatch_pp latch_p latch_n vdd vdd pmos_rvt l=80n nfin=8 nf=16       $ 512 units, about 0.2 mV at the input
Nlatch_pn latch_n latch_p vdd vdd pmos_rvt l=80n nfin=8 nf=16       $ 512 units, about 0.2 mV at the input

* RESET
Nreset_lp latch_p clk vdd vdd pmos_lvt l=20n nfin=4            $ restores latch nodes in half a cycle
Nreset_ln latch_n clk vdd vdd pmos_lvt l=20n nfin=4            $ restores latch nodes in half a cycle
Nreset_dp drain_p clk vdd vdd pmos_lvt l=20n nfin=8            $ clears pair drains, no memory
Nreset_dn drain_n clk vdd vdd pmos_lvt l=20n nfin=8            $ clears pair drains, no memory

* SR LATCH
Nset_p1 q latch_p vdd vdd pmos_rvt l=20n nfin=2                $ drives one logic flop
Nset_p2 q qb vdd vdd pmos_rvt l=20n nfin=2                     $ drives one logic flop
Nset_n1 set_mid latch_p vss vss nmos_rvt l=20n nfin=2          $ drives one logic flop
Nset_n2 q qb set_mid vss nmos_rvt l=20n nfin=2                 $ drives one logic flop
Nclear_p1 qb latch_n vdd vdd pmos_rvt l=20n nfin=2             $ mirror of the q nand
Nclear_p2 qb q vdd vdd pmos_rvt l=20n nfin=2                   $ mirror of the q nand
Nclear_n1 clear_mid latch_n vss vss nmos_rvt l=20n nfin=2      $ mirror of the q nand
Nclear_n2 qb q clear_mid vss nmos_rvt l=20n nfin=2             $ mirror of the q nand

* WIRE LOADS
Cwtail tail vss {0.15f*wire_scale}
Cwdrain_p drain_p vss {0.15f*wire_scale}
Cwdrain_n drain_n vss {0.15f*wire_scale}
Cwlatch_p latch_p vss {0.15f*wire_scale}
Cwlatch_n latch_n vss {0.15f*wire_scale}
Cwset_mid set_mid vss {0.15f*wire_scale}
Cwclear_mid clear_mid vss {0.15f*wire_scale}
Cwqb qb vss {0.15f*wire_scale}
.ends gq_comparator
