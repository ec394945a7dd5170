# Bypass off past 250 ps on the first drawing

The first drawing of the clock driver passed DRC and LVS, and the clock bench's window row held
(122.2 ps at ss_hot). The func bench on its extraction, with the extracted core, turned the bypass
off 262.5 ps after clk falls at ss_hot (bypass_delay_ps), against 250 ps in the timing plan and
232.1 ps with the schematic driver (`signoff sim runs/crossings.toml func --corner
ss_hot,ss_hot_bcs -j 2`).

Cause: bypass_off, the NAND's output, carried 35.5 fF of wiring. Its Metal3 bus ran beside the vdd
bus along most of the bypass row (15.4 fF to vdd with the NAND's own stripes), and bypass_pass and
bypass_on sat on the next tracks. The NAND's 30 um clk PMOS had its drain and source stripes
contacted over the whole finger, side by side.

Fix: an empty track on each side of bypass_off and between bypass_pass and bypass_on, one between
bypass and bypass_b, and the clk PMOS drawn with staggered contacts, its source on a vdd bus below
the row. bypass_off now carries 24.0 fF, bypass_pass 16.5 fF and bypass 14.8 fF, and the bypass
turns off 239.2 ps after clk at ss_hot and 113.6 ps after it at ff_cold_high (func, extracted core
and driver).
