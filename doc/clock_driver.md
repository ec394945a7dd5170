# Clock driver

`goush_clock` turns the 100 MHz input clock into the five switch controls of the track-and-hold.
The clock is high in track and low in hold. The ADC's own switch closes a fixed 0.65 ns after clk
falls and opens a fixed 0.45 ns after it rises, at every corner, so the edges that sit next to it
(hold on before the close, bypass back on after the open) must not follow the corner the way
inverter chains do. Those edges, and the gap between the bypass and the TG, are timed by three
capacitor ramps discharged by currents mirrored from the reference. The reference current is the
bench's 50 uA and does not change with corner, so each ramp's delay is close to C dV / I. The cell
holds 55 sg13_lv transistors and six cap_cmim capacitors. It is drawn, and every bench simulates
its extraction (Layout, below).

The driver is sized to keep that window once it is drawn. Every ramp source is 18 or more copies of
the 25 uA bias (0.45 mA or more by ratio), so 1 fF of wiring on a ramp node moves its edge by
1.8 ps or less, and the detectors and gates on the hold-on path are strong enough that no other
node moves hold on by more than 1.2 ps per fF (`make clock-sensitivity`, clock bench). With 5 fF
added on every inner node and 10 fF more on each output, close_gap stays at 122.9 ps or more and
reconnect_gap at 167 ps or more at every corner and crossing (`make clock-wiring` at 9449b66, a
design run on the driver's schematic that was retired once the driver was drawn, extracted core).
The figures in the circuit description below come from the same runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | 100 MHz, 50 % duty, high in track, 0 to vdd |
| bypass | out | High while the amplifier's bypass switch is on (track), to the bypass bootstrap's on input |
| bypass_b | out | Complement of bypass, to the bypass bootstrap's on_b input |
| track | out | High while the input transmission gate is on (track), to the TG bootstrap's on input |
| track_b | out | Complement of track, drives the TG's PMOS and the TG bootstrap's on_b input |
| hold | out | High while the hold switch grounds outb (hold), also drives XMreset of both bootstraps |
| vbp | in | The iref node of goush_bias (gate of its reference diode), for the ramp bias |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | Ground |

goush wires vbp to its iref pin. goush_bias keeps its four ports, because the clock's mirror sits
in the clock cell itself.

## Circuit

The turn-off and turn-on edges take separate paths, and each output pair meets at its drivers: the
true side through an always-on transmission gate, the complement through one inverter of matched
delay.

- **Ramp bias.** A PMOS copy of the reference diode (8 um of its 16 um) feeds 25 uA into a narrow
  NMOS diode, ramp_bias, decoupled by 1.6 pF. Every ramp discharges through an NMOS copy of that
  diode: 18 copies for the bypass ramp, 40 for the track ramp and 20 for the hold ramp (0.45, 1.0
  and 0.5 mA by ratio). The switch of each ramp sits between the source and vss, so the ramp node
  sees no charge sharing when it starts. The copy's drain sits on the diode, so the kicks of the
  ramp sources stay on ramp_bias (22 to 30 mV of ripple) and do not reach vbp (0.23 mV at most).
- **Bypass gate.** bypass_off is the NAND of clk and clock_late. It rises straight from clk when
  clk falls, padded by a slightly long clk PMOS (0.15 um), so the bypass bootstrap turns off 100 ps
  or more after clk at ff_cold_high. A 45 fF MIM holds the NAND's stack node near vss when
  clock_late falls.
- **Bypass on-delay.** clk rising starts the bypass ramp on 273 fF of MIM, and clock_late then lets
  bypass_off fall. The detector has an 8 um PMOS against a 1 um NMOS, so it trips early on the ramp
  and drives the NAND's 14.4 um NMOS directly. The bootstrap adds its own turn-on delay, and the
  bypass switch is on 146 ps or more after the ADC's switch opens.
- **Track delay.** clock_b starts the track ramp, 1 mA into 5 fF of MIM and mostly the node's own
  device capacitance. A detector with a 24 um PMOS and a 2 um NMOS (track_det) trips early on it
  and drives the pair: track through the transmission gate, track_b through track_on. The TG turns
  off 54 to 60 ps after the bypass at every corner and crossing on the extracted core. The ramp
  resets only after the bypass is back on, through a short late chain from bypass_off, and a series
  pair (clk and track_late3) pulls track_det down at that time, because the detector's own NMOS is
  weak.
- **Hold delay.** track_det starts the hold ramp on 50 fF of MIM. Its detector, hold_enable, has an
  8 um NMOS against a 16 um PMOS, so it trips near mid-supply, and it opens the hold NAND with
  clock_b. Hold turns off as soon as clk rises, through clock_b. A 1 um NMOS on clk holds the hold
  NAND's stack node at vss in track, where hold_enable would kick it below.

Because hold is started from the TG's own detector, hold always follows the TG. The hold gap is the
hold ramp and three gate stages less the TG's path after track_det (pass gate, driver and
bootstrap). A detector that trips early (a strong PMOS against a weak NMOS) adds almost nothing at
ff and 1.32 V but much more at ss_hot, so the hold gap grew from ff to ss (failure note "Hold gap
that grew at the slow corners"). Tripping at mid-supply makes the ramp's part longer at 1.32 V and the detector's part shorter at ss, and the
hold gap is now 121 ps at ss_hot against 126 ps at ff_hot.

### Wiring

An edge moves by the added capacitance times the ramp's swing over its current, whatever share of
the node is MIM. The first driver's bypass ramp ran 50 uA and its hold ramp 0.23 mA, with 1 to
4 um detectors, and the review's run with 3 to 5 fF on each inner node and 10 fF more on each
output took close_gap at ss_hot from 132 ps to 71 ps. In this driver the three ramps move their
edges by 1.75, 1.12 and 1.78 ps per fF at ss_hot (bypass, track and hold), and every detector,
gate and driver on the hold-on path carries 0.2 to 1.2 ps per fF. The sum over every node of the
design run's loads is 40 ps on hold on at ss_hot in the clock bench, against 62 ps of close_gap
above its limit on the extracted core.

The MIM capacitors follow the cap corner (0.9 times at bcs, 1.1 times at wcs) and the ramps' swing
follows vdd. Among the fast corners the bypass on-delay is therefore longest at ff_hot_wcs
(reconnect_gap 220 ps against 146 ps at ff_hot), and the hold gap is longest there too (139 ps) and
shortest at ss_hot_bcs and sf_low (107 ps).

### Why the TG and hold edges needed a ramp too

The close gap is hold on before the ADC's switch closes, and hold on is the sum of the bypass
delay, the TG's gap after the bypass, the TG's own NMOS-to-PMOS skew and the hold gap. A cut of the
first driver kept the first circuit's inverter chain and timed only the hold gap with a ramp. At
ss_hot the TG's NMOS then turned off 459 ps after clk, and a 100 ps hold gap left no close gap at
all (-32 ps). The chain's delay between the bypass and the TG grew 2.3 times from ff to ss, while
the bypass bootstrap that it waits for grows only by about 27 ps. Timing that gap with a ramp and a
minimum of gate stages, and the hold gap with a second ramp started from the same detector, is what
keeps the window.

## Sizes

| Stage | Output node | NMOS W / L (um), fingers | PMOS W / L (um), fingers |
|---|---|---|---|
| Ramp bias | ramp_bias | diode 0.5 / 0.3, 1.6 pF MIM (33 um square) | copy 8 / 1 (gate on vbp) |
| Clock inverter | clock_b | 3 / 0.13 | 14 / 0.13, 4 |
| Bypass on ramp | bypass_ramp | source 9 / 0.3, 3, switch 10 / 0.13, 2, 273 fF MIM | reset 2 / 0.13 |
| Ramp detector | clock_late | 1 / 0.13 | 8 / 0.13, 2 |
| Bypass gate (NAND) | bypass_off | 2 x 14.4 / 0.13, 3, in series, 45 fF MIM on the stack | 30 / 0.15, 6 (clk) and 4 / 0.13 |
| Chain | bypass_on | 6 / 0.13, 2 | 15.6 / 0.13, 4 |
| Late chain | track_late1, track_late2, track_late3 | 1, 6 (2), 2 / 0.13 | 2, 6, 4 / 0.13 |
| Track ramp | track_ramp | source 20 / 0.3, 5, switch 16 / 0.13, 4, 5 fF MIM | reset 2 x 5 / 0.13, 2, in series |
| Track detector | track_det | 2 / 0.13, helper 2 x 18 / 0.13, 3, in series, 96 fF MIM on the stack | 24 / 0.13, 6 |
| Chain | track_on | 5 / 0.13, 2 | 16 / 0.13, 4 |
| Transmission gate | bypass_pass | 6 / 0.13, 2 | 11 / 0.13, 3 |
| Transmission gate | track_pass | 8 / 0.13, 2 | 12 / 0.13, 3 |
| Driver | bypass | 11 / 0.13, 3 | 26 / 0.13, 6 |
| Driver | bypass_b | 6.5 / 0.13, 2 | 8.3 / 0.13, 2 |
| Driver | track | 16 / 0.13, 4 | 32 / 0.13, 8 |
| Driver | track_b | 12 / 0.13, 3 | 24 / 0.13, 6 |
| Hold ramp | hold_ramp | source 10 / 0.3, 2, switch 8 / 0.13, 2, 50 fF MIM | reset 2 / 0.13 |
| Hold detector | hold_enable | 8 / 0.13, 2 | 16 / 0.13, 4 |
| Hold gate (NAND) | hold_off | 2 x 12 / 0.13, 3, in series, stack clear 1 / 0.13 | 10 / 0.13, 2 (clock_b) and 1.3 / 0.13 |
| Driver | hold | 11 / 0.13, 2 | 22 / 0.13, 5 |

The MIM capacitors take about 1,400 um2, 1,090 um2 of it the ramp bias's decoupling.

## Verification

The figures of this section were taken before the driver was drawn, on its schematic with five
10 fF wire estimates on the outputs. The clock bench holds the driver alone. Every whole-circuit figure below is from the drawn core's extraction with the driver and the
bias as schematics (each run's cells.spice names the core "extracted by Magic"), with the benches
of this commit.

### Clock bench

The testbench `benches/clock.spice` feeds clk from a pulse source through 50 ohm with 100 ps edges,
takes vbp from goush_bias with the bench's 50 uA reference, and loads each output with the kit
gates that it drives in goush_network and goush_bootstrap, at their sizes: track with XMrelease,
XMstart and XMprecharge, track_b with the TG's PMOS, XMkeeper and XMdischarge, bypass and bypass_b
with the same bootstrap inputs, and hold with the 6 um hold switch and the XMreset of both
bootstraps. For the window row (Layout, below) the bypass outputs now drive the bypass bootstrap
itself instead of its inputs' copies. The loads' sources and drains sit on a rail (the TG's PMOS on 0.55 V), which slightly
overstates the bootstrap devices whose sources move. The bench measures every edge of the fourth
period at vdd/2 and the supply current of the clock alone over the third and fourth. Skews are
signed, complement minus true output. The tables come from

    signoff sim signoff/goush.toml clock --corner tt,ss_cold,ss_hot,ff_hot -j 2
    signoff sim runs/crossings.toml clock --corner ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low -j 2

| Figure (ps) | From | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bypass_fall | clk fall | 109.9 | 159.3 | 157.5 | 81.9 | 79.8 | 108.6 | 156.9 | 82.2 | 128.3 | 136.4 |
| bypass_b_rise | clk fall | 102.4 | 144.1 | 145.5 | 78.5 | 75.1 | 101.8 | 144.2 | 79.0 | 117.0 | 127.5 |
| track_fall | bypass fall | 101.0 | 122.6 | 125.6 | 90.2 | 89.7 | 99.9 | 124.8 | 91.0 | 105.6 | 115.8 |
| track_b_rise | bypass fall | 107.2 | 127.7 | 134.4 | 98.4 | 95.1 | 108.8 | 133.5 | 99.2 | 114.9 | 120.7 |
| hold_rise | clk fall | 395.4 | 488.7 | 494.8 | 352.2 | 342.8 | 388.4 | 477.9 | 367.7 | 417.5 | 453.9 |
| hold_after_track | track_b rise | 178.3 | 201.8 | 203.0 | 172.0 | 168.0 | 171.0 | 187.5 | 186.3 | 174.4 | 196.8 |
| hold_fall | clk rise | 149.7 | 217.9 | 218.9 | 116.9 | 110.3 | 153.1 | 218.3 | 117.1 | 185.2 | 177.2 |
| bypass_rise | clk rise | 645.9 | 818.4 | 798.1 | 541.5 | 551.0 | 581.9 | 711.9 | 615.3 | 665.9 | 725.9 |
| bypass_b_fall | clk rise | 638.4 | 806.8 | 787.0 | 535.7 | 544.9 | 572.6 | 700.7 | 609.4 | 655.8 | 716.0 |
| track_rise | bypass rise | 213.3 | 321.0 | 330.5 | 158.2 | 143.3 | 220.7 | 328.7 | 159.4 | 257.5 | 274.3 |
| track_b_fall | bypass rise | 218.5 | 327.9 | 338.0 | 161.8 | 146.4 | 224.6 | 336.3 | 163.0 | 261.6 | 281.8 |
| bypass_skew_off |  | -7.5 | -15.2 | -12.0 | -3.4 | -4.7 | -6.7 | -12.7 | -3.1 | -11.3 | -8.9 |
| bypass_skew_on |  | -7.5 | -11.7 | -11.1 | -5.8 | -6.1 | -9.3 | -11.2 | -5.9 | -10.1 | -10.0 |
| track_skew_off |  | 6.1 | 5.1 | 8.8 | 8.1 | 5.4 | 8.9 | 8.7 | 8.2 | 9.3 | 4.9 |
| track_skew_on |  | 5.2 | 6.9 | 7.5 | 3.6 | 3.1 | 3.9 | 7.6 | 3.6 | 4.2 | 7.6 |

| Transition, 20 to 80 % (ps) | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|---|---|
| bypass rise / fall | 31.2 / 28.1 | 39.6 / 37.7 | 43.9 / 40.8 | 28.0 / 23.8 | 23.7 / 20.4 | 34.6 / 30.1 | 43.3 / 40.3 | 28.7 / 24.0 | 35.1 / 33.5 | 38.8 / 33.4 |
| bypass_b rise / fall | 31.8 / 18.6 | 43.8 / 25.7 | 47.5 / 27.6 | 24.3 / 16.0 | 21.6 / 13.6 | 31.0 / 20.2 | 45.8 / 26.7 | 25.0 / 16.5 | 33.2 / 23.2 | 42.3 / 21.3 |
| track rise / fall | 32.1 / 27.0 | 39.9 / 36.4 | 47.0 / 39.4 | 27.2 / 22.8 | 22.6 / 19.6 | 35.8 / 28.6 | 46.6 / 39.0 | 27.4 / 23.0 | 35.2 / 31.2 | 41.9 / 33.2 |
| track_b rise / fall | 23.1 / 18.9 | 31.3 / 25.7 | 33.9 / 28.3 | 18.6 / 15.8 | 16.4 / 13.3 | 24.2 / 20.5 | 33.4 / 27.8 | 18.9 / 15.9 | 26.6 / 22.6 | 28.9 / 22.9 |
| hold rise / fall | 24.6 / 22.7 | 32.8 / 30.9 | 35.7 / 33.5 | 20.2 / 19.3 | 17.6 / 16.4 | 25.5 / 24.6 | 35.1 / 33.0 | 20.5 / 19.6 | 26.5 / 27.4 | 32.0 / 27.0 |

Every transition is 50 ps or faster at ss_hot (47.5 ps at most, bypass_b rising). The pair skews
are within 9.3 ps for track and track_b and 15.2 ps for bypass and bypass_b (ss_cold). The
timing targets are judged in the whole circuit at the switches' thresholds (below), since the
bootstraps add about 30 to 75 ps to a turn-off and 45 to 140 ps to a turn-on.

### Stress, node range and bias

The bench also walks a list of every device of the cell with its drain, gate, source and bulk (a
MIM as plus, plus, minus, minus) and prints the largest voltage between any two terminals over the
whole run, once with every pair and once without the pairs to the grounded p-substrate, the highest
and lowest voltage of any device terminal, and the ripple of vbp, vcp and ramp_bias over two
periods.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|---|---|
| Clock power (uW) | 333 | 264 | 269 | 427 | 405 | 278 | 258 | 446 | 266 | 271 |
| goush_bias power (uW) | 364 | 313 | 297 | 417 | 434 | 319 | 297 | 417 | 317 | 311 |
| vbp ripple (mV) | 0.15 | 0.13 | 0.16 | 0.19 | 0.18 | 0.19 | 0.23 | 0.13 | 0.16 | 0.15 |
| vcp ripple (mV) | 0.06 | 0.05 | 0.04 | 0.07 | 0.08 | 0.07 | 0.06 | 0.05 | 0.06 | 0.05 |
| ramp_bias ripple (mV) | 24.7 | 21.9 | 23.5 | 29.5 | 27.1 | 27.5 | 28.6 | 24.7 | 24.0 | 24.2 |
| Largest terminal pair (V) | 1.29 | 1.24 | 1.18 | 1.40 | 1.41 | 1.15 | 1.18 | 1.39 | 1.17 | 1.17 |
| Same, substrate pairs left out (V) | 1.29 | 1.24 | 1.18 | 1.40 | 1.41 | 1.15 | 1.18 | 1.39 | 1.17 | 1.17 |
| Highest node above vdd (mV) | 84 | 138 | 101 | 55 | 76 | 64 | 101 | 55 | 94 | 89 |
| Lowest node below vss (mV) | 64 | 162 | 67 | 73 | 81 | 60 | 69 | 71 | 62 | 71 |

The largest pair is 1.41 V at ff_cold_high and 1.40 V at ff_hot, a gate-drain pair of the track
ramp's reset PMOS, inside the 1.5 V drain-source maximum of the kit's model library and the 1.65 V
VGS rating. The whole-circuit stress bench agrees: the clock driver's devices see 1.29 V at tt,
1.40 V at ff_hot and 1.41 V at ff_cold_high, and 1.40 V at most on an NMOS's pairs to the substrate
(`signoff sim runs/crossings.toml stress --corner tt,ff_hot -j 2` and `--corner ff_cold_high`,
extracted core).

As with the first driver, two nodes leave the vss - 0.1 V to vdd + 0.1 V band at the slow corners:
bypass_on rises 138 mV above vdd at ss_cold (the Miller kick of its inverter when bypass_off
rises) and track_reset dips 162 mV below vss on the first clk edge after the DC start.

The clock and its ramp bias draw 333 uW at tt, 92 uW more than the first driver in the same bench
(240 uW, the two clock bench commands above in a copy of the project at ac9ddc3 with this commit's
benches/clock.spice). Scratch copies of the clock deck, with one part at a time returned to the
first driver's sizes, put 43 uW of that on the bypass ramp, whose 273 fF is charged to vdd every
period, 39 uW on the track and hold ramps and their detectors and 9 uW on the larger drivers. The
ramp bias's ripple is 22 to 30 mV, against 34 to 49 mV with the first driver's smaller sources and
1 pF, and vbp's is 0.23 mV at most (0.2 to 0.4 mV with the first driver).

### Wiring budget

`make clock-sensitivity` runs the clock bench at ss_hot and ff_hot on the tracked tree and on one
copy for each node, with 5 fF to vss added on that node alone (runs/clock_wiring.py writes the load
into the copy), and prints the shift of every edge in ps per fF. It also runs a copy with the loads
of the design run below on every node at once. The edges are the driver outputs at vdd/2, from the
clk edge that starts them. The budget for the drawing is 5 fF of wiring on every inner node and
10 fF on each output beyond its present 10 fF estimate, the loads that the design run below holds
at every corner and crossing.

| Node | Budget (fF) | Hold on, ss_hot | Hold on, ff_hot | Bypass on, ss_hot | Bypass on, ff_hot | Other edges at ss_hot (ps per fF) |
|---|---|---|---|---|---|---|
| ramp_bias | 5 | 0 | 0 | -0.01 | -0.01 |  |
| clock_b | 5 | 0.66 | 0.27 | -0.01 | -0.01 | track_b rise 0.68, track fall 0.68, hold fall 1.45 |
| bypass_ramp | 5 | 0 | 0 | 1.75 | 1.28 | track rise 1.75 |
| bypass_ramp_tail | 5 | 0 | 0.01 | 0.38 | 0.29 | track rise 0.38 |
| clock_late | 5 | -0.01 | 0 | 3.50 | 1.51 | track rise 3.51 |
| bypass_off | 5 | -0.02 | -0.01 | 0.51 | 0.21 | bypass fall 0.41, bypass_b rise 0.40, track rise 0.54 |
| bypass_stack | 5 | 0 | 0 | 0.15 | 0.09 |  |
| bypass_on | 5 | 0 | 0 | -0.05 | -0.03 | bypass_b rise 0.99, bypass_b fall 0.95 |
| track_late1 | 5 | -0.04 | -0.06 | -0.03 | -0.01 | track rise 4.33 |
| track_late2 | 5 | -0.01 | -0.02 | 0 | 0 | track rise 1.11 |
| track_ramp | 5 | 1.12 | 0.82 | -0.01 | -0.01 | track_b rise 1.12, track fall 1.11, track rise 0.57 |
| track_tail | 5 | 0.21 | 0.11 | -0.02 | -0.01 | track rise 0.43 |
| track_reset | 5 | 0.52 | 0.47 | 0 | 0 | track_b rise 0.52, track fall 0.51 |
| track_det | 5 | 0.42 | 0.15 | 0 | 0 | track_b rise 0.44, track fall 0.43, track rise 0.34 |
| track_late3 | 5 | 0 | 0 | 0 | 0 | track rise 1.28 |
| track_det_stack | 5 | 0 | 0 | 0 | 0 |  |
| track_on | 5 | -0.01 | 0 | 0 | 0 | track_b rise 1.04 |
| bypass_pass | 5 | -0.01 | 0 | 0.88 | 0.31 | bypass fall 0.96, track rise 0.34 |
| track_pass | 5 | 0.19 | 0.08 | 0 | 0 | track fall 0.83, track rise 0.74 |
| hold_ramp | 5 | 1.78 | 1.40 | 0 | 0 |  |
| hold_tail | 5 | 0.46 | 0.24 | 0 | 0 |  |
| hold_enable | 5 | 1.14 | 0.41 | 0 | 0 |  |
| hold_off | 5 | 0.65 | 0.26 | 0 | 0 | hold fall 0.99 |
| hold_stack | 5 | 0.24 | 0.15 | 0 | 0 |  |
| track | 10 more | 0 | 0 | 0 | 0 | track fall 0.26, track rise 0.30 |
| track_b | 10 more | 0 | 0 | 0 | 0 | track_b rise 0.30 |
| bypass | 10 more | 0 | 0 | 0.31 | 0.13 | bypass fall 0.31 |
| bypass_b | 10 more | 0 | 0 | 0 | 0 | bypass_b rise 0.71, bypass_b fall 0.42 |
| hold | 10 more | 0.30 | 0.12 | 0 | 0 | hold fall 0.28 |

The figures are in ps per fF. Hold on and bypass on are hold rising and bypass rising. The last
column lists the other outputs that a node moves by 0.25 ps per fF or more at ss_hot, and the
ff_hot figures of those edges are smaller. The shifts add up: at ss_hot the single-node runs,
summed with the design run's loads, give 39.5 ps on hold on and 38.3 ps on bypass on, and the copy
with every load at once gives 39.7 ps and 38.6 ps (22.6 and 22.8 ps on hold on at ff_hot).

A node may carry more than its budget where another on the same edge carries less, as long as the
sum of the excess times the figure above stays at zero or below. Wiring to vss only delays bypass
on, which widens reconnect_gap, but delays the TG's turn-on as well (track_late1 and clock_late
move it by 4.3 and 3.5 ps per fF at ss_hot). Coupling from a line that switches while a ramp runs
moves that ramp's edge by up to its own figure per fF, in either direction, so clock_b, hold and
the clock inputs must couple 0.5 fF or less into each ramp node, with a vss shield.

### Whole circuit

The func bench reads every edge at the switches' thresholds (bootstrapped gate 0.35 V above its
source, the TG's PMOS at the top of the span, hold at 0.35 V), worst period over sixteen.
hold_fall_ps is hold off after clk rises, taken from the same runs' edges.txt. `make clock-wiring`
(at 9449b66, before the drawing) ran func at the four corners and six crossings on the tracked tree, then on a copy whose
goush_clock.spice carries 5 fF more on each of its 24 inner nodes and 10 fF more on each of its
five outputs (cparasitic to vss, written by runs/clock_wiring.py), both on the extracted core:

    signoff sim runs/crossings.toml func --corner tt,ss_cold,ss_hot,ff_hot,ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low -j 4

A first recorded run of this target, with the hold MIM trimmed on the schematic core, read a hold
gap of 97 ps at ss_hot_bcs and 98 ps at sf_low (failure note "Hold gap trimmed on the schematic
core"). The tables below are from the run after that fix.

Without the added wiring (tracked tree):

| Run | hold_fall_ps | bypass_delay_ps | tg_gap_ps | tg_skew_ps | hold_gap_ps | close_gap_ps | adc_gap_ps | reconnect_gap_ps | track_gap_ps | err_mv | kept_mv | kick_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 160 | 157.5 | 55.7 | 54 | 122 | 258.1 | 262.6 | 295 | 133.8 | 0.206 | 0.006 | 45.2 |
| ss_cold | 229 | 228 | 55.8 | 75.1 | 123 | 170 | 189 | 556.9 | 154.2 | 0.416 | 0.006 | 31.7 |
| ss_hot | 231 | 232.1 | 56.7 | 79.3 | 121 | 162 | 186.8 | 518 | 184.7 | 0.123 | 0.005 | 27.0 |
| ff_hot | 126 | 121 | 55 | 45 | 126 | 297.7 | 299.1 | 146 | 116.1 | 0.286 | 0.036 | 57.5 |
| ff_cold_high | 118 | 112 | 59 | 39 | 128 | 307.3 | 307 | 162 | 96.2 | 0.318 | 0.015 | 71.1 |
| ff_hot_low | 162 | 157 | 57 | 54 | 115 | 267.3 | 255.5 | 230 | 140.8 | 0.255 | 0.034 | 37.3 |
| ss_hot_bcs | 231 | 229 | 58 | 78 | 107 | 179.4 | 187.4 | 432 | 182.2 | 0.150 | 0.006 | 27.2 |
| ff_hot_wcs | 126 | 123 | 54 | 46 | 139 | 281.8 | 298.9 | 220 | 117.7 | 0.226 | 0.033 | 57.1 |
| sf_low | 196 | 186 | 55 | 65.1 | 107 | 238.4 | 222.3 | 355 | 139.9 | 0.201 | 0.006 | 32.3 |
| fs_low | 187 | 194 | 60 | 61 | 133 | 203.2 | 231 | 409 | 164 | 0.178 | 0.005 | 36.9 |

With the design run's wiring (the copy):

| Run | hold_fall_ps | bypass_delay_ps | tg_gap_ps | tg_skew_ps | hold_gap_ps | close_gap_ps | adc_gap_ps | reconnect_gap_ps | track_gap_ps | err_mv | kept_mv | kick_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 169 | 168.2 | 60.9 | 55.4 | 133 | 230.3 | 253 | 323 | 157.7 | 0.192 | 0.006 | 44.9 |
| ss_cold | 245 | 246.5 | 59.4 | 78 | 135 | 133 | 173 | 594.7 | 195.4 | 0.414 | 0.006 | 31.5 |
| ss_hot | 248 | 251 | 61 | 82 | 133 | 122.9 | 170.5 | 559 | 227.3 | 0.124 | 0.005 | 26.9 |
| ff_hot | 132 | 128 | 61 | 45.7 | 135 | 275.4 | 293 | 167 | 130.9 | 0.284 | 0.045 | 57.4 |
| ff_cold_high | 123 | 118 | 64.8 | 40 | 136 | 286.1 | 301.5 | 181 | 109.7 | 0.317 | 0.008 | 71.1 |
| ff_hot_low | 170 | 166 | 63 | 54.8 | 125 | 242.3 | 247 | 254 | 161.6 | 0.254 | 0.034 | 37.0 |
| ss_hot_bcs | 244 | 244.4 | 62 | 80 | 118 | 147.5 | 174 | 464 | 216.9 | 0.147 | 0.006 | 27.1 |
| ff_hot_wcs | 134 | 131 | 61 | 47 | 150 | 254.3 | 291.3 | 246 | 136 | 0.223 | 0.033 | 57.0 |
| sf_low | 207 | 198 | 60 | 67 | 118 | 208.3 | 210.7 | 385 | 168.3 | 0.190 | 0.007 | 32.1 |
| fs_low | 198 | 208 | 65 | 62.4 | 145 | 171.3 | 219.8 | 440 | 195.3 | 0.166 | 0.005 | 36.6 |

Against the timing plan, at every corner and crossing:

| Target | Worst, without the added wiring | Where | Worst, with the design run's wiring | Where |
|---|---|---|---|---|
| Bypass off 100 to 250 ps after clk falls | 112 and 232.1 ps | ff_cold_high, ss_hot | 118 and 251 ps | ff_cold_high, ss_hot |
| TG off 50 to 150 ps after the bypass | 54 and 60 ps | ff_hot_wcs, fs_low | 59.4 and 65 ps | ss_cold, fs_low |
| Hold on 100 ps or more after the TG | 107 ps | ss_hot_bcs, sf_low | 118 ps | ss_hot_bcs, sf_low |
| Hold on 100 ps or more before the ADC's switch closes (close_gap_ps) | 162 ps | ss_hot | 122.9 ps | ss_hot |
| Hold off 100 to 250 ps after clk rises | 118 and 231 ps | ff_cold_high, ss_hot | 123 and 248 ps | ff_cold_high, ss_hot |
| Bypass on 50 ps or more after hold off | 461 ps | ff_hot | 475 ps | ff_hot |
| Bypass on 100 ps or more after the ADC's switch opens (reconnect_gap_ps) | 146 ps | ff_hot | 167 ps | ff_hot |
| TG on 50 ps or more after the bypass | 96.2 ps | ff_cold_high | 109.7 ps | ff_cold_high |

Every target is met without the added wiring. With the design run's wiring the bypass turns off
251 ps after clk falls at ss_hot, 1 ps past the plan's 250 ps, and every other target still holds. The gap from
hold off to bypass on is read from the runs' edges.txt.

The TG's PMOS turns off before its NMOS, by 39 to 79 ps without the added wiring and 40 to 82 ps
with it (tg_skew_ps), against the 15 ps of the timing plan. The first driver gave 47 to 85 ps at the
four corners. The skew is the TG bootstrap's own discharge of its gate after track_b rises, which
the clock can only start sooner (track_b's 24 um PMOS). No row reads it, since tg_gap_ps is counted
from the earlier PMOS edge and hold_gap_ps from the later NMOS edge.

### Against the first driver

The same benches on a copy of the project at 0d05142, which holds the first driver and the
benches of this commit (extracted core, `signoff sim signoff/goush.toml BENCH --corner ...`, with
`--samples 0` for pedestal):

| Figure | First driver | This driver |
|---|---|---|
| func err_mv, tt / ss_cold / ss_hot / ff_hot | 0.206 / 0.409 / 0.124 / 0.286 | 0.206 / 0.416 / 0.123 / 0.286 |
| close_gap_ps, tt / ss_cold / ss_hot / ff_hot | 256.6 / 141 / 132.6 / 312.6 | 258.1 / 170 / 162 / 297.7 |
| reconnect_gap_ps, tt / ss_cold / ss_hot / ff_hot | 296 / 537.3 / 507 / 157 | 295 / 556.9 / 518 / 146 |
| kept_mv, tt / ss_cold / ss_hot / ff_hot | 0.006 / 0.006 / 0.005 / 0.041 | 0.006 / 0.006 / 0.005 / 0.036 |
| tg_skew_ps, tt / ss_cold / ss_hot / ff_hot | 57.6 / 81.6 / 85.5 / 47 | 54 / 75.1 / 79.3 / 45 |
| step err_mv, tt / ss_hot | 0.216 / 0.415 | 0.216 / 0.408 |
| pedestal change_mv, tt / ss_hot | 0.042 / 0.041 | 0.042 / 0.042 |
| power_mw, tt / ss_hot | 2.251 / 1.937 | 2.342 / 2.014 |
| sfdr_db, tt / ss_hot | 59.26 / 55.40 | 59.14 / 55.43 |

close_gap gains 29.4 ps at ss_hot, from the shorter TG gap (81 to 57 ps) and a 6 ps smaller TG
skew, with the hold gap unchanged there (122 and 121 ps). reconnect_gap at ff_hot is 11 ps thinner
(146 ps against 157 ps), but coupling into the bypass ramp now costs 1.3 ps per fF there instead of
the 26 ps that the review found. Power at tt rises by 92 uW to 2.342 mW, under the 2.5 mW row. SFDR
at tt is 0.12 dB lower, and every other figure moves by 0.007 mV or less.

### ADC edges moved by 50 ps

The bench takes the ADC's edges from `.param adc_close=0.65n adc_open=0.45n` in the func deck's
common part, and `--at` moves them (func, extracted core):

    signoff sim signoff/goush.toml func --corner ss_hot --at adc_close=0.6n --at adc_open=0.4n -j 1
    signoff sim signoff/goush.toml func --corner ss_hot --at adc_close=0.7n --at adc_open=0.5n -j 1
    signoff sim runs/crossings.toml func --corner ff_cold_high --at adc_close=0.6n --at adc_open=0.4n -j 1
    signoff sim runs/crossings.toml func --corner ff_cold_high --at adc_close=0.7n --at adc_open=0.5n -j 1

| Run | close_gap_ps | reconnect_gap_ps | err_mv | kept_mv |
|---|---|---|---|---|
| ss_hot, nominal | 162 | 518 | 0.123 | 0.005 |
| ss_hot, 0.6 / 0.4 ns | 111.8 | 568 | 0.122 | 0.005 |
| ss_hot, 0.7 / 0.5 ns | 212.1 | 468 | 0.126 | 0.005 |
| ff_cold_high, nominal | 307.3 | 162 | 0.318 | 0.015 |
| ff_cold_high, 0.6 / 0.4 ns | 257.2 | 212 | 0.330 | 0.008 |
| ff_cold_high, 0.7 / 0.5 ns | 357.3 | 111 | 0.312 | 0.026 |

GOUSH's own edges move by 1 ps at most: hold is on 489 to 491 ps after clk falls and the bypass
953 to 968 ps after clk rises at ss_hot, 337 to 339 ps and 601 to 610 ps at ff_cold_high, in all
three runs of each. An ADC whose switch closes 50 ps early at ss_hot keeps 111.8 ps, and one that
opens 50 ps late at ff_cold_high keeps 111 ps.

## Layout

The driver is drawn by layout/goush_clock.tcl (core layout note, "Clock driver"), DRC clean and
LVS matched, and its schematic carries no wire estimates. signoff/goush.toml takes its extraction
into every bench that holds it, as it does the core's.

Its own configuration, signoff/goush_clock.toml (kind analog, the locked corners), adds one
project row on the driver alone: window_ps, the smaller of close_gap_ps and reconnect_gap_ps on
the clock bench, 100 ps or more at every corner. The bench times the ADC's gate from the clock
source as the whole-circuit bench does (0.65 ns after clk falls, 0.45 ns after it rises) and reads
it 0.35 V above the bottom of the span, where the func bench's ADC edges close earliest and open
latest. It reads hold at 0.35 V, the TG's PMOS at the top of the span and the bypass switch's gate
0.35 V above z, from a copy of the bypass bootstrap with z held at 0.5 V, so the bootstrap's own
delay is in the window as in the func bench. The TG's NMOS has no bootstrap in the bench, and
track is read at 0.35 V. Two periods are read, and a missing or reordered edge fails the run.

| Figure (ps) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| close_gap, schematic with the wire estimates | 261.6 | 173.1 | 167.8 | 300.9 |
| close_gap, extracted driver | 240.1 | 138.0 | 130.9 | 288.8 |
| reconnect_gap, schematic with the wire estimates | 296.7 | 556.5 | 518.2 | 152.5 |
| reconnect_gap, extracted driver | 318.4 | 588.2 | 553.3 | 166.1 |
| Bypass off after clk falls, extracted driver | 150.6 | 218.1 | 221.3 | 114.6 |

The extracted rows come from `signoff run signoff/goush_clock.toml -j 2` and the schematic rows
from `signoff sim signoff/goush_clock.toml clock --schematic` on the same bench before the
estimates were taken out. The bench holds z still, so its bypass-off edge is earlier than the
func bench's. The window row is met with 30.9 ps in hand at ss_hot. On the whole
circuit, func on the extracted core and driver holds close_gap at 124.9 ps or more and
reconnect_gap at 159 ps or more at the four corners and the crossings, and the bypass turns off
240 ps after clk falls at ss_hot (design runs note, "Window on the drawn clock driver").

The drawing misses the wiring budget of this note on most nodes (core layout note, "Clock
driver"): ramp nodes carry 11 to 14 fF and the detectors, gates and outputs up to 36 fF, mostly to
the vss shields, the neighbouring buses and the devices' own stripes. Summed with the shifts per
fF above, the excess would cost 64 ps of hold on at ss_hot, but close_gap loses 36.9 ps against
the schematic with its estimates, since much of the wiring couples nodes that switch together.

## Open points

- The window is shown on the drawn driver's own extraction and on the macro's: close_gap 124.7 ps
  (ss_hot) and reconnect_gap 162 ps (ff_hot) at worst over the four corners (layout note, "Window
  on the macro's extraction"). The crossings are run on the leaves' extractions only.
- The wiring exceeds the per-node budget (Layout), so the budget's weighted rule does not hold on
  paper, and only the simulated window stands for it. Three attempts at it (wider bus pitch, fewer
  and wider fingers, ramp MIMs cut to balance the excess) are in the failure note "Clock driver
  drawn over its wiring budget"; the last meets the rule on paper but takes the hold gap to 50 ps.
- The margins include no mismatch. The ramp sources and the ramp bias diode are single devices, and
  a mismatch run of func at ss_hot would show the spread of the three ramps.
- bypass_on and track_reset leave the vdd + 0.1 V and vss - 0.1 V band at ss_cold.
- With the design run's wiring the bypass delay reached 251 ps at ss_hot, at the plan's 250 ps. The
  drawn driver gives 240 ps there.
