# Pedestal read while the hold switch opens

The pedestal bench read 0.52 mV at ss_cold while single-level runs of the same circuit gave less
than 0.05 mV. The bench read out at the hold switch's turn-off edge, and the charge of that switch
kicks out through the ADC capacitor by a few mV there, at a rate that made the reading depend on
the level.

Fix: out is read 100 ps before the hold switch turns off, which is still the end of the hold phase.
The pedestal change is now 0.02 to 0.04 mV at the four corners.
