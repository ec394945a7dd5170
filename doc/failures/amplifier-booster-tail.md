# Slow tail from the booster

With the wider input and cascode devices but the old 25 uA booster, the amplifier bench gave 57 dB
or more over z's range, yet the step bench got worse: 0.895 mV at ff_hot and 0.588 mV at ss_hot.
At ff_hot the held sample still moved by about 0.8 mV per ns at the 4 ns reading.

The booster's loop crossed unity at only 120 to 280 MHz, because the wider cascode put more
capacitance on the boost node. The boosted output resistance therefore built up over a few ns after
each step of z, well after the main loop had settled, and the cascode node was still moving when the
sample was read.

Fix: the booster runs at 100 uA (load 32 um by 1 um) with a 192 um by 0.5 um input, so its loop
crosses unity at 0.5 to 0.9 GHz with 69 degrees of margin or more. The step error fell to 0.29 mV
at ff_hot and 0.42 mV at ss_hot.

The same runs showed the second largest dynamic term. The cascode gate vcp is kicked by z through
the PMOS cascode's gate-drain capacitance and recovers slowly, and with vcp held by an ideal source
the error at ss_hot fell from 0.42 mV to 0.22 mV. The vcp diode now runs at 200 uA instead of
100 uA, which brought the error from 0.42 mV to 0.34 mV. The rest of that term (about 0.13 mV at
ss_hot) is left, since more diode current costs power.
