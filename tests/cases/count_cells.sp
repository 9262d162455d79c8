* cells for the transistor count test
.subckt inverter in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2
Nn out in vss vss nmos_rvt l=20n nfin=2
.ends inverter
.subckt buffer in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss
+ inverter
Cw mid vss 0.15f
.ends buffer
.subckt chain in out vdd vss
xa in a vdd vss buffer
xb a out vdd vss buffer
Nload out out vss vss nmos_rvt l=20n nfin=1
.ends chain
