# Ramp bias kicks that set the bypass on-delay

Raising the ramps to 0.4 mA and more made their sources 1.6 times larger in gate area, and with the
first driver's 1 pF on ramp_bias its ripple reached 45 mV at ff_hot and 38 mV at tt (scratch copies
of the clock deck, schematic). A scratch func deck with 10 pF on ramp_bias (ripple 4.6 mV) moved
the bypass on-delay by 27 ps at ff_hot and the hold gap by 7 ps, so part of each delay came from
the kicks of the other ramps' switches rather than from the mirrored current.

Cause: each tail switch swings its source's tail node by about 0.3 V, and the source's gate
capacitance passes that onto ramp_bias. The diode recovers over several nanoseconds, so a kick from
one ramp is still there when the next one runs.

Fix: 1.6 pF on ramp_bias (33 um square), grown with the sources' gate area. The ripple is 22 to
30 mV over the corners and crossings, below the first driver's 34 to 49 mV (clock bench), and the
ramps were trimmed with it in place. Doubling the diode's current to 50 uA did not reduce the
ripple (the kick is set by the capacitance) and cost 30 uW, so the diode stays at 25 uA.
