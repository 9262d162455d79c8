* gelid-quad noise densities of the bias nodes and the loop node at the lock point
* noise_density_setup.inc holds the corner, the blocks, the vctrl of the lock point and
* the solver options; it is written for each run.
* Every density is the short-circuit current noise into a node: the node is held at its
* operating point through an inductor, which leaves it free at the noise frequencies, and
* a probe current source refers the node's noise to a current.
.include noise_density_setup.inc

* SUPPLIES AND CODES
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpreset preset 0 0

* PUMP SWITCHES
* Static logic levels through kit buffers, as the PFD's buffers hold them.
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
xup_buffer vss vdd up_src up BUFx2_ASAP7_75t_R
xupb_buffer vss vdd upb_src upb BUFx2_ASAP7_75t_R
xdn_buffer vss vdd dn_src dn BUFx2_ASAP7_75t_R
xdnb_buffer vss vdd dnb_src dnb BUFx2_ASAP7_75t_R

* LOOP NODE AND BIAS
* The line's stages put only gates on vbn and vbp, which add no noise, so they are
* left out.
vforce force 0 dc {vctrl}
lfeed force vctrl 1
iprobe_vctrl 0 vctrl dc 0 ac 1
iprobe_vbp 0 vbp dc 0 ac 1
xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias
xpump up upb dn dnb en vss vss vss vctrl vbuf cp_bias vdd vss gq_charge_pump
xpreset vctrl preset vdd vss gq_vctrl_preset
vmid mid 0 {vdd/2}
xmux vss vss vss mid mid mid vbuf inp inn vdd vss gq_monitor_mux

* VBN SIDE ALONE
* A second bias whose vbp is grounded at the noise frequencies, so that only the devices
* of the vbn side reach vbn_own. vbp's own noise reaches vbn through the mirror, and the
* vbp source carries it.
vforce_own force_own 0 dc {vctrl}
xbias_own force_own vdd vbn_own vbp_own cp_bias_own vdd vss gq_replica_bias
xpump_own up upb dn dnb en vss vss vss force_own vbuf_own cp_bias_own vdd vss gq_charge_pump
cground vbp_own 0 1
iprobe_vbn 0 vbn_own dc 0 ac 1

.csparam high={vdd}

.control
* BIAS NODES
noise v(vbp) iprobe_vbp dec 5 1e5 1e9
setplot previous
let spectrum = inoise_spectrum
let f = frequency
let n = 0
while n < length(f)
  let hz = real(f[n])
  let value = spectrum[n]
  echo "density vbp $&hz $&value" >> noise_density.txt
  let n = n + 1
end
noise v(vbn_own) iprobe_vbn dec 5 1e5 1e9
setplot previous
let spectrum = inoise_spectrum
let f = frequency
let n = 0
while n < length(f)
  let hz = real(f[n])
  let value = spectrum[n]
  echo "density vbn $&hz $&value" >> noise_density.txt
  let n = n + 1
end

* LOOP NODE
* Idle between comparisons, and with both pump switches on through the reset pulse.
noise v(vctrl) iprobe_vctrl dec 5 1e5 1e9
setplot previous
let spectrum = inoise_spectrum
let f = frequency
let n = 0
while n < length(f)
  let hz = real(f[n])
  let value = spectrum[n]
  echo "density vctrl_idle $&hz $&value" >> noise_density.txt
  let n = n + 1
end
alter vup dc = high
alter vupb dc = 0
alter vdn dc = high
alter vdnb dc = 0
noise v(vctrl) iprobe_vctrl dec 5 1e5 1e9
setplot previous
let spectrum = inoise_spectrum
let f = frequency
let n = 0
while n < length(f)
  let hz = real(f[n])
  let value = spectrum[n]
  echo "density vctrl_on $&hz $&value" >> noise_density.txt
  let n = n + 1
end
.endc
.end
