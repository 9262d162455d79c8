* Preset switch, vctrl to 0.8 VDD from a divider that is off in lock
.subckt gq_vctrl_preset vctrl preset vdd vss

* PRESET LEVEL
* Both ends of the divider are switched, so it draws no current while preset is low and the
* level node then floats toward vctrl, which keeps the leakage of the off gate into vctrl small.
* The switches add about 1 kohm at the head and 2 kohm at the foot to the 4:1 ratio.
Nhead head presetb vdd vdd pmos_rvt l=20n nfin=8 $ about 1 kohm on, part of the ratio
Rtop head level {7k*res_scale} $ 6.4 kohm Thevenin with the switches settles the loop node within the 40 ns bias wait
Rbottom level foot {30k*res_scale} $ with both switches, 0.8 VDD at level
Nfoot foot preset vss vss nmos_rvt l=20n nfin=4 $ about 2 kohm on, part of the ratio

* GATE
Ngaten vctrl preset level vss nmos_rvt l=40n nfin=4 $ both sides of the gate conduct at 0.8 VDD
Ngatep vctrl presetb level vdd pmos_rvt l=40n nfin=4 $ carries most of the current near 0.8 VDD
Ninvertp presetb preset vdd vdd pmos_rvt l=20n nfin=2 $ drives two gates
Ninvertn presetb preset vss vss nmos_rvt l=20n nfin=2 $ drives two gates

* WIRE LOADS
Cwhead head vss {0.15f*wire_scale}
Cwlevel level vss {0.15f*wire_scale}
Cwfoot foot vss {0.15f*wire_scale}
Cwpresetb presetb vss {0.15f*wire_scale}
.ends gq_vctrl_preset
