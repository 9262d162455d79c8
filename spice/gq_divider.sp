* Divide by 8, three toggling TSPC flops
.subckt gq_divider in out vdd vss

* INPUT BUFFER
Nbuffer_p clock in vdd vdd pmos_slvt l=20n nfin=2       $ same input load as the sampler buffer
Nbuffer_n clock in vss vss nmos_slvt l=20n nfin=2       $ same input load as the sampler buffer

* DIVIDE BY TWO STAGES
* Each stage toggles from its own qb, so every start state divides by 8.
Xstage1 stage1_qb clock stage1_q stage1_qb vdd vss gq_tspc_dff
Xstage2 stage2_qb stage1_q stage2_q stage2_qb vdd vss gq_tspc_dff
Xstage3 stage3_qb stage2_q out stage3_qb vdd vss gq_tspc_dff

* WIRE LOADS
Cwclock clock vss {0.15f*wire_scale}
Cwstage1_q stage1_q vss {0.15f*wire_scale}
Cwstage1_qb stage1_qb vss {0.15f*wire_scale}
Cwstage2_q stage2_q vss {0.15f*wire_scale}
Cwstage2_qb stage2_qb vss {0.15f*wire_scale}
Cwstage3_qb stage3_qb vss {0.15f*wire_scale}
.ends gq_divider
