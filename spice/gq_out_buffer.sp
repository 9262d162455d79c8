* Output buffer, four inverters into a 10 fF phase load
.subckt gq_out_buffer in out outb vdd vss
Nfirstp first in vdd vdd pmos_rvt l=20n nfin=16 $ 0.09 ps of edge sigma at the ss tap slope
Nfirstn first in vss vss nmos_rvt l=20n nfin=16 $ equal to the p side, ASAP7 n and p are near equal
Nsecondp second first vdd vdd pmos_rvt l=20n nfin=16 $ as large as the first, its mismatch weighs as much on the slower edge it sees
Nsecondn second first vss vss nmos_rvt l=20n nfin=16 $ as the p side
Nthirdp outb second vdd vdd pmos_rvt l=20n nfin=32 $ fanout of two
Nthirdn outb second vss vss nmos_rvt l=20n nfin=32 $ fanout of two
Nlastp out outb vdd vdd pmos_rvt l=20n nfin=32 $ sharp edges into 10 fF, 10 ps 20 to 80% at ss
Nlastn out outb vss vss nmos_rvt l=20n nfin=32 $ as the p side

* WIRE LOADS
Cwfirst first vss {0.15f*wire_scale}
Cwsecond second vss {0.15f*wire_scale}
.ends gq_out_buffer
