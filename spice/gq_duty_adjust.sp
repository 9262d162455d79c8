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
* delay tracks the trim ramp over corners.
Nslowp1 slow_b in slow_stack vdd pmos_rvt l=20n nfin=4 $ empties the delay in the low time
Nslowp2 slow_stack early vdd vdd pmos_rvt l=20n nfin=4 $ empties the delay in the low time
Nslown1 slow_source in vss vss nmos_rvt l=20n nfin=4 $ well below Rdelay
Nslown2 slow_source early vss vss nmos_rvt l=20n nfin=4 $ well below Rdelay
Rdelay slow_source slow_b {20k*res_scale}
Ndelayedp delayed slow_b vdd vdd pmos_rvt l=20n nfin=4 $ short gate, a long one leaks enough to hold slow_b up
Ndelayedn delayed slow_b vss vss nmos_rvt l=80n nfin=16 $ gate is the delay capacitor, inverted while slow_b falls

* SET GATE
* set_b is low from the delayed rise until early falls, which is before the earliest code crosses.
Nsetgatep1 set_b delayed vdd vdd pmos_rvt l=20n nfin=6 $ quick release, before the earliest code crosses
Nsetgatep2 set_b early vdd vdd pmos_rvt l=20n nfin=6 $ quick release, before the earliest code crosses
Nsetgaten1 set_b delayed set_stack vss nmos_rvt l=20n nfin=6 $ fast fall, starts the output rise
Nsetgaten2 set_stack early vss vss nmos_rvt l=20n nfin=6 $ fast fall, starts the output rise

* TRIM RAMP
* The ramp runs from the input's fall until early rises, so the largest code still
* crosses at 5 GHz with a 40% input. The rest of the high time empties it.
* early is next to the ramp, so the ramp's fall does not couple into the input.
Nrampp1 ramp_source in vdd vdd pmos_rvt l=20n nfin=8 $ well below Rramp, so the resistor sets the slope
Nrampp2 ramp_source early vdd vdd pmos_rvt l=20n nfin=8 $ well below Rramp, so the resistor sets the slope
Rramp ramp_source ramp {3.1k*res_scale}
Nrampn1 ramp early ramp_stack vss nmos_rvt l=20n nfin=24 $ empties the largest code within the input high time
Nrampn2 ramp_stack in vss vss nmos_rvt l=20n nfin=24 $ empties the largest code within the input high time

* TRIM CAPACITORS
* A bit at vdd inverts its pmos while the ramp is low and adds its gate charge. The
* long gate keeps the fixed overlap share small. The charge grows with the kit's
* drive over corners and the resistor with res_scale, so the step stays near flat.
* The body is tied to the bit too. With joined drain and source and the body at vdd,
* the operating point is singular.
Ntrim7 dtrim7 ramp dtrim7 dtrim7 pmos_rvt l=80n nfin=128 $ 128 steps
Ntrim6 dtrim6 ramp dtrim6 dtrim6 pmos_rvt l=80n nfin=64 $ 64 steps
Ntrim5 dtrim5 ramp dtrim5 dtrim5 pmos_rvt l=80n nfin=32 $ 32 steps
Ntrim4 dtrim4 ramp dtrim4 dtrim4 pmos_rvt l=80n nfin=16 $ 16 steps
Ntrim3 dtrim3 ramp dtrim3 dtrim3 pmos_rvt l=80n nfin=8 $ 8 steps
Ntrim2 dtrim2 ramp dtrim2 dtrim2 pmos_rvt l=80n nfin=4 $ 4 steps
Ntrim1 dtrim1 ramp dtrim1 dtrim1 pmos_rvt l=80n nfin=2 $ 2 steps
Ntrim0 dtrim0 ramp dtrim0 dtrim0 pmos_rvt l=80n nfin=1 $ one step, one fin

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
Nkeepn1 out_b out keep_stack vss nmos_rvt l=20n nfin=2 $ only holds out_b low
Nkeepn2 keep_stack ramp_b vss vss nmos_rvt l=20n nfin=2 $ only holds out_b low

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
Cwout out vss {0.15f*wire_scale}
.ends gq_duty_adjust
