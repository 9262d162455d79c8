.subckt gq_cp_amp inp inn out nbias pbias vdd vss cc=200f rz=15k

* N INPUT STAGE
Ntail_n tail_n nbias vss vss nmos_rvt l=40n nfin=4         $ half of the bias diode, 5 uA
Nin_n1 mirror_n inn tail_n vss nmos_slvt l=40n nfin=16 nf=4 $ low threshold reaches down to 0.45 VDD
Nin_n2 drive_p inp tail_n vss nmos_slvt l=40n nfin=16 nf=4 $ same as its pair
Nload_n1 mirror_n mirror_n vdd vdd pmos_slvt l=40n nfin=2   $ sets drive_p near VDD minus one threshold
Nload_n2 drive_p mirror_n vdd vdd pmos_slvt l=40n nfin=2   $ same as the diode

* P INPUT STAGE
* With a regular threshold this pair was cut off above about 0.75 VDD, and the output then
* crept toward its level through the starved drive_n node for hundreds of nanoseconds.
Ntail_p tail_p pbias vdd vdd pmos_rvt l=40n nfin=4          $ half of the bias diode, 5 uA
Nin_p1 mirror_p inn tail_p vdd pmos_lvt l=40n nfin=16 nf=4 $ low threshold keeps the pair on up to 0.85 VDD and in saturation down to 0.15 VDD
Nin_p2 drive_n inp tail_p vdd pmos_lvt l=40n nfin=16 nf=4 $ same as its pair
Nload_p1 mirror_p mirror_p vss vss nmos_slvt l=40n nfin=2   $ sets drive_n near one threshold
Nload_p2 drive_n mirror_p vss vss nmos_slvt l=40n nfin=2   $ same as the diode

* OUTPUT STAGE
Npull_up out drive_p vdd vdd pmos_slvt l=40n nfin=4         $ twice the load, 5 uA at balance
Npull_down out drive_n vss vss nmos_slvt l=40n nfin=8       $ four times the load, sinks the mux divider current near 0.15 VDD
Nhold_up out pbias vdd vdd pmos_rvt l=40n nfin=2            $ keeps a source when the n pair is off
Nhold_down out nbias vss vss nmos_rvt l=40n nfin=2          $ keeps a sink when the p pair is off

* COMPENSATION
Rzero_p out zero_p {rz*res_scale}
Ccomp_p zero_p drive_p {cc*cap_scale}
Rzero_n out zero_n {rz*res_scale}
Ccomp_n zero_n drive_n {cc*cap_scale}

* WIRE LOADS
Cwtail_n tail_n vss {0.15f*wire_scale}
Cwtail_p tail_p vss {0.15f*wire_scale}
Cwmirror_n mirror_n vss {0.15f*wire_scale}
Cwmirror_p mirror_p vss {0.15f*wire_scale}
Cwdrive_p drive_p vss {0.15f*wire_scale}
Cwdrive_n drive_n vss {0.15f*wire_scale}
Cwzero_p zero_p vss {0.15f*wire_scale}
Cwzero_n zero_n vss {0.15f*wire_scale}
.ends gq_cp_amp
