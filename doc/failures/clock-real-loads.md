# Edges with the network's real gate loads

The first clock bench loaded the outputs with 30 to 80 fF of kit gates. With the gates that each
output really drives (XMprecharge alone is 40 um on track and bypass), track rose in 90 ps and bypass
in 65 ps at ss_hot, and bypass_b rose 48 ps before bypass fell.

Fix: wider bypass and track drivers and pass gates, a weaker bypass_on NMOS to hold bypass_b back,
a stronger clock_b NMOS and the track detector's helper pair. Every output edge is 50 ps or faster
at ss_hot and the pair skews are within 15.3 ps at every corner. Slowing bypass_b also delays the
bypass bootstrap's turn-off, so the bypass NAND's clk PMOS was shortened from 0.17 um to 0.15 um to
keep the close gap.
