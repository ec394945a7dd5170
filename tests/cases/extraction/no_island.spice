* goush_core, a small stand-in for the extraction
.subckt goush_core vin out outb track track_b bypass bypass_b hold vbp vcp vdd vss
X2 out z cap_cmim l=10u w=10u
C6 z vss 30f
C7 out z 5f
C8 vss out 2e-14
C9 outb vss 2f
C10 hold hold 9f
.ends
