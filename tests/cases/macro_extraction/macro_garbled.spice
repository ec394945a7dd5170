* goush, cut short
.subckt goush vin out outb clk iref vdd vss
C0 track vss
.ends goush
