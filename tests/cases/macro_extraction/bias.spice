* goush_bias, a small stand-in for the extraction
.subckt goush_bias iref vcp vdd vss
C0 iref vss 50f
C1 vcp vss 40f
C2 iref vcp 5f
.ends goush_bias
