* goush_clock, a small stand-in for the extraction
.subckt goush_clock clk track track_b bypass bypass_b hold vbp vdd vss
C0 track vss 20f
C1 track_b vss 15f
C2 bypass vss 12f
C3 bypass_b vss 8f
C4 hold vss 10f
C5 clk vss 30f
C6 vbp vss 4f
C7 vbp clk 0.3f
C8 bypass_ramp vss 9f
C9 track_ramp vss 5f
C10 hold_ramp vss 6f
.ends goush_clock
