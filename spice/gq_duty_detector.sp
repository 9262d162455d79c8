* Duty detector, resistor averages of the phase outputs
.subckt gq_duty_detector o0 o90 o180 o270 dd_a dd_b dd_ref vdd vss

* PAIR A
* Each output sees 20 kohm, light next to its 10 fF load and buffer.
Ra0 o0 dd_a {20k*res_scale}
Ra180 o180 dd_a {20k*res_scale}
Ca dd_a vss {80f*cap_scale}

* PAIR B
Rb90 o90 dd_b {20k*res_scale}
Rb270 o270 dd_b {20k*res_scale}
Cb dd_b vss {80f*cap_scale}

* HALF SUPPLY REFERENCE
* The reference copies pair A's source resistance and capacitance, so the comparator's
* kickback settles alike on both inputs.
Rref_top vdd dd_ref {20k*res_scale}
Rref_bottom dd_ref vss {20k*res_scale}
Cref dd_ref vss {80f*cap_scale}
.ends gq_duty_detector
