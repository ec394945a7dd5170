# Floating nodes below vss

The clock bench's node range and stress list found the internal nodes of both NAND stacks kicked
below vss while they float: hold_stack to -0.185 V at ff_hot (1.51 V from drain to source of
xhold_off_clock_n) and bypass_stack to -0.15 V. The reset stack of the track ramp, with the clock_b
PMOS on the ramp side, lifted the ramp to vdd + 0.12 V at ff_cold_high.

A trial that swapped the bypass NAND's stack so a clear device could hold its middle node lifted
clock_late by 0.4 V, because the 14.4 um NMOS then had its gate on that small node and its drain on
bypass_off.

Fix: the bypass stack keeps its order and gets 45 fF of MIM, the hold stack gets a 1 um NMOS on
clk that holds it at vss in track, the clock_b PMOS of the reset stack moved to the vdd side, and
track_late2 got a stronger NMOS against the ramp's kick. At ff_hot and ff_cold_high every node now
stays within 0.1 V of the rails and the largest terminal pair is 1.43 V.

The whole-circuit stress bench later found a third one. The stack of the track detector's series
pair (track_det_stack) floats while clk and track_late3 are both low and was kicked to -0.19 V when
clk fell, which put 1.48 V from drain to source of xtrack_det_clock_n at ff_hot. It got 96 fF of MIM
to vss, like the bypass stack, and the clock driver's largest terminal pair in that bench is now
1.40 V at ff_hot and 1.42 V at ff_cold_high (`signoff sim runs/crossings.toml stress --schematic
--corner tt,ff_hot,ff_cold_high`). The TG turn-on moves 5 to 11 ps later (track_gap_ps of func at tt, ss_hot and ff_hot).
