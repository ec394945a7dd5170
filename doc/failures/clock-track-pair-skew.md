# Track pair skew after the stronger detector

Widening the track detector's PMOS to 24 um and the track drivers made the TG's turn-off faster,
but track then rose in 52 ps (20 to 80 %) at ss_hot, and track_b fell 17.7 ps after track rose
(clock bench, schematic), against 50 ps and the 15 ps that the pairs are held to.

Cause: the detector's weak NMOS and its helper pair now pull down against a PMOS twice as wide,
and track_on's larger load (the 24 um track_b PMOS) slowed track_b's fall.

Fix: the helper pair went from 12 um to 18 um, the track PMOS driver from 28 um to 32 um, track_on's
PMOS from 14 um to 16 um and track_b's NMOS from 8.3 um to 12 um. track rises in 47.0 ps at ss_hot
and both track skews are within 9.3 ps at every corner and crossing (clock bench).
