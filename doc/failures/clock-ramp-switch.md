# Ramps that followed the corner

Two early ramp cells did not give a corner-independent delay.

- A PMOS current source charging the ramp through a switch on the ramp side. The node between the
  switch and the long source device sat at vdd while off and dumped its charge into the ramp when
  the switch closed. The ramp took 104 ps at ss_hot and 43 ps at ff_cold_high, 2.4 times apart.
- The same PMOS source with the switch on the vdd side. The switch then moved the source terminal
  of a 48 um x 1 um device, whose gate capacitance kicked the PMOS bias by 0.26 V at ss_hot, and
  the ramps ran for 0.7 ns and more.

Fix: NMOS ramps only, discharged from vdd by short (0.3 um) NMOS copies of a narrow diode with about
0.35 V of overdrive, so the sources carry their current in a few microns. The switch sits between
the source and vss, where the node only moves by the source's overdrive, and ramp_bias has 1 pF
to vss. The ramps now cross mid-supply within 1.3 times of each other from ff_cold_high to ss_hot.
