* goush_core, a small stand-in for the extraction
.subckt goush_core vin out outb track track_b bypass bypass_b hold vbp vcp vdd vss
C0 track vss 10f
C1 track_b vss 20f
C2 bypass vss 10f
C3 bypass_b vss 10f
C4 hold vss 20f
C5 vbp vss 100f
C6 vcp vss 50f
C7 track track_b 2f
.ends goush_core
