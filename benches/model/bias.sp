* gelid-quad bias pole and loop node capacitance over the vctrl window
* bias_setup.inc holds the corner, the blocks, the vctrl points and the solver options;
* it is written for each run.
.include bias_setup.inc

* SUPPLIES AND CODES
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpreset preset 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* LOOP NODE
* The inductor holds vctrl at each point at DC and leaves it free at AC, where the
* probe current of 1 A drives it, so v(vctrl) is the node's impedance.
vforce force 0 dc {vctrl_low}
lfeed force vctrl 1
iprobe 0 vctrl dc 0 ac 1

* BIAS AND ITS LOADS
* The pump is idle in band 0, as in lock between comparisons, the line's six stages sit
* on vbn and vbp, held still, and the monitor mux loads vbuf. The stages' band switches
* are on, because an off switch leaves its plate floating, and at ff the operating point
* then fails at one vctrl point after another. The plates do not touch vbn or vbp.
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump up upb dn dnb en vss vss vss vctrl vbuf cp_bias vdd vss gq_charge_pump
xpreset vctrl preset vdd vss gq_vctrl_preset
xs0 vss tap0 vbn vbp vdd vdd vdd vdd vss gq_delay_stage
xs1 tap0 tap1 vbn vbp vdd vdd vdd vdd vss gq_delay_stage
xs2 tap1 tap2 vbn vbp vdd vdd vdd vdd vss gq_delay_stage
xs3 tap2 tap3 vbn vbp vdd vdd vdd vdd vss gq_delay_stage
xs4 tap3 tap4 vbn vbp vdd vdd vdd vdd vss gq_delay_stage
xs5 tap4 tap5 vbn vbp vdd vdd vdd vdd vss gq_delay_stage
vmid mid 0 {vdd/2}
xmux vss vss vss mid mid mid vbuf inp inn vdd vss gq_monitor_mux

.csparam vctrl_low={vctrl_low}
.csparam vctrl_step={vctrl_step}
.csparam vctrl_points={vctrl_points}

.control
* POLE AND CAPACITANCE
* The loop count lives in the const plot, which every analysis's plot can see.
setplot const
let k = 0
while k < vctrl_points
  let level = vctrl_low + k * vctrl_step
  alter vforce dc = level
  ac dec 10 1e6 1e11
  let vbp_gain = v(vbp) / v(vctrl)
  let vbn_gain = v(vbn) / v(vctrl)
  let admittance = 1 / v(vctrl)
  let f = frequency
  let n = 0
  let count = length(f)
  while n < count
    let hz = real(f[n])
    let vbp_real = real(vbp_gain[n])
    let vbp_imag = imag(vbp_gain[n])
    let vbn_real = real(vbn_gain[n])
    let vbn_imag = imag(vbn_gain[n])
    let conductance = real(admittance[n])
    let susceptance = imag(admittance[n])
    echo "bias_ac $&k $&hz $&vbp_real $&vbp_imag $&vbn_real $&vbn_imag $&conductance $&susceptance" >> bias.txt
    let n = n + 1
  end
  let k = k + 1
end
.endc
.end
