# Clock driver drawn over its wiring budget

The clock note's budget allows 5 fF of wiring on each inner node of the driver and 10 fF on each
output inside it, and lets a node carry more only where another on the same edge carries less, so
that the sum of the excess times each node's shift per fF stays at zero or below. The drawn
driver's extraction (`signoff extract signoff/goush_clock.toml goush_clock`, read by
scripts/clock_wiring_report.py) carries 5.2 to 35.9 fF on the inner nodes and 9.3 to 21.3 fF on
the outputs. The weighted excess is 64.2 ps on hold on and 55.5 ps on bypass on at ss_hot (32.9 and
26.6 ps at ff_hot).

Cause: most of each node's capacitance is the drawing's structure, not its route lengths. Every
source and drain stripe leaves by its own metal2 drop across the channel to its bus, each channel's
vss tracks are full-width tie strips on metal1 beside the buses, the ramp nodes lie between vss
shields as the plan asks, and gates run over the n-wells. Nodes that move together share several
fF (track_det and track_pass 8.6 fF, the two sides of the pass gate; bypass_off and bypass_pass
7.1 fF), which the rule counts as a load to vss.

Three attempts, each on a scratch copy of the tree at 611922e, measured by the same extraction and
report:

| Attempt | Hold on, ss_hot (ps) | Bypass on, ss_hot (ps) | What else moved | Kept |
|---|---|---|---|---|
| As drawn | 64.2 | 55.5 | | |
| 1. Bus pitch 0.9 um instead of 0.6 um in the driver's channels | 62.9 | 49.3 | every row's channels grow, the drops lengthen | no |
| 2. Eleven devices on the hold and track paths in fewer, wider fingers (up to the row's 6 um), for example track_det_p 4 x 6 um for 6 x 4 um | 59.8 | 55.0 | | no |
| 3. The ramp MIMs cut until the weighted excess is zero: hold ramp 5.8 to 3.07 um square (50 to 14 fF), bypass ramp 13.5 to 12.68 um square (273 to 241 fF) | about -1.7 | about -1.1 | func: hold gap 50 ps at ss_hot_bcs, 53 ps at ss_hot, 73 ps at ff_hot; reconnect_gap 118 ps at ff_hot | no |

Attempt 3's figures count the MIM that each ramp gives up (1.5 fF per um square) as negative
excess, and its func runs are `signoff sim runs/crossings.toml func --corner
ss_hot,ss_hot_bcs,ff_hot -j 3` on the copy, with the drawn core and bias. Meeting the budget on
paper takes the hold gap from 109 ps to 50 ps at ss_hot_bcs, below the 100 ps that the hold ramp
was sized for (failure note "Hold gap trimmed on the schematic core"), and reconnect_gap from 159
ps to 118 ps at ff_hot. The paper rule overstates the drawing's effect: the whole circuit's edges
on the extracted driver are within a few ps of the design run that holds the budget's loads on the
schematic (clock driver note, "Whole circuit"). Over the four corners and six crossings close_gap
is larger on the drawing at nine runs (by 2.0 to 15.8 ps) and 5.4 ps smaller at ss_hot_bcs, and
reconnect_gap is 5 to 14 ps smaller at nine runs and 3 ps larger at ss_hot_bcs.

State: open. The budget is listed in signoff/pending as clock_wiring_budget, with the window rows
met on the extraction at every corner and crossing (close_gap 124.9 ps at ss_hot at worst).
