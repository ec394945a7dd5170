# Gate bootstrap

`goush_bootstrap` drives the gate of one NMOS switch with the bootstrapped switch of Abo and Gray
("A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter", IEEE Journal of
Solid-State Circuits, 1999). A 1.18 pF MIM capacitor is charged to vdd while the switch is off and
is then placed between the source side of the switch and its gate, so the gate sits 0.85 to 0.92 vdd
above the source at every input level. One cell serves both switches of the track-and-hold, the
NMOS of the input transmission gate (W = 40 um) and the bypass switch across the amplifier
(W = 14 um). The switch itself belongs to the network and is not part of the cell. The TG's
instance follows out and the bypass's follows z.

## Ports

| Port | Direction | Description |
|---|---|---|
| source | in | Side of the switch that the gate follows (out for the TG, z for the bypass) |
| gate | out | Gate of the switch |
| on | in | High (vdd) in the on phase, from the clock driver |
| on_b | in | Complement of on |
| reset | in | High while the bottom plate is held at vss, hold from the clock driver |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | Ground and p-substrate |

## Circuit

In the off phase XMreset, on the reset port, holds the bottom plate at vss and XMcharge, a PMOS whose gate is the
switch gate, charges the top plate to vdd. XMdischarge pulls the gate to vss through XMcascode, and
XMrelease holds pass_gate at vdd so that XMpass is off.

At the on edge XMprecharge and XMkeeper raise the precharge node, and XMcascode passes it on to
the gate, which rises to about vdd - Vt with charge taken from vdd. XMtrack then conducts and ties
the bottom plate to the source. XMstart pulls pass_gate down to the bottom plate, XMpass connects the
top plate to the gate, and XMfollow keeps pass_gate on the bottom plate for the rest of the phase.

At the off edge XMdischarge pulls the gate down through XMcascode. XMpass stays on until the top
plate has come within a threshold of vdd, so the top plate falls with the gate and takes the
bottom plate below the source while XMtrack still conducts. No device then sees more than vdd +
0.1 V between its terminals, but the charge is drawn through XMtrack from the source node. This is
why the TG's instance follows out, where the hold loop returns that charge, and not vin. XMreset
pulls the bottom plate to vss only once reset (hold) rises, after the switch is off. On on_b it
would short the source to vss through XMtrack for a few tens of ps.

The precharge is our addition to the classic circuit. Without it the first part of the gate charge
comes from the capacitor while the bottom plate floats, and the bottom plate dips below vss until
XMtrack conducts. Any NMOS with its gate on `on` and a terminal on the bottom plate then sees vdd
plus the dip. XMcharge and XMpass have their n-wells on the top plate, which floats up to the
source level plus vdd in the on phase.

| Instance | Device | W / L (um), fingers |
|---|---|---|
| XCboost | cap_cmim | 28 x 28 (1.18 pF) |
| XMcharge | sg13_lv_pmos | 4 / 0.13 |
| XMpass | sg13_lv_pmos | 24 / 0.13, 3 |
| XMrelease | sg13_lv_pmos | 3.2 / 0.13 |
| XMstart | sg13_lv_nmos | 2.8 / 0.13 |
| XMfollow | sg13_lv_nmos | 1.4 / 0.25 |
| XMtrack | sg13_lv_nmos | 16 / 0.13, 2 |
| XMprecharge | sg13_lv_nmos | 40 / 0.13, 5 |
| XMkeeper | sg13_lv_pmos | 2.8 / 0.13 |
| XMcascode | sg13_lv_nmos | 44 / 0.25, 6 |
| XMdischarge | sg13_lv_nmos | 20 / 0.13, 3 |
| XMreset | sg13_lv_nmos | 16 / 0.13, 2 |

The gate node of the input switch is about 160 fF, of which 65 fF is the switch. The clock inputs
load `on` with 42.8 um of NMOS and 3.2 um of PMOS gate per instance, `on_b` with 20 um of NMOS
and 2.8 um of PMOS, and `reset` with 16 um of NMOS. The cell is drawn (layout/bootstrap.tcl), so
its schematic carries no wire estimates and the whole-circuit benches see its extraction.

## Bench

`benches/bootstrap.spice` holds two instances. The input case drives `source` from a DC level
through 50 ohm and loads the 40 um switch with 1.2 pF of MIM on its other side. The bypass case
drives `source` through 100 ohm and loads a 14 um switch with 0.3 pF. `on` and `on_b` come from two
transistor inverters (12 um NMOS, 18 um PMOS) driven by complementary 100 MHz pulses with 100 ps
edges through 50 ohm. `reset` comes from a third inverter and is high from 200 ps after on_b rises
to 200 ps before it falls, as hold is in the core. The supply
ramps from 0 V, so every node starts at 0 V and the first off phase has to charge the capacitors.
Both cases run at source levels of 0.30, 0.55 and 0.75 V (alterparam and reset in the control
block), for 35.5 ns. Steady-state figures are taken in the third period.

| Figure | Meaning |
|---|---|
| vgs_first, vgs_on | Gate - source 1 ns after the first and the third on edge |
| vgs_end | Gate - source 50 ps before the third off edge |
| vgs_frac | Lowest of the three over vdd |
| droop_mv | vgs_on - vgs_end |
| gate_off_mv | Largest gate voltage from 1 ns after the off edge to the end of the off phase |
| ton_ps, trise_ps | on at 50 % to gate at 50 % of its final value, and gate 20-80 % |
| toff_ps, tfall_ps | on_b at 50 % to gate at 50 %, and gate 80-20 % |
| power_uw | vdd times the mean current into the instance's vdd over one period |
| charge_fc | Charge drawn from the source node into the cell over one period |
| stress_local_v | Worst terminal pair of every device and switch over the whole run, leaving out pairs to the grounded p-substrate |
| stress_v | The same with the substrate pairs included |

Figure names end in the switch (`tg` input, `bp` bypass) and the level in mV, for example
`ton_ps_tg_750`. The deck also prints the worst over all cases (`vgs_frac_min`, `ton_ps_max` and
so on), the clock edges of the last run and the device behind each stress figure.

## Results

The figures below come from `signoff sim signoff/goush.toml bootstrap --schematic --corner
tt,ss_cold,ss_hot,ff_hot` (schematic).

| Figure | Target | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| vgs_frac_min | 0.8 or more | 0.881 | 0.891 | 0.886 | 0.865 |
| droop_mv_max | under 20 | 0.00 | 0.00 | 0.00 | 0.01 |
| gate_off_mv_max | under 10 | 1.16 | 1.44 | 1.67 | 0.88 |
| ton_ps_max | | 98.2 | 181.3 | 164.8 | 63.1 |
| tfall_ps_max | 50 at ss_hot | 28.5 | 32.6 | 39.0 | 29.4 |
| power_uw_max | | 54.0 | 40.9 | 42.1 | 69.6 |
| charge_fc_max | | 148 | 128 | 133 | 174 |
| clock_on_rise_ps | | 33.2 | 41.0 | 43.1 | 29.5 |
| clock_on_b_rise_ps | | 35.2 | 37.8 | 41.9 | 32.5 |
| stress_local_v | vdd + 0.1 | 1.268 | 1.273 | 1.224 | 1.383 |
| stress_v | see below | 1.842 | 1.747 | 1.738 | 1.931 |

The worst local pair is the drain-source of XMstart in the bypass instance at 0.30 V (tt, ff_hot)
or the drain-source of XMcascode in the bypass instance at 0.75 V (ss). The worst pair overall is
the gate-bulk of XMfollow in the bypass instance at 0.75 V at every corner.

The turn-on is slower than in the first cut (83 ps at tt and 141 ps at ss_cold then), because the
bench's bypass switch is now the network's 14 um and its clock inverters are transistors in place
of library cells. In the whole circuit the TG turns on 105 ps or more after the bypass
(track_gap_ps of func at every corner), which is the clock driver's margin, not this cell's.

Per switch and level (power and charge per instance at 100 MHz):

| Corner | Switch | Level (V) | Vgs on (V) | Vgs end (V) | Vgs/vdd | Droop (mV) | Off (mV) | ton (ps) | Rise (ps) | toff (ps) | Fall (ps) | Power (uW) | Charge (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | input | 0.30 | 1.081 | 1.081 | 0.901 | -0.13 | 1.09 | 83 | 92 | 45 | 29 | 51 | 107 |
| tt | input | 0.55 | 1.068 | 1.068 | 0.890 | -0.16 | 1.10 | 93 | 94 | 46 | 28 | 53 | 130 |
| tt | input | 0.75 | 1.057 | 1.058 | 0.881 | -0.16 | 1.10 | 98 | 96 | 47 | 28 | 54 | 148 |
| tt | bypass | 0.30 | 1.103 | 1.103 | 0.919 | -0.12 | 1.15 | 82 | 87 | 40 | 26 | 47 | 82 |
| tt | bypass | 0.55 | 1.093 | 1.093 | 0.911 | -0.15 | 1.15 | 92 | 88 | 41 | 25 | 48 | 100 |
| tt | bypass | 0.75 | 1.085 | 1.085 | 0.904 | -0.14 | 1.16 | 96 | 89 | 42 | 25 | 49 | 115 |
| ss_cold | input | 0.30 | 0.986 | 0.986 | 0.906 | -0.35 | 1.37 | 163 | 160 | 65 | 32 | 38 | 86 |
| ss_cold | input | 0.55 | 0.974 | 0.974 | 0.897 | -0.38 | 1.37 | 174 | 164 | 67 | 32 | 40 | 109 |
| ss_cold | input | 0.75 | 0.964 | 0.965 | 0.891 | -0.38 | 1.37 | 181 | 167 | 68 | 33 | 41 | 128 |
| ss_cold | bypass | 0.30 | 1.003 | 1.004 | 0.920 | -0.34 | 1.44 | 162 | 154 | 59 | 28 | 35 | 63 |
| ss_cold | bypass | 0.55 | 0.994 | 0.995 | 0.912 | -0.37 | 1.44 | 173 | 156 | 61 | 28 | 36 | 81 |
| ss_cold | bypass | 0.75 | 0.987 | 0.988 | 0.907 | -0.37 | 1.44 | 179 | 157 | 62 | 28 | 37 | 97 |
| ss_hot | input | 0.30 | 0.986 | 0.986 | 0.901 | -0.19 | 1.57 | 143 | 148 | 68 | 39 | 39 | 91 |
| ss_hot | input | 0.55 | 0.974 | 0.974 | 0.892 | -0.23 | 1.57 | 157 | 152 | 70 | 38 | 41 | 114 |
| ss_hot | input | 0.75 | 0.964 | 0.964 | 0.886 | -0.23 | 1.58 | 165 | 155 | 71 | 39 | 42 | 133 |
| ss_hot | bypass | 0.30 | 1.003 | 1.003 | 0.914 | -0.17 | 1.66 | 141 | 142 | 61 | 35 | 36 | 69 |
| ss_hot | bypass | 0.55 | 0.994 | 0.994 | 0.907 | -0.21 | 1.66 | 155 | 144 | 63 | 34 | 37 | 87 |
| ss_hot | bypass | 0.75 | 0.987 | 0.987 | 0.901 | -0.21 | 1.67 | 162 | 145 | 64 | 34 | 38 | 103 |
| ff_hot | input | 0.30 | 1.170 | 1.170 | 0.886 | -0.00 | 0.84 | 50 | 64 | 36 | 29 | 66 | 130 |
| ff_hot | input | 0.55 | 1.153 | 1.153 | 0.874 | -0.00 | 0.84 | 58 | 65 | 37 | 28 | 68 | 155 |
| ff_hot | input | 0.75 | 1.141 | 1.141 | 0.865 | -0.01 | 0.84 | 63 | 66 | 38 | 28 | 70 | 174 |
| ff_hot | bypass | 0.30 | 1.196 | 1.196 | 0.906 | 0.01 | 0.88 | 49 | 60 | 32 | 27 | 62 | 103 |
| ff_hot | bypass | 0.55 | 1.184 | 1.184 | 0.897 | 0.01 | 0.88 | 57 | 61 | 32 | 26 | 63 | 124 |
| ff_hot | bypass | 0.75 | 1.175 | 1.175 | 0.890 | 0.01 | 0.88 | 62 | 61 | 33 | 25 | 64 | 139 |

Start-up holds at every corner. The capacitor charges from 0 V in the first off phase, and the
gate-source 1 ns into the first on phase is already 0.85 vdd or more (vgs_first, in the deck's
output).

## Problems on the way

- The classic circuit let the bottom plate dip to -0.37 V at the on edge (tt, 0.30 V), because
  the gate charged from the capacitor before XMtrack conducted. XMstart, with its gate on `on`,
  then saw 1.56 V. The fix is the precharge through XMcascode, a small XMstart and a wide XMtrack.
  The dip is now about 80 mV at most (ss_cold, 0.30 V).
- A first precharge device ran from vdd straight to the gate with its gate on `on`. At the off
  edge `on` falls while the gate is still near 1.7 V, which put 1.7 V across its gate oxide. The
  precharge was moved behind XMcascode.
- A device from the source to the bottom plate, gated by `on`, removed the dip but lifted the top
  plate before the gate rose, so XMcharge saw vdd plus the source level. It was dropped.
- A PMOS XMstart gated by `on_b` avoids the dip stress but cannot pull pass_gate below about
  0.57 V at ss_cold, and the switch never turned on there. It was dropped.
- With a short XMcascode and no keeper, the precharge node sat at vdd - Vt in the on phase and
  XMcascode saw 1.3 V drain-source at ss_cold. XMkeeper now holds that node at vdd, and the
  longer XMcascode (0.25 um, lower threshold) keeps it higher while the gate discharges.
- With sg13g2_inv_8 in the bench the on_b edges were 84 to 113 ps and the fall at ss_hot was
  57 ps. The bench's clock inverters are now transistors of the kit (12 um NMOS, 18 um PMOS),
  which also keeps the kit's standard-cell library out of the bench.
- XMreset on on_b shorted the source to vss through XMtrack at the off edge (42 to 201 mV of
  input kick in this bench, 107 to 203 mV in the whole circuit). It now has its own port, reset,
  driven by hold.
- In the bench control block, `$&name` ends a vector name at the first underscore, `if` does not
  compare strings, and `v(0)` does not exist. Vectors read with `$&` have no underscore, the case
  is chosen by an index, and ground is the node vss tied to 0 by a 0 V source.

## Open points

- stress_v reads 1.74 to 1.93 V against vdd + 0.1 V. The pairs are the gate-bulk of every NMOS
  whose gate is the switch gate (XMtrack, XMfollow and the switch) and the drain junction of
  XMcascode, all against the grounded p-substrate. The gate must sit at least 0.75 V + 0.8 vdd =
  1.61 V above vss at ss, so no bootstrap that meets the gate-source requirement can meet this as
  worded. While those devices conduct, their channel is inverted and sits at the source level, so
  the oxide sees the gate-channel voltage (under 0.92 vdd, 1.05 to 1.18 V at 1.32 V) and the rest
  drops across the depletion layer under the channel, against the Process Specification's 1.65 V
  for the gate oxide. The junctions are reverse biased. The n-wells of XMcharge and XMpass reach the
  source level plus vdd against the substrate, which the 4-terminal models do not show.
  stress_local_v is therefore judged against vdd + 0.1 V, and the substrate pairs against the
  kit's junction rating. The datasheet states this case.
- At the off edge the top plate falls with the gate while XMtrack still conducts (see Circuit). In
  the whole circuit the TG's instance draws that charge from out, and the input kick is 28 to 64 mV
  at the four corners (func bench, kick_mv, schematic). A wider XMrelease turns XMpass off sooner
  but slows the turn-on (input kick note in doc/failures).
- The clock driver has to drive the loads listed under Circuit. The bench's inverters give 30 to
  43 ps edges and under 1 ps of skew.
