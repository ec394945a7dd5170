# A 0.35 mA ramp that moved 2.2 ps per fF

A bypass ramp sized from the rule alone, 0.35 mA on 209 fF of MIM, moved bypass on by 2.23 ps per fF
added on the ramp node at ss_hot (scratch copies of the func deck, 5 fF, schematic core), against
the 2 ps per fF asked of every ramp.

Cause: the rule counts the ramp's swing to mid-supply, about 0.6 V. The edge that matters is the
detector's output, and the detector's PMOS reaches full drive only well past its threshold, so the
effective swing is near 0.8 V at ss_hot. The source's current at mid-ramp is also 12 to 17 % below
the mirror ratio, because of the switch's drop and the kicks on ramp_bias.

Fix: the bypass source was raised to 18 copies of the bias diode (0.38 to 0.40 mA at mid-ramp) and
its MIM grown to match, 1.75 ps per fF at ss_hot. The hold ramp (20 copies, 0.37 to 0.43 mA at
mid-ramp) moves hold on by 1.78 ps per fF there (`make clock-sensitivity`, clock bench). The
mid-ramp currents were read on scratch copies of the clock deck.
