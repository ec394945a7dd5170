* goush_clock, a small stand-in for the extraction
.subckt goush_clock clk track track_b bypass bypass_b hold vbp vdd vss
X0 hold_ramp vss cap_cmim w=5.8u l=5.8u
C0 ramp_bias vss 1f
C1 clock_b vss 1f
C2 bypass_ramp_tail vss 1f
C3 clock_late vss 1f
C4 bypass_off vss 1f
C5 bypass_stack vss 1f
C6 bypass_on vss 1f
C7 track_late1 vss 1f
C8 track_late2 vss 1f
C9 track_ramp vss 1f
C10 track_tail vss 1f
C11 track_reset vss 1f
C12 track_det vss 1f
C13 track_late3 vss 1f
C14 track_det_stack vss 1f
C15 track_on vss 1f
C16 bypass_pass vss 1f
C17 track_pass vss 1f
C18 hold_tail vss 1f
C19 hold_enable vss 1f
C20 hold_off vss 1f
C21 hold_stack vss 1f
C22 track vss 1f
C23 track_b vss 1f
C24 bypass vss 1f
C25 bypass_b vss 1f
C26 hold vss 1f
C27 vbp vss 1f
C100 hold_ramp vss 4f
C101 hold_ramp clock_b 0.2f
C102 clock_b hold_ramp 1e-16
C103 hold hold_ramp 0.6f
C104 vss bypass_ramp
+ 9f
C105 vbp clk 0.25f
.ends
