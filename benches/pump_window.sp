* gelid-quad monitor mux window levels against vctrl through the pump's follower
*
* Included after the corner header, the cells, the parent gq_charge_pump and the kit cell
* BUFx2_ASAP7_75t_R. The pump idles in one band with vctrl forced, and each window select
* is solved at two vctrl points either side of its design level, each on its own.

.param band=3
.param spread=0.05 $ share of vdd either side of each design level

.include pump_circuit.sp

* HELD INPUTS
Vup_source up_source 0 0
Vupb_source upb_source 0 {vdd}
Vdn_source dn_source 0 0
Vdnb_source dnb_source 0 {vdd}
Ven_source en_source 0 {vdd}
Vband2_source band2_source 0 {floor(band/4)*vdd}
Vband1_source band1_source 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vband0_source band0_source 0 {(band-2*floor(band/2))*vdd}
Vpreset_source preset_source 0 0
Vmon2_source mon2_source 0 0
Vmon1_source mon1_source 0 {vdd}
Vmon0_source mon0_source 0 0

* LOOP NODE
Vforce vctrl 0 {0.5*vdd}

.csparam rail={vdd}
.csparam loss_low_below={(0.2-spread)*vdd}
.csparam loss_low_above={(0.2+spread)*vdd}
.csparam loss_high_below={(0.8-spread)*vdd}
.csparam loss_high_above={(0.8+spread)*vdd}
.csparam acquire_low_below={(0.25-spread)*vdd}
.csparam acquire_low_above={(0.25+spread)*vdd}
.csparam acquire_high_below={(0.55-spread)*vdd}
.csparam acquire_high_above={(0.55+spread)*vdd}

.control
* LOSS PAIR
alter vforce dc = $&loss_low_below
op
let loss_low_below = v(mux_p) - v(mux_n)
print loss_low_below
alter vforce dc = $&loss_low_above
op
let loss_low_above = v(mux_p) - v(mux_n)
print loss_low_above
alter vmon0_source dc = $&rail
alter vforce dc = $&loss_high_below
op
let loss_high_below = v(mux_p) - v(mux_n)
print loss_high_below
alter vforce dc = $&loss_high_above
op
let loss_high_above = v(mux_p) - v(mux_n)
print loss_high_above

* ACQUISITION PAIR
alter vmon2_source dc = $&rail
alter vmon0_source dc = 0
alter vforce dc = $&acquire_low_below
op
let acquire_low_below = v(mux_p) - v(mux_n)
print acquire_low_below
alter vforce dc = $&acquire_low_above
op
let acquire_low_above = v(mux_p) - v(mux_n)
print acquire_low_above
alter vmon0_source dc = $&rail
alter vforce dc = $&acquire_high_below
op
let acquire_high_below = v(mux_p) - v(mux_n)
print acquire_high_below
alter vforce dc = $&acquire_high_above
op
let acquire_high_above = v(mux_p) - v(mux_n)
print acquire_high_above
.endc
