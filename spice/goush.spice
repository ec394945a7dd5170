* goush

.include goush_core.spice
.include goush_bias.spice
.include goush_clock.spice

.subckt goush vin out outb clk iref vdd vss
xclock clk track track_b bypass bypass_b hold iref vdd vss goush_clock
xbias iref vcp vdd vss goush_bias
xcore vin out outb track track_b bypass bypass_b hold iref vcp vdd vss goush_core
.ends goush
