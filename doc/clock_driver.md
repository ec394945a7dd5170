# Clock driver

`goush_clock` turns the 100 MHz input clock into the five switch controls of the track-and-hold.
The clock is high in track and low in hold. The ADC's own switch closes a fixed 0.65 ns after clk
falls and opens a fixed 0.45 ns after it rises, at every corner, so the edges that sit next to it
(hold on before the close, bypass back on after the open) must not follow the corner the way
inverter chains do. Those edges, and the gap between the bypass and the TG, are timed by three
capacitor ramps discharged by currents mirrored from the reference. The reference current is the
bench's 50 uA and does not change with corner, so each ramp's delay is close to C dV / I. The cell
holds 55 sg13_lv transistors, six cap_cmim capacitors and five 10 fF wire estimates.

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

The turn-off and turn-on edges take separate paths, as in the first circuit, and each output pair
meets at its drivers: the true side through an always-on transmission gate, the complement through
one inverter of matched delay.

- **Ramp bias.** A PMOS copy of the reference diode (8 um of its 16 um) feeds 25 uA into a narrow
  NMOS diode, ramp_bias, decoupled by 1 pF. Every ramp discharges through an NMOS copy of that
  diode. The switch of each ramp sits between the source and vss, so the ramp node sees no charge
  sharing when it starts. The copy's drain sits on the diode, so the kicks of the ramp sources stay
  on ramp_bias and do not reach vbp.
- **Bypass gate.** bypass_off is the NAND of clk and clock_late. It rises straight from clk when
  clk falls, padded by a slightly long clk PMOS (0.15 um), so the bypass bootstrap turns off 100 ps
  or more after clk at ff_cold_high. A 45 fF MIM holds the NAND's stack node near vss when
  clock_late falls.
- **Bypass on-delay.** clk rising starts a 50 uA ramp on about 25 fF. It crosses mid-supply 300 to
  370 ps after clk rises, and clock_late then lets bypass_off fall. The bootstrap adds its own
  turn-on delay, and the bypass switch is on 600 to 930 ps after clk rises.
- **Track delay.** clock_b starts a second ramp, 1.1 mA into mostly the node's own device
  capacitance, which crosses mid-supply 48 to 62 ps later at every corner. A detector with a strong
  PMOS (track_det) trips early on it and drives the pair: track through the transmission gate,
  track_b through track_on. This path holds about 1.5 gate stages more than the bypass path, which
  is what the bypass bootstrap's turn-off adds from ff to ss, so the TG's gap after the bypass stays
  at 58 to 92 ps. The ramp resets only after the bypass is back on, through a short late chain from
  bypass_off, and a series pair (clk and track_late3) pulls track_det down at that time, because the
  detector's own NMOS is weak.
- **Hold delay.** track_det starts the third ramp, 0.23 mA on about 35 fF, 110 to 140 ps long. Its
  detector, hold_enable, opens the hold NAND with clock_b. The TG's bootstrap turns off about as many
  gate stages after track_det as the hold path holds, so the hold gap is the ramp less about half a
  stage. Hold turns off as soon as clk rises, through clock_b. A 1 um NMOS on clk holds the hold
  NAND's stack node at vss in track, where hold_enable would kick it below.

The MIM capacitors follow the cap corner (0.9 times at bcs, 1.1 times at wcs) and the ramps' swing
follows vdd, so the bypass on-delay ramp spreads from 302 ps (ff_hot_low, bcs, 1.08 V) to 370 ps
(ff_hot_wcs). The track and hold ramps are mostly device capacitance and move less (48 to 62 ps
and 110 to 140 ps). These ramp times were read from scratch copies of the func deck with the ramp
nodes saved, at tt, ss_hot, ff_cold_high, ff_hot_low, ss_hot_bcs, ff_hot_wcs, sf_low and fs_low.

### Why the TG and hold edges needed a ramp too

The close gap is hold on before the ADC's switch closes, and hold on is the sum of the bypass
delay, the TG's gap after the bypass, the TG's own NMOS-to-PMOS skew and the hold gap. The first
cut kept the first circuit's inverter chain and timed only the hold gap with a ramp. At ss_hot the
TG's NMOS then turned off 459 ps after clk, and a 100 ps hold gap left no close gap at all
(-32 ps). The skew (40 to 80 ps) is the TG bootstrap's turn-off, so it can't be removed in the clock.
The chain's delay between the bypass and the TG grew 2.3 times from ff to ss, while the bypass
bootstrap that it waits for grows only by about 27 ps. Timing that gap with a ramp and a minimum of
gate stages, and the hold gap with a second ramp started from the same detector, brought hold on at
ss_hot to 519 ps after clk.

## Sizes

| Stage | Output node | NMOS W / L (um), fingers | PMOS W / L (um), fingers |
|---|---|---|---|
| Ramp bias | ramp_bias | diode 0.5 / 0.3, 1 pF MIM | copy 8 / 1 (gate on vbp) |
| Clock inverter | clock_b | 3 / 0.13 | 8.8 / 0.13, 2 |
| Bypass on ramp | bypass_ramp | source 1 / 0.3, switch 2 / 0.13, 14 fF MIM | reset 2 / 0.13 |
| Ramp detector | clock_late | 1 / 0.13 | 2 / 0.13 |
| Bypass gate (NAND) | bypass_off | 2 x 14.4 / 0.13, 3, in series, 45 fF MIM on the stack | 30 / 0.15, 6 (clk) and 4 / 0.13 |
| Chain | bypass_on | 6 / 0.13, 2 | 15.6 / 0.13, 4 |
| Late chain | track_late1, track_late2, track_late3 | 1, 6 (2), 2 / 0.13 | 2, 6, 4 / 0.13 |
| Track ramp | track_ramp | source 20 / 0.3, 5, switch 16 / 0.13, 4, 2.2 fF MIM | reset 2 x 5 / 0.13, 2, in series |
| Track detector | track_det | 2 / 0.13, helper 2 x 12 / 0.13, 3, in series | 12 / 0.13, 3 |
| Chain | track_on | 5 / 0.13, 2 | 14 / 0.13, 4 |
| Transmission gate | bypass_pass | 6 / 0.13, 2 | 11 / 0.13, 3 |
| Transmission gate | track_pass | 8 / 0.13, 2 | 12 / 0.13, 3 |
| Driver | bypass | 11 / 0.13, 3 | 26 / 0.13, 6 |
| Driver | bypass_b | 6.5 / 0.13, 2 | 8.3 / 0.13, 2 |
| Driver | track | 13 / 0.13, 3 | 28 / 0.13, 7 |
| Driver | track_b | 8.3 / 0.13, 2 | 17.8 / 0.13, 4 |
| Hold ramp | hold_ramp | source 4 / 0.3, switch 2 / 0.13, 4.5 fF MIM | reset 2 / 0.13 |
| Hold detector | hold_enable | 2 / 0.13 | 4 / 0.13 |
| Hold gate (NAND) | hold_off | 2 x 8 / 0.13, 2, in series, stack clear 1 / 0.13 | 7.4 / 0.13, 2 (clock_b) and 1.3 / 0.13 |
| Driver | hold | 11 / 0.13, 2 | 22 / 0.13, 5 |

## Verification

All figures are from the schematic (transistors with estimated wire loads). The clock driver is not
drawn, only the core that it drives.

### Clock bench

The testbench `benches/clock.spice` feeds clk from a pulse source through 50 ohm with 100 ps edges,
takes vbp from goush_bias with the bench's 50 uA reference, and loads each output with the kit
gates that it drives in goush_network and goush_bootstrap, at their sizes: track with XMrelease,
XMstart and XMprecharge, track_b with the TG's PMOS, XMkeeper and XMdischarge, bypass and bypass_b
with the same bootstrap inputs, and hold with the 6 um hold switch and the XMreset of both
bootstraps. The loads' sources and drains sit on a rail (the TG's PMOS on 0.55 V), which slightly
overstates the bootstrap devices whose sources move. The bench measures every edge of the fourth
period at vdd/2 and the supply current of the clock alone over the third and fourth. Skews are
signed, complement minus true output. The tables were printed by

    signoff sim signoff/goush.toml clock --corner tt,ss_cold,ss_hot,ff_hot -j 1
    signoff sim runs/crossings.toml clock --corner ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low -j 1

| Figure (ps) | From | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bypass_fall | clk fall | 109.8 | 159.1 | 157.3 | 81.8 | 79.8 | 108.5 | 156.8 | 82.1 | 128.2 | 136.3 |
| bypass_b_rise | clk fall | 102.3 | 143.8 | 145.3 | 78.4 | 75.1 | 101.7 | 144.0 | 79.0 | 116.8 | 127.3 |
| track_fall | bypass fall | 118.7 | 159.1 | 161.8 | 98.8 | 96.7 | 116.7 | 161.5 | 99.1 | 128.5 | 144.3 |
| track_b_rise | bypass fall | 117.7 | 152.3 | 159.2 | 101.8 | 97.0 | 118.6 | 158.8 | 102.0 | 128.8 | 140.2 |
| hold_rise | clk fall | 400.3 | 519.8 | 527.6 | 341.0 | 333.9 | 399.0 | 522.8 | 344.1 | 439.3 | 473.0 |
| hold_after_track | track_b rise | 172.8 | 208.4 | 211.1 | 157.3 | 157.1 | 171.9 | 207.2 | 160.0 | 182.3 | 196.5 |
| hold_fall | clk rise | 147.2 | 213.2 | 214.1 | 114.3 | 108.4 | 149.7 | 213.6 | 114.5 | 180.0 | 175.5 |
| bypass_rise | clk rise | 649.4 | 803.6 | 788.0 | 554.6 | 562.6 | 596.0 | 736.2 | 599.4 | 676.8 | 717.0 |
| bypass_b_fall | clk rise | 640.9 | 790.9 | 775.7 | 548.2 | 555.8 | 586.0 | 723.9 | 593.0 | 665.7 | 706.1 |
| track_rise | bypass rise | 192.2 | 293.5 | 300.2 | 141.2 | 128.8 | 198.8 | 299.6 | 141.6 | 233.8 | 248.8 |
| track_b_fall | bypass rise | 198.8 | 302.6 | 309.8 | 146.4 | 133.2 | 204.5 | 309.2 | 146.9 | 240.3 | 257.2 |
| bypass_skew_off |  | -7.5 | -15.3 | -12.0 | -3.4 | -4.7 | -6.7 | -12.8 | -3.1 | -11.3 | -8.9 |
| bypass_skew_on |  | -8.5 | -12.7 | -12.3 | -6.4 | -6.9 | -10.1 | -12.3 | -6.4 | -11.2 | -10.9 |
| track_skew_off |  | -1.0 | -6.8 | -2.6 | 2.9 | 0.3 | 1.9 | -2.7 | 2.9 | 0.3 | -4.1 |
| track_skew_on |  | 6.7 | 9.1 | 9.6 | 5.2 | 4.4 | 5.7 | 9.6 | 5.3 | 6.6 | 8.4 |

| Transition, 20 to 80 % (ps) | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|---|---|
| bypass rise / fall | 32.7 / 28.1 | 40.6 / 37.8 | 45.4 / 40.8 | 29.7 / 23.7 | 25.1 / 20.4 | 36.4 / 30.1 | 44.8 / 40.3 | 30.2 / 24.0 | 36.3 / 33.5 | 40.4 / 33.4 |
| bypass_b rise / fall | 31.8 / 18.8 | 43.8 / 25.9 | 47.5 / 27.9 | 24.3 / 16.2 | 21.6 / 13.8 | 31.0 / 20.4 | 45.8 / 27.0 | 25.0 / 16.7 | 33.2 / 23.4 | 42.3 / 21.6 |
| track rise / fall | 33.0 / 33.3 | 42.3 / 44.7 | 48.9 / 48.8 | 27.5 / 27.5 | 23.2 / 23.6 | 36.5 / 35.0 | 48.4 / 48.3 | 27.8 / 27.7 | 36.7 / 38.4 | 43.2 / 41.1 |
| track_b rise / fall | 25.5 / 21.4 | 34.7 / 29.5 | 37.6 / 32.2 | 20.2 / 17.9 | 17.8 / 15.2 | 26.2 / 23.3 | 37.0 / 31.5 | 20.4 / 18.2 | 28.6 / 26.5 | 32.5 / 25.3 |
| hold rise / fall | 27.3 / 24.7 | 36.2 / 33.8 | 39.5 / 36.5 | 22.5 / 20.7 | 19.7 / 17.7 | 28.7 / 26.4 | 38.9 / 36.0 | 22.8 / 20.9 | 30.0 / 29.5 | 35.1 / 29.8 |

Every transition is 50 ps or faster at ss_hot. The bench's edges are the driver outputs at vdd/2.
The timing targets are judged in the whole circuit at the switches' thresholds (below), since the
bootstraps add about 30 to 75 ps to a turn-off and 45 to 140 ps to a turn-on. The bootstrapped gates
themselves fall in 45 ps and rise in 133 to 150 ps (20 to 80 %) at ss_hot in func, the rise being
the bootstrap's own, as with the first clock driver. bypass_skew_off reaches -15.3 ps at ss_cold.

### Stress, node range and bias

The bench also walks a list of every device of the cell with its drain, gate, source and bulk (a
MIM as plus, plus, minus, minus) and prints the largest voltage between any two terminals over the
whole run, once with every pair (stress_v) and once without the pairs to the grounded p-substrate
(stress_local_v), and the highest and lowest voltage of any device terminal.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|---|---|---|
| Clock power (uW) | 234 | 185 | 187 | 301 | 289 | 199 | 185 | 305 | 189 | 192 |
| goush_bias power (uW) | 222 | 189 | 174 | 254 | 263 | 192 | 174 | 254 | 192 | 185 |
| vbp ripple (mV) | 0.27 | 0.23 | 0.28 | 0.33 | 0.32 | 0.33 | 0.41 | 0.23 | 0.28 | 0.26 |
| vcp ripple (mV) | 0.07 | 0.05 | 0.04 | 0.10 | 0.10 | 0.07 | 0.06 | 0.06 | 0.07 | 0.05 |
| Largest terminal pair (V) | 1.30 | 1.25 | 1.18 | 1.41 | 1.43 | 1.16 | 1.18 | 1.41 | 1.18 | 1.18 |
| Same, substrate pairs left out (V) | 1.30 | 1.25 | 1.18 | 1.41 | 1.43 | 1.16 | 1.18 | 1.41 | 1.18 | 1.18 |
| Highest node above vdd (mV) | 77 | 139 | 101 | 52 | 59 | 54 | 101 | 52 | 95 | 90 |
| Lowest node below vss (mV) | 77 | 165 | 70 | 78 | 91 | 69 | 73 | 73 | 73 | 77 |

The largest pair is 1.43 V at ff_cold_high and 1.41 V at ff_hot, a gate-drain pair of the track
ramp's reset PMOS, inside the 1.5 V drain-source maximum of the kit's model library and the 1.65 V
VGS rating. No node leaves vss - 0.1 V to vdd + 0.1 V at ff_hot or ff_cold_high. hold_delay and its
0.27 V overshoot are gone with the first circuit's hold chain. At the slow corners two nodes still
leave that band: bypass_on rises 139 mV above vdd at ss_cold (the Miller kick of its inverter when
bypass_off rises, 1.25 V across the device at most) and track_late2 dips 111 mV below vss there.
The -165 mV of track_reset at ss_cold is the first clk edge after the DC start.

vbp and vcp move by 0.4 mV and 0.1 mV at most in this bench, where only the clock switches. In the
whole circuit the ripple of vbp over two periods is 0.77 mV at tt with this clock and 0.80 mV with
the first clock (a func deck with v(iref) saved, tt and ff_hot), so the ramp bias adds no kick that
the amplifier sees.

### Whole circuit

The func bench reads every edge at the switches' thresholds (bootstrapped gate 0.35 V above its
source, the TG's PMOS at the top of the span, hold at 0.35 V). hold_fall_ps is hold off after clk
rises, taken from the same runs' edges.txt. The table was printed by

    signoff sim signoff/goush.toml func --corner tt,ss_cold,ss_hot,ff_hot -j 2
    signoff sim runs/crossings.toml func --corner ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low -j 2
    signoff sim runs/crossings.toml func --corner sf_low,fs_low --at temp=-40 -j 2
    signoff sim runs/crossings.toml func --corner sf_low,fs_low --at temp=85 -j 2

| Run | bypass_delay_ps | tg_gap_ps | tg_skew_ps | hold_gap_ps | hold_fall_ps | close_gap_ps | adc_gap_ps | reconnect_gap_ps | track_gap_ps | err_mv | kept_mv | kick_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 151 | 70 | 54 | 118 | 155 | 258.3 | 268 | 281 | 127.2 | 0.37138 | 0.002 | 75.328 |
| ss_cold | 214.6 | 88.6 | 74 | 133 | 222 | 143.3 | 197.7 | 503 | 163.9 | 0.25131 | 0.002 | 46.399 |
| ss_hot | 218.5 | 89 | 78.1 | 132 | 224 | 135.8 | 195.8 | 476 | 182.7 | 0.20675 | 0.002 | 43.247 |
| ff_hot | 117 | 60 | 45.5 | 111 | 122 | 314.1 | 304.3 | 151 | 106.3 | 0.48363 | 0.035 | 105.06 |
| ff_cold_high | 108 | 62.8 | 39.2 | 117 | 115 | 320.8 | 311 | 163 | 89.6 | 0.52363 | 0.002 | 119.94 |
| ff_hot_low | 150 | 70.8 | 54 | 117 | 157 | 262 | 261.8 | 231 | 130.3 | 0.41644 | 0.026 | 65.026 |
| ss_hot_bcs | 214.7 | 92 | 76 | 130.9 | 223 | 141 | 196.5 | 426 | 179.8 | 0.22112 | 0.003 | 44.276 |
| ff_hot_wcs | 119 | 58 | 47 | 112 | 123 | 310.6 | 304 | 196 | 107.5 | 0.40287 | 0.024 | 102.64 |
| sf_low | 176 | 74 | 64.2 | 117.9 | 188 | 222.1 | 231 | 344 | 135.4 | 0.33137 | 0.002 | 50.97 |
| fs_low | 183.1 | 85.6 | 60.2 | 135 | 183 | 190 | 235.8 | 375 | 160 | 0.32338 | 0.003 | 59.687 |
| sf_low, -40 C | 175.3 | 75 | 63 | 120 | 189 | 220.8 | 230 | 364 | 125.7 | 0.36644 | 0.002 | 51.862 |
| fs_low, -40 C | 181.5 | 85.5 | 59 | 138 | 184 | 190.4 | 235 | 394 | 151.7 | 0.35581 | 0.002 | 61.947 |
| sf_low, 85 C | 177.1 | 72.6 | 66.8 | 115 | 189 | 222.3 | 230.4 | 327 | 143.5 | 0.29456 | 0.003 | 49.34 |
| fs_low, 85 C | 185 | 85 | 63 | 132 | 184 | 189.8 | 234.7 | 358 | 165.9 | 0.285 | 0.012 | 57.395 |

Against the timing plan, at every corner and crossing run:

| Target | Worst | Where |
|---|---|---|
| Bypass off 100 to 250 ps after clk falls | 108 and 218.5 ps | ff_cold_high, ss_hot |
| TG off 50 to 150 ps after the bypass | 58 and 92 ps | ff_hot_wcs, ss_hot_bcs |
| Hold on 100 ps or more after the TG | 111 ps | ff_hot |
| Hold on 100 ps or more before the ADC's switch closes (close_gap_ps) | 135.8 ps | ss_hot |
| Hold off 100 to 250 ps after clk rises | 115 and 224 ps | ff_cold_high, ss_hot |
| Bypass on 50 ps or more after hold off | 471 ps | ff_hot |
| Bypass on 100 ps or more after the ADC's switch opens (reconnect_gap_ps) | 151 ps | ff_hot |
| TG on 50 ps or more after the bypass | 89.6 ps | ff_cold_high |

Before this change the close gap was 34 ps at ss_hot and the reconnect gap 27 ps at ff_cold_high.
Both halves of the TG are on 1.25 ns after clk rises at ss_hot, against 1.36 ns before, so
acquisition has a little more time.

Other rows with this clock, from the schematic (`signoff sim signoff/goush.toml BENCH --corner ...`):
power 1.993 mW at tt (1.94 mW before), pedestal change 0.031 mV at worst (ss_hot), step_settling
0.670 mV at ss_hot (0.665 mV at the previous commit, same bench and corner), SFDR 53.36 dB at
ss_hot (53.37 dB at the previous commit). The clock and its ramp bias draw 234 uW at tt in the
clock bench, goush_bias 222 uW.

### ADC edges moved by 50 ps

The bench takes the ADC's edges from `.param adc_close=0.65n adc_open=0.45n` in the func deck's
common part, and `--at` reaches them: with `--at adc_close=0.6n --at adc_open=0.4n` the measured
closing and opening edges move by exactly 50 ps in every period, so the bench needed no change.
The runs (func, schematic, outside CI):

    signoff sim signoff/goush.toml func --corner ss_hot --at adc_close=0.6n --at adc_open=0.4n -j 2
    signoff sim signoff/goush.toml func --corner ss_hot --at adc_close=0.7n --at adc_open=0.5n -j 2
    signoff sim runs/crossings.toml func --corner ff_cold_high --at adc_close=0.6n --at adc_open=0.4n -j 1
    signoff sim runs/crossings.toml func --corner ff_cold_high --at adc_close=0.7n --at adc_open=0.5n -j 1

| Run | ADC close after clk falls (ps) | ADC open after clk rises (ps) | Hold on after clk falls (ps) | Bypass on after clk rises (ps) | close_gap_ps | reconnect_gap_ps | err_mv | kept_mv |
|---|---|---|---|---|---|---|---|---|
| ss_hot, nominal | 654 to 671 | 419 to 436 | 517 to 519 | 912 to 926 | 135.8 | 476 | 0.207 | 0.002 |
| ss_hot, 0.6 / 0.4 ns | 604 to 621 | 369 to 386 | 517 to 519 | 912 to 926 | 85.6 | 526 | 0.222 | 0.002 |
| ss_hot, 0.7 / 0.5 ns | 704 to 721 | 469 to 486 | 517 to 519 | 912 to 926 | 185.9 | 426 | 0.206 | 0.002 |
| ff_cold_high, nominal | 648 to 663 | 426 to 442 | 327 | 605 to 613 | 320.8 | 163 | 0.524 | 0.002 |
| ff_cold_high, 0.6 / 0.4 ns | 598 to 613 | 376 to 392 | 327 | 605 to 613 | 270.8 | 213 | 0.522 | 0.003 |
| ff_cold_high, 0.7 / 0.5 ns | 698 to 713 | 476 to 492 | 327 | 605 to 612 | 370.8 | 113 | 0.520 | 0.010 |

The ADC edges are read where its NMOS gate is 0.35 V above out, so they spread with the held level.
GOUSH's own edges do not move. The edge order held in every run, and the window that GOUSH gives
the ADC is hold on to bypass on: 519 to 926 ps after the clk edges at ss_hot and 327 to 613 ps at
ff_cold_high. An ADC whose switch closes 50 ps early at ss_hot keeps 86 ps, and one that opens
50 ps late at ff_cold_high keeps 113 ps.

## Open points

- The margins include no mismatch and no layout parasitics. The thinnest are the close gap at
  ss_hot (135.8 ps), the TG gap at ff_hot_wcs (58 ps), the bypass delay at ff_cold_high (108 ps) and
  the hold gap at ff_hot (111 ps).
- bypass_on and track_late2 leave the vdd + 0.1 V and vss - 0.1 V band at ss_cold and ss_hot.
- The ramp sources and the ramp bias diode are single devices with no mismatch run yet. A mismatch
  run of func at ss_hot would show the spread of the three ramps.
