* goush_bias, extracted by Magic
.subckt goush_bias iref vcp vdd vss
X0 iref iref vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X1 iref vdd cap_cmim l=20u w=20u
Cw0 iref vcp 3e-15
Cw1 vcp iref 1e-15
Cw2 iref vdd 7e-15
Cw3 vcp vss 5f
Cw4 vdd vss 2e-14
.ends goush_bias
