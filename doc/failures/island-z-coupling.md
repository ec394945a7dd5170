# Island to z coupling on the redrawn amplifier

The first drawing of the resized amplifier passed step_settling on the extracted core with little
margin: 0.644 mV at ss_cold against the limit of 0.68 mV, with 0.426, 0.555 and 0.482 mV at tt,
ss_hot and ff_hot (`signoff sim signoff/goush.toml step --corner tt,ss_cold,ss_hot,ff_hot -j 2`,
extracted core). The schematic reads 0.257 mV at ss_cold.

Scratch runs of the ss_cold step deck with parts of the extraction removed found the cause. Taking
away the 3.4 fF between y and z alone brought the figure to 0.434 mV, while taking away every
coupling of the cascode node, boost and the PMOS source changed it by 0.01 mV. In hold the ADC's
charge moves z by about 90 mV. A capacitance C from z to the island then leaves C dz / C2 on out,
which is 0.3 mV for 3.4 fF, and this differs between a step up and a step down. About 1.9 fF of it
was the metal of the bypass switch's drain and source stripes, and the rest was the edge of C2's
TopMetal1 plates beside the Cz units, whose top plates are z.

Fix:
- The bypass switch has staggered contacts like the TG, so its y and z metal1 face each other only
  at the middle of the fingers (3.4 fF to 1.6 fF).
- The array now has C1 units between C2 and Cz, so the island's plates face only plates of out
  (1.6 fF to 0.3 fF).

step_settling then reads 0.453 mV at ss_cold (0.217, 0.368 and 0.250 mV at tt, ss_hot and ff_hot).
Most of what is left over the schematic comes from the extraction's devices rather than its wiring.
The extracted netlist holds each finger of m1 as a device of its own, and a scratch run with m1
put back as one 32-finger device read 0.225 mV at ss_cold with no wiring capacitance at all and
0.213 mV with the extraction's pre_layout=0, against 0.417 mV for the 32 single fingers.
