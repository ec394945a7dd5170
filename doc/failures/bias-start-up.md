# Bias drift after the first track phase

The first func runs showed VM drifting by 30 mV over 300 ns. The DC point was taken in hold, where
the island floats and settled at 0.2 V, so the amplifier was off and z sat at vdd. The first track
phase pulled z down by 0.7 V, which kicked vcp to -0.2 V through the PMOS cascode, and the 20 kohm
filter on the mirror gate recovered with a 64 ns time constant.

Fix: the benches start in track (clk high at t = 0), where y and z are joined at DC; the filter
resistor was removed and the mirror gate decoupled to vdd with 0.6 pF.
