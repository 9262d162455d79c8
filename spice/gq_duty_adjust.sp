* Duty adjust, falling edge trim
.subckt gq_duty_adjust in out dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vdd vss

* INPUT DELAY
Ninputp in_b in vdd vdd pmos_rvt l=20n nfin=2 $ light load on the input buffer
Ninputn in_b in vss vss nmos_rvt l=20n nfin=2 $ light load on the input buffer
Nearlyp early in_b vdd vdd pmos_rvt l=20n nfin=4 $ drives four ramp gates
Nearlyn early in_b vss vss nmos_rvt l=20n nfin=4 $ drives four ramp gates

* RISING EDGE RAMP
* slow_b falls through Rdelay from the input's rise until early falls, so the delay
* may exceed the input high time. The n gate of the next inverter is the load, and the
* delay tracks the trim ramp over corners. Rdelay sets the rise so that the trim range
* is centred on it at ss, where the range is narrowest.
Nslowp1 slow_b in slow_stack vdd pmos_rvt l=20n nfin=4 $ empties the delay in the low time
Nslowp2 slow_stack early vdd vdd pmos_rvt l=20n nfin=4 $ empties the delay in the low time
Nslown1 slow_source in vss vss nmos_rvt l=20n nfin=4 $ well below Rdelay
Nslown2 slow_source early vss vss nmos_rvt l=20n nfin=4 $ well below Rdelay
Rdelay slow_source slow_b {22k*res_scale}
Ndelayedp delayed slow_b vdd vdd pmos_rvt l=20n nfin=4 $ short gate, a long one leaks enough to hold slow_b up
Ndelayedn delayed slow_b vss vss nmos_rvt l=80n nfin=16 $ gate is the delay capacitor, inverted while slow_b falls

* SET GATE
* set_b is low from the delayed rise until early falls, which is before the earliest code crosses.
Nsetgatep1 set_b delayed vdd vdd pmos_rvt l=20n nfin=6 $ quick release, before the earliest code crosses
Nsetgatep2 set_b early vdd vdd pmos_rvt l=20n nfin=10 $ releases the 40 fin load well before code 0 crosses at ss
Nsetgaten1 set_b delayed set_stack vss nmos_rvt l=20n nfin=6 $ fast fall, starts the output rise
Nsetgaten2 set_stack early vss vss nmos_rvt l=20n nfin=6 $ fast fall, starts the output rise

* TRIM RAMP
* The ramp runs from the input's fall until early rises, so the largest code still
* crosses at 5 GHz with a 40% input. The rest of the high time empties it.
* early is next to the ramp, so the ramp's fall does not couple into the input.
* Rramp sets the span, which is narrowest at ss.
Nrampp1 ramp_source in vdd vdd pmos_rvt l=20n nfin=8 $ well below Rramp, so the resistor sets the slope
Nrampp2 ramp_source early vdd vdd pmos_rvt l=20n nfin=8 $ well below Rramp, so the resistor sets the slope
Rramp ramp_source ramp {3.4k*res_scale}
Nrampn1 ramp early ramp_stack vss nmos_rvt l=20n nfin=24 $ empties the ramp in the input high time, to about 0.1 V at ss, 5 GHz and 40%
Nrampn2 ramp_stack in vss vss nmos_rvt l=20n nfin=24 $ as Nrampn1

* BIT DRIVERS
* Each trim capacitor takes its channel charge from a driver of its own while the ramp
* runs. Through the logic's cell it would count for only part of its weight, and the
* carries would not be monotonic. Each pull-up has a fin for each 160n capacitor fin,
* so every bit loses the same small share.
Nbit7_bp bit7_b dtrim7 vdd vdd pmos_rvt l=20n nfin=4 $ drives the 80 fin output stage
Nbit7_bn bit7_b dtrim7 vss vss nmos_rvt l=20n nfin=4 $ drives the 80 fin output stage
Nbit7p bit7 bit7_b vdd vdd pmos_rvt l=20n nfin=64 $ one fin for each capacitor fin
Nbit7n bit7 bit7_b vss vss nmos_rvt l=20n nfin=16 $ holds the bit low, where only overlap charge flows
Nbit6_bp bit6_b dtrim6 vdd vdd pmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit6_bn bit6_b dtrim6 vss vss nmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit6p bit6 bit6_b vdd vdd pmos_rvt l=20n nfin=32 $ one fin for each capacitor fin
Nbit6n bit6 bit6_b vss vss nmos_rvt l=20n nfin=8 $ holds the bit low, where only overlap charge flows
Nbit5_bp bit5_b dtrim5 vdd vdd pmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit5_bn bit5_b dtrim5 vss vss nmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit5p bit5 bit5_b vdd vdd pmos_rvt l=20n nfin=16 $ one fin for each capacitor fin
Nbit5n bit5 bit5_b vss vss nmos_rvt l=20n nfin=4 $ holds the bit low, where only overlap charge flows
Nbit4_bp bit4_b dtrim4 vdd vdd pmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit4_bn bit4_b dtrim4 vss vss nmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit4p bit4 bit4_b vdd vdd pmos_rvt l=20n nfin=8 $ one fin for each capacitor fin
Nbit4n bit4 bit4_b vss vss nmos_rvt l=20n nfin=2 $ holds the bit low, where only overlap charge flows
Nbit3_bp bit3_b dtrim3 vdd vdd pmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit3_bn bit3_b dtrim3 vss vss nmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit3p bit3 bit3_b vdd vdd pmos_rvt l=20n nfin=4 $ one fin for each capacitor fin
Nbit3n bit3 bit3_b vss vss nmos_rvt l=20n nfin=1 $ holds the bit low, where only overlap charge flows
Nbit2_bp bit2_b dtrim2 vdd vdd pmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit2_bn bit2_b dtrim2 vss vss nmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit2p bit2 bit2_b vdd vdd pmos_rvt l=20n nfin=2 $ one fin for each capacitor fin
Nbit2n bit2 bit2_b vss vss nmos_rvt l=20n nfin=1 $ holds the bit low, where only overlap charge flows
Nbit1_bp bit1_b dtrim1 vdd vdd pmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit1_bn bit1_b dtrim1 vss vss nmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit1p bit1 bit1_b vdd vdd pmos_rvt l=20n nfin=1 $ one fin for each capacitor fin
Nbit1n bit1 bit1_b vss vss nmos_rvt l=20n nfin=1 $ holds the bit low, where only overlap charge flows
Nbit0_bp bit0_b dtrim0 vdd vdd pmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit0_bn bit0_b dtrim0 vss vss nmos_rvt l=20n nfin=2 $ light load on the logic's cell
Nbit0p bit0 bit0_b vdd vdd pmos_rvt l=20n nfin=1 $ one fin for a half-length capacitor, the least there is
Nbit0n bit0 bit0_b vss vss nmos_rvt l=20n nfin=1 $ holds the bit low, where only overlap charge flows

* TRIM CAPACITORS
* A bit at vdd inverts its pmos while the ramp is low and adds its gate charge. A 160n
* gate holds the charge of two 80n fins with the overlap of one, and the overlap of the
* off bits is most of the fixed load, so the long gates shorten the code 0 delay. Bit 0
* is one 80n fin. The gate charge at ss is about 0.78 of tt's, against 20% more
* resistance, so the span is narrowest at ss.
* The body is tied to the bit too. With joined drain and source and the body at vdd,
* the operating point is singular.
Ntrim7 bit7 ramp bit7 bit7 pmos_rvt l=160n nfin=64 $ 128 steps
Ntrim6 bit6 ramp bit6 bit6 pmos_rvt l=160n nfin=32 $ 64 steps
Ntrim5 bit5 ramp bit5 bit5 pmos_rvt l=160n nfin=16 $ 32 steps
Ntrim4 bit4 ramp bit4 bit4 pmos_rvt l=160n nfin=8 $ 16 steps
Ntrim3 bit3 ramp bit3 bit3 pmos_rvt l=160n nfin=4 $ 8 steps
Ntrim2 bit2 ramp bit2 bit2 pmos_rvt l=160n nfin=2 $ 4 steps
Ntrim1 bit1 ramp bit1 bit1 pmos_rvt l=160n nfin=1 $ 2 steps
Ntrim0 bit0 ramp bit0 bit0 pmos_rvt l=80n nfin=1 $ one step, one fin

* RAMP DETECTOR
Ndetectp ramp_b ramp vdd vdd pmos_rvt l=20n nfin=2 $ weak, lowers the threshold where the ramp is steeper
Ndetectn ramp_b ramp vss vss nmos_rvt l=20n nfin=6 $ strong, lowers the threshold where the ramp is steeper

* OUTPUT LATCH
* set_b sets out and the ramp crossing clears it. The latch holds out low while the
* ramp empties, so the rising edge comes from set_b alone, whatever the code.
Nsetp out set_b vdd vdd pmos_rvt l=20n nfin=20 $ drives S0, the divider and the sampler, stiff against S0's kick after a late fall
Nholdp out out_b vdd vdd pmos_rvt l=20n nfin=2 $ only holds out high
Nclearn1 out out_b out_stack vss nmos_rvt l=20n nfin=20 $ series pair, about the pull-up's edge
Nclearn2 out_stack set_b vss vss nmos_rvt l=20n nfin=20 $ series pair, about the pull-up's edge
Ncrossp out_b ramp_b vdd vdd pmos_rvt l=20n nfin=4 $ drives the 20 fin clear device
Nkeepp out_b out vdd vdd pmos_rvt l=20n nfin=1 $ only holds out_b high
Nkeepn1 out_b out keep_stack vss nmos_rvt l=20n nfin=4 $ out_b is low before set_b rises at 5 GHz, so the clear pair stays off
Nkeepn2 keep_stack ramp_b vss vss nmos_rvt l=20n nfin=4 $ out_b is low before set_b rises at 5 GHz, so the clear pair stays off

* WIRE LOADS
Cwin_b in_b vss {0.15f*wire_scale}
Cwearly early vss {0.15f*wire_scale}
Cwslow_stack slow_stack vss {0.15f*wire_scale}
Cwslow_source slow_source vss {0.15f*wire_scale}
Cwslow_b slow_b vss {0.15f*wire_scale}
Cwdelayed delayed vss {0.15f*wire_scale}
Cwset_b set_b vss {0.15f*wire_scale}
Cwset_stack set_stack vss {0.15f*wire_scale}
Cwramp_source ramp_source vss {0.15f*wire_scale}
Cwramp ramp vss {0.15f*wire_scale}
Cwramp_stack ramp_stack vss {0.15f*wire_scale}
Cwramp_b ramp_b vss {0.15f*wire_scale}
Cwout_b out_b vss {0.15f*wire_scale}
Cwout_stack out_stack vss {0.15f*wire_scale}
Cwkeep_stack keep_stack vss {0.15f*wire_scale}
Cwbit7_b bit7_b vss {0.15f*wire_scale}
Cwbit7 bit7 vss {0.15f*wire_scale}
Cwbit6_b bit6_b vss {0.15f*wire_scale}
Cwbit6 bit6 vss {0.15f*wire_scale}
Cwbit5_b bit5_b vss {0.15f*wire_scale}
Cwbit5 bit5 vss {0.15f*wire_scale}
Cwbit4_b bit4_b vss {0.15f*wire_scale}
Cwbit4 bit4 vss {0.15f*wire_scale}
Cwbit3_b bit3_b vss {0.15f*wire_scale}
Cwbit3 bit3 vss {0.15f*wire_scale}
Cwbit2_b bit2_b vss {0.15f*wire_scale}
Cwbit2 bit2 vss {0.15f*wire_scale}
Cwbit1_b bit1_b vss {0.15f*wire_scale}
Cwbit1 bit1 vss {0.15f*wire_scale}
Cwbit0_b bit0_b vss {0.15f*wire_scale}
Cwbit0 bit0 vss {0.15f*wire_scale}
.ends gq_duty_adjust
