* Phase sampler, four TSPC flops behind one clock buffer
.subckt gq_phase_sampler d0 d1 d2 d3 clk s0 s1 s2 s3 vdd vss

* CLOCK BUFFER
* slvt keeps the buffer delay short, so the sampling aperture stays near the clk pin.
Nclock_p1 clock_bar clk vdd vdd pmos_slvt l=20n nfin=2        $ same input load as the divider buffer
Nclock_n1 clock_bar clk vss vss nmos_slvt l=20n nfin=2        $ same input load as the divider buffer
Nclock_p2 clock clock_bar vdd vdd pmos_slvt l=20n nfin=4      $ four flop clocks, 32 fins
Nclock_n2 clock clock_bar vss vss nmos_slvt l=20n nfin=4      $ four flop clocks, 32 fins

* FLOPS
Xflop0 d0 clock s0 sample_bar0 vdd vss gq_tspc_dff
Xflop1 d1 clock s1 sample_bar1 vdd vss gq_tspc_dff
Xflop2 d2 clock s2 sample_bar2 vdd vss gq_tspc_dff
Xflop3 d3 clock s3 sample_bar3 vdd vss gq_tspc_dff

* WIRE LOADS
Cwclock_bar clock_bar vss {0.15f*wire_scale}
Cwclock clock vss {0.15f*wire_scale}
Cwsample_bar0 sample_bar0 vss {0.15f*wire_scale}
Cwsample_bar1 sample_bar1 vss {0.15f*wire_scale}
Cwsample_bar2 sample_bar2 vss {0.15f*wire_scale}
Cwsample_bar3 sample_bar3 vss {0.15f*wire_scale}
.ends gq_phase_sampler
