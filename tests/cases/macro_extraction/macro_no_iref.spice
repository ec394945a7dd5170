* goush with no iref net
.subckt goush vin out outb clk vdd vss
C0 track vss 30f
C1 track_b vss 35f
C2 bypass vss 22f
C3 bypass_b vss 18f
C4 hold vss 30f
C6 vcp vss 90f
C7 track track_b 2f
C8 clk vss 30f
C11 track vss 1.5f
C12 bypass vss 6f
C13 bypass bypass_b 3f
C14 track_b hold 0.5f
C20 xclock_bypass_ramp vss 9f
C21 xclock_track_ramp vss 5f
C22 xclock_hold_ramp vss 6f
C23 xclock_hold_ramp hold 0.2f
.ends goush
