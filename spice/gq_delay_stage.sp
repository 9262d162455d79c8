* Current-starved delay stage, two inverters with a band bank on each net
.subckt gq_delay_stage in out vbn vbp band2 band1 band0 vdd vss

* FIRST INVERTER
Nstarvep1 psource1 vbp vdd vdd pmos_rvt l=40n nfin=36 $ double length, 72 units for matching, twice the bias diode
Nswitchp1 mid in psource1 vdd pmos_rvt l=20n nfin=40 $ several times the starving current, so starving sets the slope
Nswitchn1 mid in nsource1 vss nmos_rvt l=20n nfin=40 $ same as the p switch, ASAP7 n and p are near equal
Nstarven1 nsource1 vbn vss vss nmos_rvt l=40n nfin=36 $ same as the p starving device, set by vbn

* SECOND INVERTER
Nstarvep2 psource2 vbp vdd vdd pmos_rvt l=40n nfin=36 $ as in the first inverter
Nswitchp2 out mid psource2 vdd pmos_rvt l=20n nfin=40 $ as in the first inverter
Nswitchn2 out mid nsource2 vss nmos_rvt l=20n nfin=40 $ as in the first inverter
Nstarven2 nsource2 vbn vss vss nmos_rvt l=40n nfin=36 $ as in the first inverter

* BAND BANK
Xbandmid2 mid band2 vdd vss gq_band_cap weight=4
Xbandmid1 mid band1 vdd vss gq_band_cap weight=2
Xbandmid0 mid band0 vdd vss gq_band_cap weight=1
Xbandout2 out band2 vdd vss gq_band_cap weight=4
Xbandout1 out band1 vdd vss gq_band_cap weight=2
Xbandout0 out band0 vdd vss gq_band_cap weight=1

* WIRE LOADS
Cwmid mid vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
Cwpsource1 psource1 vss {0.15f*wire_scale}
Cwnsource1 nsource1 vss {0.15f*wire_scale}
Cwpsource2 psource2 vss {0.15f*wire_scale}
Cwnsource2 nsource2 vss {0.15f*wire_scale}
.ends gq_delay_stage
