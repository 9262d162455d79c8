* Preset switch, vctrl to a half-supply divider
.subckt gq_vctrl_preset vctrl preset vdd vss
Ngaten vctrl preset half vss nmos_rvt l=20n nfin=4 $ four fins, both sides are weak with vctrl near mid-rail
Ngatep vctrl presetb half vdd pmos_rvt l=20n nfin=4 $ same as the n side, leakage stays under 0.1 nA at ss
Ninvertp presetb preset vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate
Ninvertn presetb preset vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate
Rtop vdd half {10k*res_scale} $ 5 kohm Thevenin settles 0.7 pF within 3 mV in the 40 ns bias wait
Rbottom half vss {10k*res_scale} $ equal to Rtop for 0.5 VDD

* WIRE LOADS
Cwhalf half vss {0.15f*wire_scale}
Cwpresetb presetb vss {0.15f*wire_scale}
.ends gq_vctrl_preset
