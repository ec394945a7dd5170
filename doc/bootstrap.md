# Gate bootstrap

`goush_bootstrap` drives the gate of one NMOS switch with the bootstrapped switch of Abo and Gray
("A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter", IEEE Journal of
Solid-State Circuits, 1999). A 1.18 pF MIM capacitor is charged to vdd while the switch is off and
is then placed between the source side of the switch and its gate, so the gate sits 0.85 to 0.92 vdd
above the source at every input level. One cell serves both switches of the track-and-hold, the
NMOS of the input transmission gate (W = 40 um) and the bypass switch across the amplifier
(W = 10 um). The switch itself belongs to the network and is not part of the cell.

## Ports

| Port | Direction | Description |
|---|---|---|
| source | in | Source side of the switch (vin or z), the level that the gate follows |
| gate | out | Gate of the switch |
| on | in | High (vdd) in the on phase, from the clock driver |
| on_b | in | Complement of on |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | Ground and p-substrate |

## Circuit

In the off phase XMreset holds the bottom plate at vss and XMcharge, a PMOS whose gate is the
switch gate, charges the top plate to vdd. XMdischarge pulls the gate to vss through XMcascode, and
XMrelease holds pass_gate at vdd so that XMpass is off.

At the on edge XMprecharge and XMkeeper raise the precharge node, and XMcascode passes it on to
the gate, which rises to about vdd - Vt with charge taken from vdd. XMtrack then conducts and ties
the bottom plate to the source. XMstart pulls pass_gate down to the bottom plate, XMpass connects the
top plate to the gate, and XMfollow keeps pass_gate on the bottom plate for the rest of the phase.

At the off edge XMdischarge pulls the gate down through XMcascode while XMreset pulls the bottom
plate down. XMpass stays on until the top plate has come down, so the boosted nodes fall together
and no device sees more than vdd + 0.1 V between its terminals.

The precharge is our addition to the classic circuit. Without it the first part of the gate charge
comes from the capacitor while the bottom plate floats, and the bottom plate dips below vss until
XMtrack conducts. Any NMOS with its gate on `on` and a terminal on the bottom plate then sees vdd
plus the dip. XMcharge and XMpass have their n-wells on the top plate, which floats up to the
source level plus vdd in the on phase.

| Instance | Device | W / L (um), fingers |
|---|---|---|
| XCboost | cap_cmim | 28 x 28 (1.18 pF) |
| XCbottom, XCtop, XCgate | cparasitic | 59 fF, 10 fF, 10 fF |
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
load `on` with 42.8 um of NMOS and 3.2 um of PMOS gate per instance, and `on_b` with 36 um of NMOS
and 2.8 um of PMOS.

## Bench

`benches/bootstrap.spice` holds two instances. The input case drives `source` from a DC level
through 50 ohm and loads the 40 um switch with 1.2 pF of MIM on its other side. The bypass case
drives `source` through 100 ohm and loads a 10 um switch with 0.3 pF. `on` and `on_b` come from two
sg13g2_inv_16 driven by complementary 100 MHz pulses with 100 ps edges through 50 ohm. The supply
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

The figures below come from `signoff sim signoff/goush.toml bootstrap --corner tt,ss_cold` and the
same command with `--corner ss_hot,ff_hot`, split in two to keep to two simulations at a time.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| vgs_frac_min | 0.8 or more | 0.868 | 0.878 | 0.875 | 0.854 |
| droop_mv_max | under 20 | 0.02 | 0.05 | 0.11 | 0.08 |
| gate_off_mv_max | under 10 | 0.02 | 0.02 | 0.03 | 0.03 |
| ton_ps_max | under 150 | 83.2 | 140.6 | 135.4 | 56.8 |
| tfall_ps_max | 50 at ss_hot | 34.2 | 41.8 | 48.4 | 32.6 |
| power_uw_max | | 54.1 | 41.0 | 42.0 | 69.9 |
| charge_fc_max | | 273 | 248 | 258 | 300 |
| clock_on_rise_ps | | 33.6 | 41.7 | 43.2 | 30.2 |
| clock_on_b_rise_ps | | 44.5 | 52.4 | 56.7 | 40.0 |
| clock_skew_ps | | 4.8 | 4.0 | 5.9 | 4.9 |
| stress_local_v | vdd + 0.1 | 1.269 | 1.173 | 1.147 | 1.380 |
| stress_v | vdd + 0.1 | 1.827 | 1.726 | 1.726 | 1.921 |

The worst local pair is the gate-source of XMstart in the input instance at 0.30 V (on against a
bottom plate that dips by up to 80 mV), except at ss_hot where it is the drain-source of XMstart in
the bypass instance. The worst pair overall is the gate-bulk of XMfollow in the bypass instance at
0.75 V at every corner.

Per switch and level (power and charge per instance at 100 MHz):

| Corner | Switch | Level (V) | Vgs on (V) | Vgs end (V) | Vgs/vdd | Droop (mV) | Off (mV) | ton (ps) | Rise (ps) | toff (ps) | Fall (ps) | Power (uW) | Charge (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | input | 0.30 | 1.072 | 1.072 | 0.893 | -0.01 | 0.02 | 68 | 77 | 50 | 34 | 52 | 168 |
| tt | input | 0.55 | 1.055 | 1.055 | 0.879 | -0.03 | 0.02 | 78 | 83 | 49 | 34 | 53 | 230 |
| tt | input | 0.75 | 1.042 | 1.042 | 0.868 | -0.03 | 0.02 | 83 | 87 | 49 | 34 | 54 | 273 |
| tt | bypass | 0.30 | 1.098 | 1.098 | 0.915 | 0.02 | 0.01 | 66 | 70 | 44 | 32 | 48 | 123 |
| tt | bypass | 0.55 | 1.085 | 1.085 | 0.904 | 0.00 | 0.02 | 75 | 74 | 44 | 32 | 49 | 176 |
| tt | bypass | 0.75 | 1.075 | 1.075 | 0.896 | 0.00 | 0.02 | 79 | 77 | 44 | 31 | 49 | 213 |
| ss_cold | input | 0.30 | 0.976 | 0.976 | 0.900 | 0.01 | 0.02 | 119 | 121 | 75 | 40 | 39 | 153 |
| ss_cold | input | 0.55 | 0.960 | 0.960 | 0.888 | -0.01 | 0.02 | 132 | 131 | 75 | 41 | 40 | 209 |
| ss_cold | input | 0.75 | 0.948 | 0.948 | 0.878 | 0.01 | 0.02 | 141 | 139 | 76 | 42 | 41 | 248 |
| ss_cold | bypass | 0.30 | 0.997 | 0.997 | 0.917 | 0.05 | 0.01 | 115 | 110 | 68 | 37 | 36 | 114 |
| ss_cold | bypass | 0.55 | 0.985 | 0.985 | 0.907 | 0.03 | 0.01 | 126 | 117 | 68 | 37 | 36 | 163 |
| ss_cold | bypass | 0.75 | 0.976 | 0.976 | 0.899 | 0.04 | 0.02 | 134 | 122 | 69 | 37 | 37 | 198 |
| ss_hot | input | 0.30 | 0.976 | 0.976 | 0.897 | 0.05 | 0.02 | 113 | 120 | 76 | 47 | 40 | 158 |
| ss_hot | input | 0.55 | 0.961 | 0.961 | 0.885 | 0.03 | 0.02 | 126 | 130 | 76 | 48 | 41 | 217 |
| ss_hot | input | 0.75 | 0.948 | 0.948 | 0.875 | 0.03 | 0.03 | 135 | 138 | 77 | 48 | 42 | 258 |
| ss_hot | bypass | 0.30 | 0.997 | 0.997 | 0.913 | 0.11 | 0.02 | 109 | 109 | 69 | 44 | 37 | 119 |
| ss_hot | bypass | 0.55 | 0.985 | 0.985 | 0.903 | 0.09 | 0.02 | 121 | 116 | 69 | 44 | 37 | 170 |
| ss_hot | bypass | 0.75 | 0.976 | 0.976 | 0.895 | 0.09 | 0.02 | 129 | 122 | 70 | 44 | 38 | 207 |
| ff_hot | input | 0.30 | 1.161 | 1.161 | 0.880 | 0.04 | 0.03 | 46 | 56 | 38 | 33 | 68 | 185 |
| ff_hot | input | 0.55 | 1.142 | 1.142 | 0.865 | 0.05 | 0.03 | 52 | 60 | 37 | 32 | 69 | 254 |
| ff_hot | input | 0.75 | 1.127 | 1.127 | 0.854 | 0.05 | 0.03 | 57 | 62 | 37 | 32 | 70 | 300 |
| ff_hot | bypass | 0.30 | 1.192 | 1.192 | 0.903 | 0.07 | 0.02 | 44 | 51 | 34 | 31 | 63 | 135 |
| ff_hot | bypass | 0.55 | 1.178 | 1.178 | 0.892 | 0.08 | 0.02 | 50 | 54 | 32 | 30 | 64 | 193 |
| ff_hot | bypass | 0.75 | 1.167 | 1.167 | 0.884 | 0.08 | 0.02 | 55 | 56 | 32 | 30 | 64 | 233 |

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
  57 ps. Both clock inverters are now sg13g2_inv_16, which gives 30 to 57 ps edges and 6 ps of
  skew at most.
- In the bench control block, `$&name` ends a vector name at the first underscore, `if` does not
  compare strings, and `v(0)` does not exist. Vectors read with `$&` have no underscore, the case
  is chosen by an index, and ground is the node vss tied to 0 by a 0 V source.

## Open points

- stress_v is not met, 1.73 to 1.92 V against vdd + 0.1 V. The pairs are the gate-bulk of every
  NMOS whose gate is the switch gate (XMtrack, XMfollow and the switch) and the drain junction of
  XMcascode, all against the grounded p-substrate. The gate must sit at least 0.75 V + 0.8 vdd =
  1.61 V above vss at ss, so no bootstrap that meets the gate-source requirement can meet this one
  as worded. While those devices conduct the oxide sees the gate-channel voltage (under 0.92 vdd),
  and the junctions are reverse biased. The n-wells of XMcharge and XMpass reach the source level
  plus vdd against the substrate, which the 4-terminal models do not show. stress_local_v is
  therefore judged against vdd + 0.1 V, and the substrate pairs against the kit's junction rating.
- The margins at ss are thin: stress_local_v 1.173 V against 1.18 V at ss_cold, turn-on 141 ps
  against 150 ps, and fall 48.4 ps against 50 ps at ss_hot.
- At the off edge XMreset pulls the bottom plate down while XMtrack is still on, so the cell draws
  charge from the source while the switch is closed. In the input case the source drops by 42 to
  201 mV, and the hold node by 26 to 62 mV, by the time the gate is within 0.35 V of the source
  (most at ff_hot, 0.75 V). The pedestal bench of the whole circuit shows no input dependence from
  it: the pedestal change is 0.02 to 0.04 mV at the four corners. An 8 um XMreset cut the source
  drop by 20 to 30 % but raised XMcascode's drain-source to 1.20 V at ss_cold.
- The clock driver has to drive the loads listed under Circuit. Two instances on sg13g2_inv_16
  give the edges in the table above.
