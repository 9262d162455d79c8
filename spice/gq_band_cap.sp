* Band bank on one starved node, with band 0 the fastest and band 7 the slowest
.subckt gq_band_cap node band2 band1 band0 vdd vss
* Codes 0 to 7 give 0, 0.69, 1.29, 1.98, 3.48, 4.17, 5.91 and 6.6 units of 1.7 fF, so adjacent
* bands differ in delay by a ratio of 1.03 to 1.30 inside the acquisition window over the
* corners, where binary steps of one size would give 1.33 at the fast end. The fourth
* capacitor pairs band2 with band1 through two series switches, which keeps the code at
* three bits. Every plate carries its own wire load, about
* 5 ps of band 0's D at ss, so the bank has no more capacitors than the ratios need.
* A lock that leaves a band at the top of the acquisition window lands where the band below
* holds the same period, so each step sets how low in the window a fresh lock can land, and low
* in the window the line's gain and the pump current are least. In bands 2 and 3 the paired
* capacitor also reaches the node through its upper switch and the stack node, so band1's own
* capacitor is kept small enough that band 2's step over band 1 is close to band 1's over
* band 0, 1.24 to 1.27 against 1.20 to 1.25 at ss.
* Every switch sits on the vss side, where it passes a full low level. Between node and
* capacitor it would charge the plate only to vdd less a threshold, and the delay would
* follow the clock period.

* SINGLE BITS
Cband0 node plate_b0 {1.17f*cap_scale} $ 0.69 unit
Nband0 plate_b0 band0 vss vss nmos_rvt l=20n nfin=2 $ about three fins a unit keep the switch RC near 6 ps
Cband1 node plate_b1 {2.2f*cap_scale} $ 1.29 units, with the paired capacitor's reach in bands 2 and 3
Nband1 plate_b1 band1 vss vss nmos_rvt l=20n nfin=4 $ three fins a unit
Cband2 node plate_b2 {5.92f*cap_scale} $ 3.48 units
Nband2 plate_b2 band2 vss vss nmos_rvt l=20n nfin=10 $ three fins a unit

* PAIRED BITS
Cband21 node plate_b21 {1.94f*cap_scale} $ 1.14 units, in with band2 and band1 together; with band1's 1.29 it keeps bands 6 and 7 at 5.91 and 6.6
Nband21_upper plate_b21 band1 stack_b21 vss nmos_rvt l=20n nfin=7 $ six fins a unit, so the pair matches one switch
Nband21_lower stack_b21 band2 vss vss nmos_rvt l=20n nfin=7 $ as the upper device

* WIRE LOADS
Cwplate_b0 plate_b0 vss {0.15f*wire_scale}
Cwplate_b1 plate_b1 vss {0.15f*wire_scale}
Cwplate_b2 plate_b2 vss {0.15f*wire_scale}
Cwplate_b21 plate_b21 vss {0.15f*wire_scale}
Cwstack_b21 stack_b21 vss {0.15f*wire_scale}
.ends gq_band_cap
