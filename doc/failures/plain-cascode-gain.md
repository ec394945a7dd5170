# Plain cascode short of 55 dB

A plain NMOS cascode with a PMOS cascode load gave 46 to 50 dB in the amplifier bench at tt. The
sg13_lv NMOS has an intrinsic gain of only 13 to 25 (gm/gds at 0.2 to 0.5 V across it), and a longer
input device puts too much gate capacitance on the island.

Fix: the NMOS cascode is regulated by a local booster (a long NMOS in weak inversion with a 25 uA
PMOS load), which holds the input drain near 0.25 V and multiplies the cascode's output resistance.
The amplifier bench now gives 52 to 64 dB at tt over VM plus or minus 0.1 V. The bias port vcn of the
plan has no use and was dropped.

Larger boosters (96 um by 1 um, or 100 uA) were tried for a lower input drain voltage and gave a
peak near 3 GHz in the open-loop response, because the gate capacitance on the input drain slows the
booster's own loop.
