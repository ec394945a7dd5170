* goush_core, a small stand-in for the extraction
.subckt goush_core vin out outb track track_b bypass bypass_b hold vbp vcp vdd vss
X0 y out cap_cmim l=10u w=10u
X1 y out cap_cmim l=10u w=10u
X2 out z cap_cmim l=10u w=10u
C0 y vss 10f
C1 vin y 0.15f
Cw2 y vin 0.1f
C3 y gate_tg 0.1f
C4 track y 1.5f
C5 y xnetwork_xboot_tg_top
+ 0.05f
C6 z vss 30f
C7 out z 5f
C8 vss out 2e-14
C9 outb vss 2f
C10 hold hold 9f
C11 xamplifier_cascode vss 12f
C12 z xamplifier_cascode 3f
C13 xamplifier_boost xamplifier_cascode 0.5f
C14 vdd xamplifier_xstage_source 7f
.ends
