* Switched capacitor of the band bank
.subckt gq_band_cap node en vdd vss weight=1
* The switch is placed on the vss side, where it passes a full low level. Between node and capacitor
* it would charge the plate only to vdd less a threshold, and the delay would follow the clock period.
Cband node plate {weight*1.7f*cap_scale} $ 1.7 fF unit, so the slowest band reaches 3.2 GHz at ff with 10% to spare
Nswitch plate en vss vss nmos_rvt l=20n nfin={3*weight} $ three fins a unit keep the switch RC near 6 ps
Cwplate plate vss {0.15f*wire_scale}
.ends gq_band_cap
