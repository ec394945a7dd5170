# Slow tail after a step, from the cascode bias

The step bench read 1.1 mV at tt, and the error was the same for every booster size tried. z moves
by up to 90 mV when the ADC capacitor is connected, and that step coupled into vcp through the 0.1 pF
gate-drain capacitance of the PMOS cascode. vcp came from a 25 uA diode and took about 6 ns to
recover, and the shifted cascode changed the current of the PMOS source meanwhile.

Fix: vcp is decoupled to vdd with 2 pF and its diode runs at 100 uA. The step error at tt fell to
0.28 mV.
