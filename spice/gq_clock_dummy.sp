.subckt gq_clock_dummy in vdd vss

* CLOCK INVERTER COPY
Nclock_p clock in vdd vdd pmos_rvt l=20n nfin=1 $ copy of the enable flop's clock inverter in gq_pfd
Nclock_n clock in vss vss nmos_rvt l=20n nfin=1 $ copy of the enable flop's clock inverter in gq_pfd

* FLOP CLOCK GATES
* The four one-fin gates that the enable flop hangs on its clock inverter.
Nload_sample vdd clock vdd vdd pmos_rvt l=20n nfin=1 $ as the flop's sample clock gate
Nload_precharge vdd clock vdd vdd pmos_rvt l=20n nfin=1 $ as the flop's precharge gate
Nload_evaluate vss clock vss vss nmos_rvt l=20n nfin=1 $ as the flop's evaluate clock gate
Nload_hold vss clock vss vss nmos_rvt l=20n nfin=1 $ as the flop's output clock gate

* WIRE LOADS
Cwclock clock vss {0.15f*wire_scale}
.ends gq_clock_dummy
