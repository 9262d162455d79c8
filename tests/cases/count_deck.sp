* transistor count test deck
.include count_cells.sp
vdd vdd 0 0.7
xchain in out vdd 0 chain
xlast out end vdd 0 inverter
Ntop end end 0 0 nmos_rvt l=20n nfin=1
.end
