# Slow ramp detectors

With 100 to 300 ps ramps, the inverter that detects each ramp added as much delay as a gate chain,
and it grew with the corner: 157 ps at ss_hot and 91 ps at ff_cold_high after the track ramp, 134
and 66 ps after the hold ramp (scratch func decks). A slow ramp leaves the detector's PMOS barely on
around mid-supply, and a detector loaded with the pair's gates needs the ramp well below it.

Fix: the track ramp became a steep one (1.1 mA into mostly device capacitance, 48 to 62 ps) with
a wide switch, since the first 4 um switch limited the current at ss_hot. Its detector has a strong
PMOS and a weak NMOS, so it trips early on the falling ramp, and drives the pair directly. A series
pair of clk and track_late3 pulls the detector down at the start of track, where its weak NMOS
alone left the track edge 90 ps slow.
