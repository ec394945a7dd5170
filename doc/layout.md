# Core layout

The drawn core, goush_core, holds the switch network (input TG, bypass and hold switches, C1, C2,
Cz and the two gate bootstraps) and the Miller amplifier. It is drawn in Magic from the PDK's device
generators by layout/goush_core.tcl and the block files beside it, and `make layout` writes
build/layout/goush_core.gds. The GDS is built in CI and never committed.

![Core layout](layout.png)

The picture (`make layout-doc`, TopMetal1 and its vias hidden) has the bypass bootstrap at the lower
left, the TG bootstrap above it and the TG and hold switch at the top left. The amplifier is at
the lower right and the capacitor array above it.

## Floorplan

The core is 122.9 um x 112.5 um (13,824 um2, the bounding box that `signoff run
signoff/goush_core.toml` reports as goush_core.area_um2).

- The capacitor array has 20 units of cap_cmim, 10 um x 10 um on a 14 um pitch. From the amplifier
  up, the rows are C2 x5, then C2 x2 and Cz x3, then two rows of C1 x5. Top plates are joined on
  TopMetal1 along the middle of the units, bottom plates on Metal5 along their edges, so the two
  never overlap.
- The island y is the amplifier's top channel. The input device m1 and the bypass switch sit side by
  side in the NMOS row, y runs 3 um on Metal3 between them with vss on the next track, and a via
  stack takes it straight up to C2's TopMetal1 plates. C2's Metal5 bottom plates (out) lie under the
  island's plates.
- The clocks, vin and the supplies run up the left margin on Metal4, more than 45 um from the
  island. The TG's gate rises beside its bootstrap capacitor, 9 um from the nearest C2 plate.
- The amplifier and each bootstrap have a substrate-tie ring, and the PMOS of each has an n-well tie
  beside every device. The two wells of a bootstrap are apart, since the well of XMcharge and XMpass
  sits on the boosted plate.
- Multi-finger devices are drawn as one generator array each. m4 and m3 are split into two arrays
  with their fingers side by side in two rows of one well.
- The input TG has staggered contacts: each drain stripe is contacted on the half of the finger
  that faces the drain's bus, each source stripe on the other half, so drain and source metal1
  face each other only at the middle of the fingers. This takes the TG's vin to out coupling from
  7.6 fF to 0.8 fF. Each side is then contacted over half of the 5 um finger, which we estimate adds
  about 2 ohm to the TG's 21 ohm through the salicided diffusion. The extraction is C only, so no
  simulation sees that resistance.

Routing follows one pattern: every source, drain and gate leaves on Metal2 to a Metal3 bus in the
channel above or below its row, and Metal4 joins channels. No Metal2 runs over the fingers.

## Checks

| Check | Result | Run |
|---|---|---|
| DRC, the PDK's KLayout deck | 0 errors | `signoff run signoff/goush_core.toml --only drc,lvs` |
| LVS against spice/goush_core.spice | match | same |
| LU.b, N+ Activ within 20 um of a substrate tie | 0 violations | `make layout-rules` (scripts/layout_rules.py) |
| Wide-metal spacing M1.e, M1.f, Mn.e, Mn.f, TM2.bR | 0 violations | same |

The rule script measures the two rules of the SG13G2 Layout Rules (sections 5.16, 5.17, 5.25 and
7.2.2) with its own code. Its tests build small layouts from text cases in tests/cases/layout/, one
that must pass and one or more that break each rule.

## Wiring capacitance

All figures are read from the extraction (`signoff extract signoff/goush_core.toml goush_core`, C
only) by scripts/extraction_report.py. They include the plates' own fringe and the metal of the
devices' fingers, because the extraction does not tell them from routing.

| Figure | Extracted | Budget |
|---|---|---|
| y to vin | 0.000 fF | 0.3 fF |
| y to gate_tg | 0.005 fF | 0.3 fF |
| y to the TG bootstrap's top plate | 0.022 fF | 0.3 fF |
| y to the TG bootstrap's bottom plate | 0.000 fF | 0.3 fF |
| y to track, track_b, bypass, bypass_b, hold | 0.000 fF each | 2 fF each |
| Wiring on y | 30.3 fF, 2.9 % of C2 (1.05 pF) | 5 % |
| Wiring on z | 128.8 fF | 50 fF |
| Wiring on out | 48.6 fF | 50 fF |
| Wiring on outb | 2.7 fF | |

The island's percentage is taken against C2 alone, so it is an upper bound. Its largest parts are
vss (15.5 fF, the shield track and the stack) and out (8.0 fF, C2's own plate edge).

z misses its budget. The ten C1 bottom plates to substrate and C1's plate edge give about 60 fF
(z to vss 46 fF, z to out 13 fF), and the fingers of m3 and m2 give 39 fF more (z to the
amplifier's source node 26 fF, to the cascode node 13 fF). The schematic's own estimate was 40 fF
for C1's bottom plate alone, so no routing brings z to 50 fF while C1's bottom plate is on z. On
out, C2's seven bottom plates give most of the 25 fF to vss, and C1's and C2's plate edges 13 fF
and 8 fF.

## Effect on the testbenches

The pedestal row runs on the extracted core at every corner in signoff/goush_core.toml. Every bench
of signoff/goush.toml that holds the core now simulates its extraction too. The schematic figures
below are from the schematic without its wire estimates (`--schematic`), or, where marked, from the
README's figures with the estimates.

| Figure | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| Pedestal change, schematic | 0.009 mV | 0.028 mV | 0.030 mV | 0.019 mV | `signoff sim signoff/goush_core.toml pedestal --schematic` |
| Pedestal change, extracted | 0.042 mV | 0.041 mV | 0.051 mV | 0.063 mV | `signoff sim signoff/goush_core.toml pedestal` |
| Function error, schematic | 0.139 mV | | | 0.264 mV | `signoff sim signoff/goush.toml func --schematic` |
| Function error, extracted | 0.167 mV | 0.321 mV | 0.557 mV | 0.222 mV | `signoff sim signoff/goush.toml func` |
| Step settling, schematic with estimates | | | 0.643 mV (worst) | | README |
Each run took all four corners with `--corner tt,ss_cold,ss_hot,ff_hot` (two for the schematic
function run).

Input feedthrough is the effect to watch. The pedestal and function benches step the input at the
clk rise, 0.2 ns before the hold switch opens and 0.45 ns before the ADC's switch opens, so the last
part of each hold sees the step. Before the TG's contacts were staggered, its 7.6 fF of drain and
source metal passed that step into out: the pedestal change read 0.328 mV (tt) to 0.374 mV
(ff_hot) and the function error 0.98 mV (tt) to 1.19 mV (ff_hot), which fails the function rows.

## Planted fault

tests/faults/layout_tg_full_contacts.patch draws the TG with the generator's full contacts, as
every other device. It is a [[fault]] of signoff/goush.toml, where function_tt reads 0.979 mV
against 0.68 mV on the extracted core (`signoff sim signoff/goush.toml func --corner tt` on the
patched copy).

No single slip of the layout script that we tried fails the pedestal row of
signoff/goush_core.toml. With full contacts the row reads 0.374 mV at ff_hot. A 6 um TopMetal2 line
bringing vin in along C2's first row raises y to vin from 0 to 6.8 fF and the row to 0.209 mV (tt)
and 0.290 mV (ff_hot); before the stagger it gave 0.596 mV at ff_hot. The row fails by charge only
if gate_tg or the TG bootstrap's plates come within a few um of y, and this floorplan keeps them
9 um or more away.
