# Layout

GOUSH has three drawn leaves, each from its own Magic script and the kit's device generators, and
the macro that places and joins them:

| Cell | Script | Size (um) | Area (um2) | Configuration |
|---|---|---|---|---|
| goush_core | layout/goush_core.tcl | 128.9 x 135.0 | 17,399 | signoff/goush_core.toml |
| goush_clock | layout/goush_clock.tcl | 115.8 x 78.7 | 9,113 | signoff/goush_clock.toml |
| goush_bias | layout/goush_bias.tcl | 44.6 x 66.3 | 2,953 | signoff/goush_bias.toml |
| goush (macro) | layout/goush.tcl | 290.7 x 139.0 | 40,394 | signoff/goush_macro.toml |

Each is DRC clean and LVS matched in its own configuration, and signoff/goush.toml takes the three
leaves' extractions into every bench. The areas are signoff's CELL.area_um2 (`signoff run` of each
configuration).

## Core

The drawn core, goush_core, holds the switch network (input TG, bypass and hold switches, C1, C2,
Cz and the two gate bootstraps) and the Miller amplifier. It is drawn in Magic from the PDK's device
generators by layout/goush_core.tcl and the block files beside it, and `make layout` writes
build/layout/goush_core.gds. The GDS is built in CI and never committed.

![Core layout](layout.png)

The picture (`make layout-doc`, TopMetal1 and its vias hidden) has the bypass bootstrap at the lower
left, the TG bootstrap above it and the TG and hold switch at the top left. The amplifier is at
the lower right and the capacitor array above it.

### Floorplan

The core is 128.9 um x 135.0 um (17,399 um2, the bounding box that `signoff run
signoff/goush_core.toml` reports as goush_core.area_um2). The amplifier at its present sizes
takes 76 um x 64 um, and the left column is raised by 22.5 um so that the bypass bootstrap's z and
gate reach the amplifier's channels on short risers.

- The capacitor array has 20 units of cap_cmim, 10 um x 10 um on a 14 um pitch. From the amplifier
  up, the rows are C2 x5, then C2 x2 and C1 x3, then C1 x5, then C1 x2 and Cz x3. Top plates are
  joined on TopMetal1 along the middle of the units, bottom plates on Metal5 along their edges, so
  the two never overlap. The island's plates face only plates of out, and Cz (top plates on z)
  sits in the far corner. The three C1 units of row 1 are joined to row 2 only, which keeps their
  Metal5 straps (z) off the edge of the C2 plates below.
- The island y is the amplifier's top channel. The input device m1 and the bypass switch sit side by
  side in the NMOS row, y runs 3 um on Metal3 between them with vss on the next track, and a via
  stack takes it straight up to C2's TopMetal1 plates. C2's Metal5 bottom plates (out) lie under the
  island's plates.
- The amplifier has four PMOS rows in one well under its NMOS row (bypass, m1, m2, mb). m4 and m3
  are each split into four arrays, one a row (18, 18, 17 and 17 fingers of m4, 20, 20, 19 and 19 of
  m3), with the fingers of each array side by side. Rows that face one channel keep their stripes on
  the same x. z is collected in three channels of its own (below row 1, between rows 2 and 3, and
  above row 4) and joined by one Metal4 riser beside a vdd riser.
- The clocks, vin and the supplies run up the left margin on Metal4, more than 45 um from the
  island. The TG's gate rises beside its bootstrap capacitor, 9 um from the nearest C2 plate.
- The TG bootstrap follows out. Its source bus leaves on the right, like the bypass bootstrap's,
  and a Metal4 riser in the gap beside the array takes it up to the switch row's out bus.
- The amplifier and each bootstrap have a substrate-tie ring, and the PMOS of each has an n-well tie
  beside every device. The two wells of a bootstrap are apart, since the well of XMcharge and XMpass
  sits on the boosted plate.

Routing follows one pattern: every source, drain and gate leaves on Metal2 to a Metal3 bus in the
channel above or below its row, and Metal4 joins channels. No Metal2 runs over the fingers.

#### Staggered contacts

The input TG, the bypass switch and the amplifier's m1, m2, m3 and mb have staggered contacts. Each
drain stripe is contacted on the half of the finger that faces the drain's bus and each source
stripe on the other half, so drain and source metal1 face each other only at the middle of the
fingers. The gates of m2 and mb leave on the side away from their drains.

| Device | Coupling that the stagger reduces | Full contacts | Staggered |
|---|---|---|---|
| TG | vin to out | 7.6 fF | 0.8 fF |
| bypass | y to z | 3.4 fF | 1.6 fF (0.3 fF with the present array) |
| m2, m3 | z to the cascode node and to the PMOS source | 71 fF and 34 fF | 6 fF each |
| m1, mb | cascode node and boost to vss | 72 fF and 34 fF | 28 fF and 20 fF |

With full contacts on m2 and m3, z carries 207 fF of wiring instead of 108 fF.

Each side is then contacted over half of the finger. Taking the salicided gate poly's 7 ohm/sq
(Process Specification, section 2.7) for the salicided diffusion and 17 ohm a contact (section
2.14), we estimate that this adds about 2 ohm to the TG's 21 ohm, about 9 ohm to the bypass switch's 76 ohm at
ss_cold (limit 90 ohm), and under 1 % to m1's source degeneration. m4 and mbl keep full contacts,
since their metal only loads the PMOS source and vdd. The extraction is C only, so no simulation
sees these resistances.

### Checks

| Check | Result | Run |
|---|---|---|
| DRC, the PDK's KLayout deck | 0 errors | `signoff run signoff/goush_core.toml -j 2` |
| LVS against spice/goush_core.spice | match | same |
| Pedestal row on the extracted core, four corners | pass (table below) | same |
| LU.b, N+ Activ within 20 um of a substrate tie | 0 violations | `make layout-rules` (scripts/layout_rules.py) |
| Wide-metal spacing M1.e, M1.f, Mn.e, Mn.f, TM2.bR | 0 violations | same |

The rule script measures the two rules of the SG13G2 Layout Rules (sections 5.16, 5.17, 5.25 and
7.2.2) with its own code. Its tests build small layouts from text cases in tests/cases/layout/, one
that must pass and one or more that break each rule.

### Wiring capacitance

All figures are read from the extraction (`signoff extract signoff/goush_core.toml goush_core`, C
only) by scripts/extraction_report.py (`make layout-doc`). They include the plates' own fringe and
the metal of the devices' fingers, because the extraction does not tell them from routing.

| Figure | Extracted | Budget |
|---|---|---|
| y to vin | 0.000 fF | 0.3 fF |
| y to gate_tg | 0.005 fF | 0.3 fF |
| y to the TG bootstrap's top plate | 0.022 fF | 0.3 fF |
| y to the TG bootstrap's bottom plate | 0.000 fF | 0.3 fF |
| y to track, track_b, bypass, bypass_b, hold | 0.000 fF each | 2 fF each |
| Wiring on y | 32.2 fF, 3.1 % of C2 (1.05 pF) | 5 % |
| Wiring on z | 108.4 fF | 50 fF |
| Wiring on out | 58.0 fF | 50 fF |
| Wiring on outb | 2.7 fF | |
| Wiring on the cascode node | 48.2 fF | |
| Wiring on boost | 39.8 fF | |
| Wiring on the PMOS source (xstage source) | 86.0 fF | |

The island's percentage is taken against C2 alone, so it is an upper bound. Its largest parts are
vss (18.3 fF, the shield track, the stack and m1's gate) and out (9.4 fF, C2's own plate edge and
the C1 plates beside it). y to z is 0.32 fF.

z and out miss their budgets. z to vss (52 fF) is mostly C1's ten bottom plates to substrate and z to out
(13 fF) C1's plate edge. The amplifier's fingers give most of the rest: m3's gates
13 fF (z to vcp), m2's gates 6 fF (z to boost), and 6 fF each to the cascode node and the PMOS
source through the staggered stripes. C1's bottom plate alone is near the budget, so no routing
brings z to 50 fF while C1's bottom plate is on z. On out, C2's seven bottom plates give most of
the 29 fF to vss, and C1's and C2's plate edges 13 fF and 9 fF. The TG bootstrap's source bus and
riser, on out since the bootstrap follows it, add about 10 fF (47.6 fF before), including 2.4 fF
to the bootstrap's bottom plate. The drawing at the amplifier's old sizes had 128.8 fF on z and
48.6 fF on out.

The PMOS source is mostly m4's gates (30 fF to vbp) and its unstaggered stripes (31 fF to vdd),
which are small against m3's gate capacitance on that node.

### Effect on the testbenches

The pedestal row runs on the extracted core at every corner in signoff/goush_core.toml. Every bench
of signoff/goush.toml that holds the core simulates its extraction. The loop and noise benches keep
the network and amplifier schematics, and take the wiring capacitance of y, z, out, the cascode node
and boost from the table above.

| Figure | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| Pedestal change, extracted | 0.042 mV | 0.109 mV | 0.041 mV | 0.067 mV | `signoff run signoff/goush_core.toml` |
| Pedestal change, schematic | 0.011 mV | 0.023 mV | 0.025 mV | 0.033 mV | design runs note |
| Function error, extracted | 0.202 mV | 0.409 mV | 0.127 mV | 0.290 mV | `signoff sim signoff/goush.toml func --corner tt,ss_cold,ss_hot,ff_hot` |
| Function error, schematic | 0.173 mV | 0.095 mV | 0.135 mV | 0.285 mV | design runs note |
| Step settling, extracted | 0.217 mV | 0.460 mV | 0.416 mV | 0.248 mV | `signoff sim signoff/goush.toml step --corner tt,ss_cold,ss_hot,ff_hot` |
| Step settling, schematic | 0.194 mV | 0.278 mV | 0.389 mV | 0.219 mV | design runs note |
| SFDR, extracted | 59.2 dB | 56.2 dB | 55.4 dB | 61.2 dB | `signoff sim signoff/goush.toml sfdr --corner tt,ss_cold,ss_hot,ff_hot` |

The limit is 0.5 mV for the pedestal change, 0.68 mV for the function error and step settling,
and 50 dB for the SFDR. With the wiring above, the loop bench reads pm_hold 85.0 degrees or more,
pm_track 82.9 degrees or more and pm_booster 70.4 degrees or more at the four corners (`signoff sim
signoff/goush.toml loop --schematic --corner tt,ss_cold,ss_hot,ff_hot`).

Step settling is most sensitive to capacitance from z to the island. In hold the ADC's charge
moves z by about 90 mV, and a capacitance C from z to y leaves C dz / C2 on out, which differs
between a step up and a step down. The first drawing at the present sizes had 3.4 fF there and read
0.644 mV at ss_cold (the failure note on island to z coupling). Most of what is left over the
schematic at ss_cold comes from the extraction's devices rather than its wiring. The extracted
netlist holds each finger of m1 as a device of its own, and scratch runs of the ss_cold step deck
read 0.417 mV with no wiring capacitance at all, against 0.225 mV with m1 put back as one 32-finger
device.

Input feedthrough is the effect to watch on the pedestal and function benches. They step the input
at the clk rise, 0.2 ns before the hold switch opens and 0.45 ns before the ADC's switch opens, so
the last part of each hold sees the step. Before the TG's contacts were staggered, its 7.6 fF of
drain and source metal passed that step into out and failed the function rows.

### Planted fault

tests/faults/layout_tg_full_contacts.patch draws the TG with the generator's full contacts, as
m4 and the bootstrap devices are drawn. It is a [[fault]] of signoff/goush.toml. On the patched
copy, vin to out is 7.6 fF and function_tt reads 0.843 mV against 0.68 mV on the extracted core
(the faults check of `signoff run signoff/goush.toml`, which rebuilds the layout with `make -B
layout` in the copy).

No single slip of the layout script that we tried fails the pedestal row of
signoff/goush_core.toml. With full contacts the row read 0.374 mV at ff_hot on the drawing at the amplifier's old sizes.
A 6 um TopMetal2 line bringing vin in along C2's first row raised y to vin from 0 to 6.8 fF and the
row to 0.290 mV at ff_hot there. The row fails by charge only if gate_tg or the TG bootstrap's
plates come within a few um of y, and this floorplan keeps them 9 um or more away.

## Bias

The bias, goush_bias, is drawn by layout/goush_bias.tcl with the same helpers, and `make layout`
writes build/layout/goush_bias.gds. It is 44.6 um x 66.3 um (2,953 um2, goush_bias.area_um2 of
`signoff run signoff/goush_bias.toml`), about the height of the amplifier that it will sit beside.

![Bias layout](layout_bias.png)

- The devices sit in one substrate-tie ring at the lower left, the NMOS row (xmn2, xmn1, xmn2)
  under the PMOS row (xmr, xmc, xmr, xmcp). Every device of a row has the same orientation, with its
  gate leaving on the right. The channel between the rows carries sink, iref and vcp, vss runs
  below the NMOS row and vdd above the PMOS row. The PMOS well has three n-well ties.
- Both mirrors are common-centroid rows, because a gradient across a pair moves its ratio. The
  PMOS pair is xmr, xmc, xmr in equal 8 um units (2:1) and sets the 25 uA copy. The NMOS pair is xmn2
  in two halves of two 8 um fingers with xmn1's single 4 um finger between them, and sets the
  current of the vcp diode. Equal 4 um units would give xmn2 10 % less current, because its drain
  sits only 0.2 V above vss, and would take the PMOS source out of saturation at ss_hot (failure
  note on the redrawn vcp mirror). xmr matches the amplifier's m4 only by its finger width, since
  m4 is in the core.
- iref's capacitor (20 um x 20 um) sits right of the ring and vcp's (36 um x 36 um) above both,
  with their TopMetal1 top plates on iref and vcp. The bottom plates are vdd and are joined on
  Metal5. iref reaches its plate through a via stack at the end of its bus, and vcp rises on
  Metal4 at the left edge to its plate.
- iref and vcp leave on Metal3 at the left edge, at y = 12.89 um and 13.49 um. These are the
  heights of the core's vbp and vcp ports, so with both cells on one base line the two lines run
  straight across. vss (2.2 um) and vdd (27.58 um) leave at the left edge too. The bias holds no
  clock line, and its left edge faces the core's amplifier, away from the clock risers.

| Check | Result | Run |
|---|---|---|
| DRC, the PDK's KLayout deck | 0 errors | `signoff run signoff/goush_bias.toml -j 2` |
| LVS against spice/goush_bias.spice | match | same |
| load_saturation row on the extracted bias, four corners | 16.0 mV at least (ss_hot), limit 0 mV | same (bias note) |
| Planted half mirror (tests/faults/layout_bias_half_mirror.patch) | caught, -88.3 mV at ss_hot | same |
| LU.b and wide-metal spacing | 0 violations | `python3 scripts/layout_rules.py build/layout/goush_bias.gds` |

The extraction (`signoff extract signoff/goush_bias.toml goush_bias`, C only, read by
`scripts/extraction_report.py --bias` in `make layout-doc`) gives the wiring of the two bias lines
below. It includes the devices' own finger metal. The schematic carried 20 fF to vss on each line
before the drawing.

| Net | Wiring in all | to vdd | to vss | to sink | iref to vcp |
|---|---|---|---|---|---|
| iref (vbp) | 16.6 fF | 7.6 fF | 3.8 fF | 2.2 fF | 3.1 fF |
| vcp | 18.4 fF | 6.3 fF | 7.6 fF | 1.4 fF | 3.1 fF |

Both lines are held to vdd by their capacitors (0.6 pF and 1.9 pF), so their coupling to each
other and to sink does little. The wiring between the bias and the core belongs to the macro.

## Clock driver

The clock driver, goush_clock, is drawn the same way by layout/goush_clock.tcl and the block file
layout/clock.tcl beside it, and `make layout` writes build/layout/goush_clock.gds. It sits left of
the core in the macro, so its five outputs leave on its right edge, which faces the core's Metal4
clock lanes (the left margin of the core).

![Clock driver layout](layout_clock.png)

The picture (`make layout-doc`, TopMetal1 hidden) has the 1.6 pF ramp bias capacitor at the left,
outside the substrate-tie ring. The four device rows are, from the bottom, the clock inverter and
the hold gate (lower right), the three ramps with the ramp bias, the bypass gate and drivers, and
the track chain and drivers.

### Floorplan

The bounding box is 115.8 um x 78.7 um (9,113 um2, goush_clock.area_um2 of `signoff run
signoff/goush_clock.toml -j 2`). The bias capacitor and its gap take 35 um of the width, and the
rows inside the ring are 80 um wide.

- Each row is a run of NMOS groups, each followed by an n-well with the PMOS of the same stages,
  between a channel below and one above. The ramp row holds, from the left, the ramp bias, the
  bypass ramp, the track ramp and the hold ramp, each ramp with its switch, source, detector and
  recharge device side by side. The hold gate sits under the hold ramp, so hold_enable drops
  straight down to it, with the clock inverter just left of it under the track ramp's switch. The
  bypass row sits over the ramps, next to clock_late.
- The three ramp nodes share one Metal1 track in the channel above the ramp row, each over its own
  devices, between two vss tie strips. The tails share another Metal1 track below the row, and
  ramp_bias has one of its own, each between vss strips, and the clock lines that gate the ramp
  switches run beyond them. Drops to these tracks are Metal2.
- Every MIM capacitor has its bottom plate on vss. Each top plate is reached by a via stack beside
  its node's bus and a TopMetal1 strip, and each bottom plate joins the ring by a Metal5 tab. The
  bottom plates of the ramp capacitors lie over the ramp row.
- Every vss track of a channel is a p+ tie strip across the block between the two sides of the
  ring, so no N+ area is more than about 5 um from a tie. Every n-well has a tie at each end.
- Nets between rows rise on Metal4, each riser apart from the others. The risers of track_det
  and track_late2 were 0.6 um apart on the first drawing and put 7.5 fF on track_det, so
  track_late2 rises at the track ramp instead.
- bypass_off, bypass_pass and bypass_on, and clock_b, hold_off and hold, have empty tracks beside
  them, and the NAND's 30 um clk PMOS has staggered contacts with its source on a vdd bus below
  the row (failure notes "Bypass off past 250 ps on the first drawing" and "Hold off past 250 ps
  on the drawing").
- The outputs run on Metal3 to the right edge. bypass and bypass_b lie in the bypass row's upper
  channel and track and track_b in the track row's, each pair one track apart and drawn from the
  same x to the edge, so the two lines of a pair have the same length. hold leaves from the hold
  row's upper channel.

Every port is labelled on metal in the top cell, and ramp_bias is named on its Metal1 track, where
the clock bench probes it as v(xclock.ramp_bias).

### Checks

| Check | Result | Run |
|---|---|---|
| DRC, the PDK's KLayout deck | 0 errors | `signoff run signoff/goush_clock.toml -j 2` |
| LVS against spice/goush_clock.spice | match | same |
| Clock window on the extracted driver, four corners | 130.9 ps at worst (ss_hot), row at 100 ps | same |
| Planted layout fault | caught (below) | same |
| LU.b and wide-metal spacing | 0 violations | `python3 scripts/layout_rules.py build/layout/goush_clock.gds` |

The window row is described in the clock driver note ("Layout").

### Wiring

Figures are read from the extraction (`signoff extract signoff/goush_clock.toml goush_clock`, C
only) by scripts/clock_wiring_report.py (`make layout-doc`). As for the core, they include the
metal and poly of the devices' own fingers. The budget is the clock note's: 5 fF on an inner node,
and for an output 10 fF inside the driver, since the route to the core keeps its own 10 fF.

| Node | Extracted | Budget |
|---|---|---|
| track | 21.3 fF | 10 fF |
| track_b | 18.9 fF | 10 fF |
| bypass | 15.6 fF | 10 fF |
| bypass_b | 9.3 fF | 10 fF |
| hold | 11.8 fF | 10 fF |
| bypass_ramp | 12.3 fF | 5 fF |
| track_ramp | 14.3 fF | 5 fF |
| hold_ramp | 11.2 fF | 5 fF |
| bypass_ramp_tail, track_tail, hold_tail | 5.2, 9.0, 5.4 fF | 5 fF |
| ramp_bias | 32.4 fF (beside its 1.6 pF) | 5 fF |
| vbp | 3.8 fF | none |

Coupling into the ramp nodes is small: 0.13 fF at most from clk, clock_b or hold into a ramp node,
0.22 fF from clk into the bypass tail and ramp_bias, and 0.39 fF from clock_b into the track tail,
most of it the overlap of the track ramp switch's own gate. vbp sees 0.30 fF from clk and nothing
from the outputs.

Only bypass_b meets its figure. Most of each node's wiring is to vss and vdd: the vss strips that
shield the Metal1 tracks, the buses beside each other at 0.6 um pitch and the devices' own
stripes. The other inner nodes carry 5.2 to 35.9 fF, the most on track_det, track_pass and
bypass_off. Summed with the clock note's shifts per fF, the excess would move hold on by 64 ps and
bypass on by 55 ps at ss_hot. The simulated loss is smaller: the clock bench's close_gap at ss_hot
falls from 170.0 ps on the schematic without wire estimates to 130.9 ps on the extraction, and
func on the extracted core and driver reads 124.9 ps (design runs note, "Window on the drawn clock
driver"). Much of the wiring couples nodes that move together, such as track_det and track_pass
(8.6 fF, the two sides of a transmission gate), which a load to vss overstates. The three attempts
at the budget, none kept, are in the failure note "Clock driver drawn over its wiring budget".

### Planted fault

tests/faults/clock_hold_ramp_beside_track_det.patch moves the hold ramp's capacitor over the track
drivers. The ramp node rises to it on a Metal4 riser 0.5 um beside the track_det riser and runs on
Metal3 along the track row's upper channel next to the track_det bus, with no shield between
them. The patched drawing passes DRC and LVS. track_det rises as the hold ramp starts, and the
9.3 fF between the two nets holds the ramp up. It is a [[fault]] of signoff/goush_clock.toml.

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| window_ps, clean drawing | 240.1 | 138.0 | 130.9 | 166.1 |
| window_ps, patched copy | 189.5 | 84.8 | 77.2 | 166.1 |

The patched copy misses the 100 ps row at ss_cold and ss_hot (the faults check of `signoff run
signoff/goush_clock.toml -j 2`, which applies the patch to a copy and rebuilds the layout there
with `make -B layout`). The same patch applied by hand to a scratch copy gave the same four figures
with `signoff sim signoff/goush_clock.toml clock --corner tt,ss_cold,ss_hot,ff_hot -j 2`. A first
version with the riser alone read 101.9 ps at ss_hot, which the row passes.

## Macro

layout/goush.tcl reads the three leaves' GDS as they are (Magic's `gds readonly`), places them and
draws only the joins, and `make layout` writes build/layout/goush.gds and its abstract,
build/layout/goush.lef. Neither is committed. signoff/goush_macro.toml checks both (drc, lvs, pex,
lef) and runs func on the macro's extraction at the four corners.

![Macro layout](layout_macro.png)

The picture (`make layout-doc`, TopMetal1 and its vias hidden) has the clock driver at the left
with its ramp bias capacitor beyond it, the core in the middle and the bias at the lower right.

### Floorplan

The core sits at the origin. The clock driver is left of it, its outputs' right edge 2.5 um from
the core's left margin, where the core's clock lanes run up on Metal4, and 1 um up, so that track
and track_b cross to their lanes straight and side by side. hold crosses straight below the
lanes and rises 6.4 um on Metal4 to the foot of its own. The bypass pair drops 29 um on two Metal4
lines 0.6 um apart in the gap between the leaves and enters its lanes above the core's lane taps.
The bias sits right of the amplifier with its iref and vcp buses over the ends of the core's vbp
and vcp buses, so vcp has no wire of its own. vbp, which the macro takes in as iref, runs from
there down to a Metal3 line along the bottom edge, under a vss line, and up the driver's far side
into its vbp bus; no clock line runs beside it. vdd joins on the driver's top vdd bus carried on to
the core's vdd lane, and on the core's vdd bus under the amplifier carried on to the bias's. vss
joins the three leaves' substrate-tie rings by Metal2 stubs from the vss line. The macro is 290.7
um x 139.0 um (40,394 um2); the leaves cover 29,465 um2 of it, and the space above the clock
driver is empty.

### Pins

Every pin is labelled on metal at the macro's edge; the abstract gives each its direction and use.
Places are from the macro's lower left corner, as in the LEF.

| Pin | Side | Layer | Place (um) | Direction |
|---|---|---|---|---|
| vin | top | Metal4 | x = 119.9 | input |
| vdd | top | Metal4 | x = 119.4 | inout, power |
| outb | top | Metal4 | x = 147.4 | output |
| out | top | TopMetal1 | x = 176.4 | output |
| clk | left | Metal3 | y = 63.5 | input, clock |
| vss | left | Metal3 | y = 1.4 | inout, ground |
| iref | bottom | Metal3 | x = 35.3 to 245.8 | input, analog |

vin and clk are on different sides, 75 um apart in y and 120 um in x.

### Checks

| Check | Result | Run |
|---|---|---|
| DRC (kit's KLayout deck) | clean | `signoff run signoff/goush_macro.toml` |
| LVS against spice/goush.spice less its wire estimates | 122 devices and 7 ports match | same |
| LEF | size, 7 pins on their own nets, all metal under a PIN or OBS | same |
| LU.b and wide-metal spacing | 0 violations | `python3 scripts/layout_rules.py build/layout/goush.gds` |

The schematic that LVS reads is build/schematic/goush.spice, which make writes from
spice/goush.spice without its estimated wires (below): signoff refuses a drawn cell's schematic
that holds ideal elements.

### Wiring of the joins

Figures are read from the macro's extraction and the leaves' own (`signoff extract` of each
configuration, C only) by scripts/macro_wiring_report.py (`make layout-doc`). A route is the
net's capacitance in the macro less its capacitance in the leaves that hold it, so it includes the
coupling that the join adds between the leaves. The budgets are the macro plan's: 10 fF or less of
wiring on each clock line outside the leaves (the route that the clock note leaves beside the
driver's own 10 fF), and 1 fF or less from vbp and vcp to any clock line. The ramp nodes are
listed to show what the joins add to them, which is nothing that the extraction resolves.

| Net | In the macro (fF) | Route (fF) | Budget (fF) |
|---|---|---|---|
| track | 36.6 | 1.1 | 10 |
| track_b | 45.7 | 1.2 | 10 |
| bypass | 35.9 | 6.4 | 10 |
| bypass_b | 27.1 | 5.9 | 10 |
| hold | 33.5 | 0.9 | 10 |
| clk | 36.8 | 2.1 | none |
| vbp (iref) | 226.6 | 21.7 | none |
| vcp | 99.3 | -0.3 | none |
| bypass_ramp, track_ramp, hold_ramp | 12.3, 14.3, 11.2 | 0.0 each | the clock note's 5 fF a node, already spent inside the driver |

| Coupling | fF | Budget (fF) |
|---|---|---|
| vbp to clk | 0.68 | 1 |
| vbp to track, track_b, bypass, bypass_b, hold | 0.00 | 1 |
| vcp to every clock line and clk | 0.00 | 1 |

vbp's 0.68 fF to clk holds the driver's own 0.30 fF. The bypass pair's routes are the longest:
4.5 fF of each is the coupling between the two lines, which run side by side 0.6 um apart, and
1.4 to 1.8 fF is to vss along the drop. The
pairs differ by 0.1 fF (track) and 0.5 fF (bypass) in route wiring, which at the outputs' drive
is far under a ps of skew. vcp gains no wire, and its -0.3 fF is the change of the bias's bus
ends once they overlap the core's.

The same routes, typed as loads to vss, are the wire estimates in spice/goush.spice that the
benches of signoff/goush.toml simulate with the leaves' extractions. On func at tt, ss_hot and
ff_hot (`signoff sim signoff/goush.toml func` and `signoff sim signoff/goush_macro.toml func`),
the estimates and the macro's extraction agree within 0.1 ps on close_gap, 2 ps on
reconnect_gap and 0.016 mV on the function error.

### Window on the macro's extraction

func on the macro's extraction, `signoff sim signoff/goush_macro.toml func --corner
tt,ss_cold,ss_hot,ff_hot -j 4`, against the same bench on the leaves' extractions joined by
typed loads (signoff/goush.toml before the estimates were added, fresh-clone run of 611922e):

| Corner | close_gap, macro (ps) | close_gap, leaves (ps) | reconnect_gap, macro (ps) | reconnect_gap, leaves (ps) | Function error, macro (mV) | Sample kept, macro (mV) |
|---|---|---|---|---|---|---|
| tt | 236.5 | 236.6 | 319.0 | 316 | 0.222 | 0.006 |
| ss_cold | 135.0 | 135.0 | 592.1 | 588.1 | 0.412 | 0.006 |
| ss_hot | 124.7 | 124.9 | 558.0 | 553 | 0.119 | 0.005 |
| ff_hot | 285.6 | 285.7 | 162.0 | 159 | 0.287 | 0.042 |

The rows are 100 ps (both gaps), 0.68 mV (function) and 0.68 mV (sample kept). The joins move
the window by 5 ps at most: the bypass routes delay the bypass's turn-on by 3 to 5 ps, which
widens reconnect_gap.

