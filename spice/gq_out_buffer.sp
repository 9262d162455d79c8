* Output buffer, four inverters into a 10 fF phase load
.subckt gq_out_buffer in out outb vdd vss
Nfirstp first in vdd vdd pmos_rvt l=20n nfin=4 $ small input load on the tap
Nfirstn first in vss vss nmos_rvt l=20n nfin=4 $ equal to the p side, ASAP7 n and p are near equal
Nsecondp second first vdd vdd pmos_rvt l=20n nfin=8 $ fanout of two
Nsecondn second first vss vss nmos_rvt l=20n nfin=8 $ fanout of two
Nthirdp outb second vdd vdd pmos_rvt l=20n nfin=16 $ fanout of two
Nthirdn outb second vss vss nmos_rvt l=20n nfin=16 $ fanout of two
Nlastp out outb vdd vdd pmos_rvt l=20n nfin=32 $ about fanout 3 into 10 fF for sharp edges
Nlastn out outb vss vss nmos_rvt l=20n nfin=32 $ about fanout 3 into 10 fF for sharp edges

* WIRE LOADS
Cwfirst first vss {0.15f*wire_scale}
Cwsecond second vss {0.15f*wire_scale}
Cwoutb outb vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
.ends gq_out_buffer
