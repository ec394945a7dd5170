* goush_core

.include goush_network.spice
.include goush_amplifier.spice

.subckt goush_core vin out outb track track_b bypass bypass_b hold vbp vcp vdd vss
xnetwork vin out outb y z gate_tg gate_bypass track track_b bypass bypass_b hold vdd vss goush_network
xamplifier y z vbp vcp vdd vss goush_amplifier
.ends goush_core
