* gelid-quad phase detector on its charge pump, ref and fb from delay stages
*
* Included after the corner header, the cells, the parents gq_delay_stage, gq_pfd and
* gq_charge_pump, and the kit cells AND2x2_ASAP7_75t_R and BUFx2_ASAP7_75t_R. The bench
* sets the parameters below and the start values of the bias and pump nodes for each run.

.param period=250p ramp=20p first=100p
.param shift=0 $ fb clock behind the ref clock
.param fb_stop=1 $ fb edges are withheld from this time on
.param en_at=10p en_high=1 en_every={en_at+en_high+2*ramp} $ en rises first at en_at, stays high for en_high, repeats every en_every
.param band=0 share=0.5 $ band of line and pump, vctrl as a share of vdd
.param stop=2n

* SUPPLIES AND CODES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpfd vdd_pfd 0 {vdd} $ the detector's own supply, for its power
Vctrl vctrl 0 {share*vdd}
Vband2 band2 0 {floor(band/4)*vdd}
Vband1 band1 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vband0 band0 0 {(band-2*floor(band/2))*vdd}

* CLOCKS
* Both clocks start low and repeat from their first rise. Each passes a kit AND gate, and
* fb's gate falls at fb_stop, which withholds its later edges.
Vref_clock ref_clock 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {first+period/2} {vdd}
+ {first+period/2+ramp} 0 {first+period} 0) r={first}
Vfb_clock fb_clock 0 PWL(0 0 {first+shift} 0 {first+shift+ramp} {vdd} {first+shift+period/2} {vdd}
+ {first+shift+period/2+ramp} 0 {first+shift+period} 0) r={first+shift}
Vref_gate ref_gate 0 {vdd}
Vfb_gate fb_gate 0 PWL(0 {vdd} {fb_stop} {vdd} {fb_stop+ramp} 0)
Xref_driver vss vdd ref_gate ref_clock ref_in AND2x2_ASAP7_75t_R
Xfb_driver vss vdd fb_gate fb_clock fb_in AND2x2_ASAP7_75t_R

* ENABLE
* en repeats every en_every, so a period that is not a whole number of clock periods moves
* each release to a new phase of ref.
.param en_low={en_every-en_high-2*ramp}
Ven en_source 0 PWL(0 0 {en_low} 0 {en_low+ramp} {vdd} {en_low+ramp+en_high} {vdd}
+ {en_low+2*ramp+en_high} 0 {en_every} 0) r=0 td={en_at-en_low}
Xen_driver vss vdd en_source en BUFx2_ASAP7_75t_R

* BIAS
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias

* REF PATH
* One stage, loaded as a tap of the core: the next stage, an output buffer into its 10 fF
* phase load and the PFD input. Its restoring output inverter sets the tap's edge.
Xref_stage ref_in ref vbn vbp band2 band1 band0 vdd vss gq_delay_stage
Xref_next ref ref_next vbn vbp band2 band1 band0 vdd vss gq_delay_stage
Xref_buffer ref ref_out ref_outb vdd vss gq_out_buffer
Cref_out ref_out vss 10f

* FB PATH
Xfb_stage fb_in fb vbn vbp band2 band1 band0 vdd vss gq_delay_stage
Xfb_next fb fb_next vbn vbp band2 band1 band0 vdd vss gq_delay_stage
Xfb_buffer fb fb_out fb_outb vdd vss gq_out_buffer
Cfb_out fb_out vss 10f

* DETECTOR AND PUMP
xpfd ref fb en up upb dn dnb vdd_pfd vss gq_pfd
xcp up upb dn dnb en band2 band1 band0 vctrl vbuf cp_bias vdd vss gq_charge_pump

* MONITOR MUX
* vbuf's own load, set to the window check. The duty inputs are tied low.
xmux vss vdd vss vss vss vss vbuf mux_p mux_n vdd vss gq_monitor_mux

.csparam stop_time={stop}
.options method=trap

.control
tran 0.5p $&stop_time 0 1p uic
wrdata waves.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vpfd) i(vctrl)
.endc
