# Close gap with a ramp on the hold gap alone

The first cut kept the first circuit's inverter chain for the bypass and the TG and timed only the
hold gap and the bypass on-delay with ramps from the reference current. The func edges at ss_hot
and ff_cold_high (scratch copies of the func deck, two periods) gave a close gap of -32 ps at ss_hot
and a hold gap of 128 ps at ff_cold_high against 227 ps at ss_hot.

Cause: hold on is the bypass delay, the TG's gap after the bypass, the TG's own NMOS-to-PMOS skew
and the hold gap in series. The chain between the bypass and the TG grew 2.3 times from ff to ss,
and the TG's NMOS turned off 459 ps after clk at ss_hot, so no hold gap of 100 ps fit before the
ADC's switch closes at 650 ps. The hold ramp's detector, NAND and driver also added gate delay
that grew with the corner.

Fix: the TG's edge is timed by its own short ramp from clock_b, with only about 1.5 gate stages
more than the bypass path, and the hold ramp starts from the TG's detector. Hold on at ss_hot is
now 519 ps after clk (close gap 135.8 ps).
