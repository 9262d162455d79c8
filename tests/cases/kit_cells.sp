* kit buffer into kit inverter
.include header.spice
.include kit_cells.sp

vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 10p 10p 90p 200p)
xbuffer 0 vdd in middle BUFx2_ASAP7_75t_R
xinverter 0 vdd middle out INVx1_ASAP7_75t_R
cload out 0 {1f*cap_scale}

.option method=trap
.tran 1p 250p
.meas tran buffer_delay trig v(in) val={vdd/2} rise=1 targ v(middle) val={vdd/2} rise=1
.meas tran inverter_delay trig v(middle) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1

.end
