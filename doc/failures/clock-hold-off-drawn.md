# Hold off past 250 ps on the drawing

With the bypass-off edge mended, func on the extracted core and driver at the four corners and six
crossings met every row, but hold turned off 257 ps after clk rises at ss_hot and ss, 1.08 V,
85 C with best-case passives, and 256 ps at ss_cold, against 100 to 250 ps in the timing plan
(hold off read from the runs' edges.txt, 231 ps at ss_hot with the schematic driver).

Cause: hold off follows clk through clock_b, hold_off and the hold driver, and clock_b moves it by
1.45 ps per fF at ss_hot. The clock inverter sat at the left end of the bypass row, so clock_b ran
28 um along that row, up a riser and 35 um along the hold row to the hold gate, 25.7 fF in all.
hold_off and hold lay on the tracks next to vdd.

Fix: the clock inverter is placed in the hold row, just left of the hold gate and under the track
ramp's switch, with an empty track between clock_b and hold_enable and on each side of vdd above
the hold row. clock_b now carries 18.7 fF, hold_off 11.8 fF and hold 11.8 fF, and hold turns off
245 ps after clk rises at ss_hot and 243 ps at ss_cold (func, extracted core and driver).
