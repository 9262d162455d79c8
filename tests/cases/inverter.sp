* asap7 inverter for the runner tests
.include header.spice

* SUPPLY AND INPUT
vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 10p 10p 90p 200p)

* INVERTER
Npulldown out in 0 0 nmos_rvt l=20n nfin=3 $ as the kit INVx1
Npullup out in vdd vdd pmos_rvt l=20n nfin=3 $ as the kit INVx1
cload out 0 {1f*cap_scale}

.option method=trap
.tran 1p 400p
.meas tran fall_delay trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1
.meas tran rise_delay trig v(in) val={vdd/2} fall=1 targ v(out) val={vdd/2} rise=1
.meas tran supply_current avg i(vsupply) from=100p to=300p

.control
run
wrdata inverter.txt v(in) v(out) i(vsupply)
.endc

.end
