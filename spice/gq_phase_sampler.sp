* Phase sampler, four TSPC flops behind one clock buffer
.subckt gq_phase_sampler d0 d1 d2 d3 clk s0 s1 s2 s3 vdd vss

* CLOCK BUFFER
* slvt keeps the buffer delay short, so the sampling aperture stays near the clk pin.
Nclock_p1 clock_bar clk vdd vdd pmos_slvt l=20n nfin=2        $ same input load as the divider buffer
Nclock_n1 clock_bar clk vss vss nmos_slvt l=20n nfin=2        $ same input load as the divider buffer
Nclock_p2 clock clock_bar vdd vdd pmos_slvt l=20n nfin=4      $ four flop clocks, 32 fins
Nclock_n2 clock clock_bar vss vss nmos_slvt l=20n nfin=4      $ four flop clocks, 32 fins

* FLOP 0
Nflop0_input_p1 input_stack0 d0 vdd vdd pmos_rvt l=20n nfin=2            $ falling d sets the setup time
Nflop0_input_p2 input_latch0 clock input_stack0 vdd pmos_rvt l=20n nfin=2 $ falling d sets the setup time
Nflop0_input_n input_latch0 d0 vss vss nmos_rvt l=20n nfin=1             $ weak, shortens the hold time
Nflop0_precharge_p precharge0 clock vdd vdd pmos_lvt l=20n nfin=2        $ recharges in half a 5 GHz cycle
Nflop0_precharge_n1 precharge0 input_latch0 precharge_stack0 vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop0_precharge_n2 precharge_stack0 clock vss vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop0_output_p sample_bar0 precharge0 vdd vdd pmos_lvt l=20n nfin=2     $ drives the output inverter
Nflop0_output_n1 sample_bar0 clock output_stack0 vss nmos_lvt l=20n nfin=1 $ weak, keeps the sample_bar glitch small
Nflop0_output_n2 output_stack0 precharge0 vss vss nmos_lvt l=20n nfin=1  $ weak, keeps the sample_bar glitch small
Nflop0_buffer_p s0 sample_bar0 vdd vdd pmos_rvt l=20n nfin=2             $ drives a logic flop input
Nflop0_buffer_n s0 sample_bar0 vss vss nmos_rvt l=20n nfin=2             $ drives a logic flop input

* FLOP 1
Nflop1_input_p1 input_stack1 d1 vdd vdd pmos_rvt l=20n nfin=2            $ falling d sets the setup time
Nflop1_input_p2 input_latch1 clock input_stack1 vdd pmos_rvt l=20n nfin=2 $ falling d sets the setup time
Nflop1_input_n input_latch1 d1 vss vss nmos_rvt l=20n nfin=1             $ weak, shortens the hold time
Nflop1_precharge_p precharge1 clock vdd vdd pmos_lvt l=20n nfin=2        $ recharges in half a 5 GHz cycle
Nflop1_precharge_n1 precharge1 input_latch1 precharge_stack1 vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop1_precharge_n2 precharge_stack1 clock vss vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop1_output_p sample_bar1 precharge1 vdd vdd pmos_lvt l=20n nfin=2     $ drives the output inverter
Nflop1_output_n1 sample_bar1 clock output_stack1 vss nmos_lvt l=20n nfin=1 $ weak, keeps the sample_bar glitch small
Nflop1_output_n2 output_stack1 precharge1 vss vss nmos_lvt l=20n nfin=1  $ weak, keeps the sample_bar glitch small
Nflop1_buffer_p s1 sample_bar1 vdd vdd pmos_rvt l=20n nfin=2             $ drives a logic flop input
Nflop1_buffer_n s1 sample_bar1 vss vss nmos_rvt l=20n nfin=2             $ drives a logic flop input

* FLOP 2
Nflop2_input_p1 input_stack2 d2 vdd vdd pmos_rvt l=20n nfin=2            $ falling d sets the setup time
Nflop2_input_p2 input_latch2 clock input_stack2 vdd pmos_rvt l=20n nfin=2 $ falling d sets the setup time
Nflop2_input_n input_latch2 d2 vss vss nmos_rvt l=20n nfin=1             $ weak, shortens the hold time
Nflop2_precharge_p precharge2 clock vdd vdd pmos_lvt l=20n nfin=2        $ recharges in half a 5 GHz cycle
Nflop2_precharge_n1 precharge2 input_latch2 precharge_stack2 vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop2_precharge_n2 precharge_stack2 clock vss vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop2_output_p sample_bar2 precharge2 vdd vdd pmos_lvt l=20n nfin=2     $ drives the output inverter
Nflop2_output_n1 sample_bar2 clock output_stack2 vss nmos_lvt l=20n nfin=1 $ weak, keeps the sample_bar glitch small
Nflop2_output_n2 output_stack2 precharge2 vss vss nmos_lvt l=20n nfin=1  $ weak, keeps the sample_bar glitch small
Nflop2_buffer_p s2 sample_bar2 vdd vdd pmos_rvt l=20n nfin=2             $ drives a logic flop input
Nflop2_buffer_n s2 sample_bar2 vss vss nmos_rvt l=20n nfin=2             $ drives a logic flop input

* FLOP 3
Nflop3_input_p1 input_stack3 d3 vdd vdd pmos_rvt l=20n nfin=2            $ falling d sets the setup time
Nflop3_input_p2 input_latch3 clock input_stack3 vdd pmos_rvt l=20n nfin=2 $ falling d sets the setup time
Nflop3_input_n input_latch3 d3 vss vss nmos_rvt l=20n nfin=1             $ weak, shortens the hold time
Nflop3_precharge_p precharge3 clock vdd vdd pmos_lvt l=20n nfin=2        $ recharges in half a 5 GHz cycle
Nflop3_precharge_n1 precharge3 input_latch3 precharge_stack3 vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop3_precharge_n2 precharge_stack3 clock vss vss nmos_lvt l=20n nfin=3 $ fast evaluation, short hold
Nflop3_output_p sample_bar3 precharge3 vdd vdd pmos_lvt l=20n nfin=2     $ drives the output inverter
Nflop3_output_n1 sample_bar3 clock output_stack3 vss nmos_lvt l=20n nfin=1 $ weak, keeps the sample_bar glitch small
Nflop3_output_n2 output_stack3 precharge3 vss vss nmos_lvt l=20n nfin=1  $ weak, keeps the sample_bar glitch small
Nflop3_buffer_p s3 sample_bar3 vdd vdd pmos_rvt l=20n nfin=2             $ drives a logic flop input
Nflop3_buffer_n s3 sample_bar3 vss vss nmos_rvt l=20n nfin=2             $ drives a logic flop input

* WIRE LOADS
Cwclock_bar clock_bar vss {0.15f*wire_scale}
Cwclock clock vss {0.15f*wire_scale}
Cwinput_stack0 input_stack0 vss {0.15f*wire_scale}
Cwinput_latch0 input_latch0 vss {0.15f*wire_scale}
Cwprecharge0 precharge0 vss {0.15f*wire_scale}
Cwprecharge_stack0 precharge_stack0 vss {0.15f*wire_scale}
Cwoutput_stack0 output_stack0 vss {0.15f*wire_scale}
Cwsample_bar0 sample_bar0 vss {0.15f*wire_scale}
Cws0 s0 vss {0.15f*wire_scale}
Cwinput_stack1 input_stack1 vss {0.15f*wire_scale}
Cwinput_latch1 input_latch1 vss {0.15f*wire_scale}
Cwprecharge1 precharge1 vss {0.15f*wire_scale}
Cwprecharge_stack1 precharge_stack1 vss {0.15f*wire_scale}
Cwoutput_stack1 output_stack1 vss {0.15f*wire_scale}
Cwsample_bar1 sample_bar1 vss {0.15f*wire_scale}
Cws1 s1 vss {0.15f*wire_scale}
Cwinput_stack2 input_stack2 vss {0.15f*wire_scale}
Cwinput_latch2 input_latch2 vss {0.15f*wire_scale}
Cwprecharge2 precharge2 vss {0.15f*wire_scale}
Cwprecharge_stack2 precharge_stack2 vss {0.15f*wire_scale}
Cwoutput_stack2 output_stack2 vss {0.15f*wire_scale}
Cwsample_bar2 sample_bar2 vss {0.15f*wire_scale}
Cws2 s2 vss {0.15f*wire_scale}
Cwinput_stack3 input_stack3 vss {0.15f*wire_scale}
Cwinput_latch3 input_latch3 vss {0.15f*wire_scale}
Cwprecharge3 precharge3 vss {0.15f*wire_scale}
Cwprecharge_stack3 precharge_stack3 vss {0.15f*wire_scale}
Cwoutput_stack3 output_stack3 vss {0.15f*wire_scale}
Cwsample_bar3 sample_bar3 vss {0.15f*wire_scale}
Cws3 s3 vss {0.15f*wire_scale}
.ends gq_phase_sampler
