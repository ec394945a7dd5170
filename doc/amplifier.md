# Miller amplifier

`goush_amplifier` is the inverting amplifier of the Miller hold. It is a common-source stage (xm1)
with an NMOS cascode (xm2) whose gate is driven by a local booster (xmb with its PMOS load xmbl),
and a PMOS cascode load (xm3 on vcp, xm4 on vbp). It runs at 1.16 to 1.19 mA, mirrored from the
50 uA reference, and the booster takes 100 uA more. In track the bypass switch ties its input y to
its output z, so the amplifier rests at its threshold point VM. In hold it closes the Miller loop
through C1 and C2.

The amplifier is split into two subcircuits in the same file, `goush_amplifier_stage` (xm1 to xm4)
and `goush_amplifier_booster` (xmb, xmbl). `goush_amplifier` joins them and keeps the ports
in, out, vbp, vcp, vdd and vss. The split lets the loop bench open the boost line between the
booster's drain and the cascode gate without repeating the devices.

## Headroom

The gain must stay at 55 dB or more while z moves from VM - 0.12 V to VM + 0.08 V in hold, which is
the range that GOUSH architecture (Budgets) gives for the ADC's charge and the TG's charge. On the
extracted core z ends its holds from VM - 0.039 V to VM + 0.135 V instead (Loop gain over the hold
range, below). At 1.08 V the stack does not leave much room, and the two ends bind at different
corners:
- The low end binds at ff_hot, where VM is lowest. z then sits 0.26 V above ground, and the input
  drain and the cascode must share that.
- The high end binds at ss_hot. z reaches 0.56 V and leaves 0.52 V for the PMOS source and its
  cascode, whose saturation voltages are 0.28 V and 0.20 V there.

We therefore use a short input device (0.13 um), whose higher threshold raises VM to 0.38 V at
ff_hot while it stays at 0.545 V at ss_cold (0.6 V at most, for the bootstrapped bypass). The booster
holds the input drain at 0.15 V (ff_hot, slightly below the input device's saturation voltage) to
0.33 V (ss_cold), and the cascode is wide enough to stay near saturation with 0.1 V across it. The PMOS cascode is wide and
its gate bias (vcp) is set so that the source keeps 0.25 to 0.34 V.

The booster's loop must be faster than the Miller loop. With a slow booster the boosted output
resistance builds up after the main loop has settled, and the held sample creeps (see the failure
note on the booster's slow tail). The booster runs at 100 uA, so its loop crosses unity at 0.53 to
0.87 GHz, near the Miller loop's 0.65 to 0.85 GHz, with 69 degrees of margin or more.

## Devices

| Instance | Device | W / L (um), fingers | Role |
|---|---|---|---|
| xstage.xm1 | sg13_lv_nmos | 320 / 0.13, 32 | Input, 19 to 23 mS |
| xstage.xm2 | sg13_lv_nmos | 480 / 0.13, 48 | NMOS cascode |
| xstage.xm3 | sg13_lv_pmos | 624 / 0.5, 78 | PMOS cascode, gate on vcp |
| xstage.xm4 | sg13_lv_pmos | 560 / 1.5, 70 | 1.17 mA source, gate on vbp |
| xbooster.xmb | sg13_lv_nmos | 192 / 0.5, 24 | Booster input, weak inversion |
| xbooster.xmbl | sg13_lv_pmos | 32 / 1, 4 | 100 uA booster load |

The cascode gate section of `goush_bias` runs its diode (xmcp, 12 / 0.5 um) at 200 uA (xmn2,
32 / 1 um), since a step of z kicks vcp through xm3's gate-drain capacitance and vcp must recover
within the hold phase. How the bias shares the headroom between xm4 and xm3, and the row
that holds it, are in the bias note. The input device's gate, with its overlaps, puts 358 fF on the
island at tt, 65 fF more than the first circuit's (an AC run of the amplifier alone, not a row).

The amplifier is drawn as part of the core (layout/amplifier.tcl), so its schematic carries no
wire estimates. The extraction puts 48 fF of wiring on the cascode node, 40 fF on boost and 86 fF
on the PMOS source (core layout note).

The PMOS source's gm is 0.35 to 0.40 of the input device's, which keeps its noise within the
budget (operating points at VM from a scratch run of the amplifier bench's circuit at the ten
corners).

## Results

Every figure in this section is from the schematic with the wire estimates that it carried before
the core was drawn, by `signoff sim` from the project's root
with `--out` under build/. The locked corners come from signoff/goush.toml and the crossings from
runs/crossings.toml. VM and the gain come from the amplifier bench, which sweeps z from VM - 0.12 V
to VM + 0.08 V in steps of 0.04 V and prints the least gain over the range as gain_min_db.

| Corner | VM (V) | Gain at VM - 0.12 / - 0.08 / - 0.04 / 0 / + 0.04 / + 0.08 V (dB) | gain_min_db | step err_mv |
|---|---|---|---|---|
| tt | 0.459 | 64.3 / 66.2 / 66.7 / 66.6 / 66.4 / 66.0 | 64.3 | 0.195 |
| ss_cold | 0.545 | 62.5 / 64.2 / 64.1 / 63.5 / 62.4 / 60.6 | 60.6 | 0.257 |
| ss_hot | 0.479 | 61.5 / 62.3 / 62.1 / 61.4 / 60.1 / 57.7 | 57.7 | 0.339 |
| ff_hot | 0.376 | 58.5 / 61.3 / 62.5 / 63.0 / 63.3 / 63.6 | 58.5 | 0.225 |
| ff_cold_high | 0.445 | 66.6 / 70.0 / 70.8 / 70.9 / 70.8 / 70.7 | 66.6 | 0.144 |
| ff_hot_low | 0.375 | 57.7 / 60.1 / 61.0 / 61.2 / 61.2 / 60.9 | 57.7 | 0.289 |
| ss_hot_bcs | 0.479 | as ss_hot | 57.7 | 0.362 |
| ff_hot_wcs | 0.376 | as ff_hot | 58.5 | 0.207 |
| sf_low | 0.485 | 63.6 / 64.8 / 64.7 / 64.2 / 63.2 / 61.5 | 61.5 | 0.252 |
| fs_low | 0.433 | 62.4 / 64.3 / 64.6 / 64.4 / 63.8 / 63.0 | 62.4 | 0.236 |

The step error is read across the ADC capacitor (err_mv of the step bench). It must stay at
0.45 mV or less on the schematic, a third under the 0.68 mV limit, because the layout will add
island and output capacitance. The worst case is ss_hot with best-case passives at 0.362 mV. At
ss_hot about 0.13 mV of it is the vcp kick (a scratch run with vcp held by an ideal source read
0.21 mV instead of 0.34 mV) and most of the rest is the finite gain.

| Corner | pm_hold_deg | pm_track_deg | pm_booster_deg (hold / track) | sfdr_db | pedestal change_mv | func err_mv | func kept_mv |
|---|---|---|---|---|---|---|---|
| tt | 85.1 | 84.5 | 69.2 (74.7 / 69.2) | 59.0 | 0.005 | 0.378 | 0.003 |
| ss_cold | 87.6 | 85.2 | 70.5 (74.9 / 70.5) | 55.9 | 0.018 | 0.283 | 0.002 |
| ss_hot | 89.4 | 85.4 | 71.0 (75.9 / 71.0) | 55.1 | 0.017 | 0.256 | 0.002 |
| ff_hot | 85.8 | 82.7 | 70.9 (77.4 / 70.9) | 61.4 | 0.013 | 0.497 | 0.035 |

The booster's gain margin is 17.1 dB or more, with its -180 degree point at 3.8 to 5.6 GHz. The
pedestal runs above were plain runs (`--samples 0`). The forty mismatch samples at ss_cold give a
worst pedestal change of 0.019 mV (sample 6).

The loop bench was also run at the crossings. The least margins there are 82.4 degrees in hold and
81.3 degrees in track, and the booster's least is 65.8 degrees (ff_cold_high, in track).

| Crossing | pm_hold_deg | pm_track_deg | pm_booster_deg (hold / track) |
|---|---|---|---|
| ff_cold_high | 82.4 | 82.0 | 65.8 (72.6 / 65.8) |
| ff_hot_low | 87.1 | 81.4 | 70.8 (77.6 / 70.8) |
| ss_hot_bcs | 90.0 | 81.3 | 70.5 (76.7 / 70.5) |
| ff_hot_wcs | 85.7 | 86.1 | 71.2 (76.6 / 71.2) |
| sf_low | 87.8 | 83.5 | 69.3 (75.0 / 69.3) |
| fs_low | 86.4 | 83.7 | 69.2 (75.0 / 69.2) |

The first circuit gave, on the same benches and corners (tt, ss_cold, ss_hot, ff_hot): pedestal
change 0.011, 0.027, 0.030 and 0.020 mV, func err 0.354, 0.233, 0.224 and 0.475 mV, and SFDR
53.7 dB at ss_hot. The func error is now 0.02 to 0.05 mV higher at every corner. A least-squares
fit of the sixteen held errors against level and step size shows why. The error's slope against the
input level (the ADC switch's own charge, 2.3 mV/V at tt and 3.1 mV/V at ff_hot) is unchanged, and
the error's dependence on the step into each hold fell from -0.36 to -0.21 mV/V at tt (-1.06 to
-0.43 mV/V at ss_hot), because the amplifier now settles better. In the first circuit the step term
partly cancelled the level term at the ends of the staircase.

| Figure (tt, 85 C, noise bench) | First circuit | Now |
|---|---|---|
| total_hold_uv | 114.1 | 89.1 |
| total_track_uv | 79.5 | 72.6 |

These are estimates from .noise. The largest shares in hold are now xm3 (52 uV), xm1 (42 uV) and
xm4 (29 uV). The whole circuit takes 2.18 mW at tt (power bench), against 1.94 mW before, because of
the booster's and the cascode gate's extra current.

## Loop gain over the hold range

On the extracted core z ends every hold between VM - 0.039 V and VM + 0.135 V. The range is 0.15 V
wide against the 0.2 V of the architecture's budget, and its ends lie 0.03 to 0.10 V above those.
With a repeated input z holds 0.035 to 0.062 V above VM, and a full-scale step into the ADC's
capacitor moves it 0.073 V either way from there. The ends come from scratch copies of the func and
step decks that print z at the end of each hold (16 and 4 holds, `signoff sim` at the four corners,
extracted core), with VM read as z at the end of track in the step runs. The two benches give the
same ends within 0.2 mV, and the loop bench's track state gives the same VM within 0.6 mV.

| Corner | VM (V) | z at the end of hold, from VM (V) | Repeated input (step bench's 0.375 and 0.725 V), from VM (V) |
|---|---|---|---|
| tt | 0.459 | -0.030 to +0.123 | +0.044 to +0.050 |
| ss_cold | 0.545 | -0.039 to +0.113 | +0.035 to +0.040 |
| ss_hot | 0.479 | -0.038 to +0.113 | +0.035 to +0.041 |
| ff_hot | 0.376 | -0.020 to +0.135 | +0.054 to +0.062 |

The loop bench holds z inside that range, because the ADC's capacitor keeps the sample of its first
hold, and it prints the offset as hold_z_mv. Its input_step parameter steps the input between the
bench's two holds, and a full-scale step (-0.35 or +0.35 V) holds z near an end, within 16 mV of the
func and step benches' ends since its switch edges come from bench sources. The loop_ac deck reaches
the ends exactly with hold_shift. Both decks hold the network and amplifier schematics with the
extraction's wiring capacitance. The runs are `signoff sim signoff/goush.toml loop_ac --corner C
--at hold_shift=LOW,0,MID,HIGH` at each corner C, with the ends of the table above and MID the loop
bench's hold_z_mv, and `signoff sim signoff/goush.toml loop --corner tt,ss_cold,ss_hot,ff_hot --at
input_step=-0.35,0,0.35 -j 2`, both at commit 8f06663.

| Corner | Point | z from VM (V) | DC loop gain, loop_ac (dB) | pm_hold, loop_ac (deg) | pm_hold, loop bench (deg) | z from VM, loop bench (V) |
|---|---|---|---|---|---|---|
| tt | low end | -0.030 | 55.3 | 85.7 | 85.4 | -0.021 |
| tt | bench point | +0.054 | 55.5 | 85.2 | 85.3 | +0.054 |
| tt | high end | +0.123 | 55.3 | 84.9 | 85.4 | +0.130 |
| ss_cold | low end | -0.039 | 53.1 | 84.8 | 84.8 | -0.034 |
| ss_cold | bench point | +0.041 | 52.7 | 84.7 | 84.9 | +0.041 |
| ss_cold | high end | +0.113 | 49.9 | 85.9 | 85.7 | +0.116 |
| ss_hot | low end | -0.038 | 52.4 | 87.3 | 87.2 | -0.033 |
| ss_hot | bench point | +0.042 | 51.4 | 87.3 | 87.4 | +0.042 |
| ss_hot | high end | +0.113 | 47.3 | 88.6 | 88.9 | +0.117 |
| ff_hot | low end | -0.020 | 51.1 | 86.8 | 86.5 | -0.005 |
| ff_hot | bench point | +0.072 | 52.1 | 86.0 | 86.0 | +0.072 |
| ff_hot | high end | +0.135 | 52.5 | 85.6 | 85.7 | +0.149 |

GOUSH architecture (Budgets) asks for 55 dB over the hold range. The DC loop gain meets it only at
tt (55.3 dB at both ends). It misses at both ends at ss_cold (53.1 and 49.9 dB), ss_hot (52.4 and
47.3 dB) and ff_hot (51.1 and 52.5 dB), by 7.7 dB at worst at the high end at ss_hot, and at VM it
is already 53.1, 52.2 and 51.4 dB at those corners (hold_shift=0). The loop gain is the amplifier's
gain times the feedback factor from z back to the island, so it lies below the amplifier's own gain.
A scratch copy of the amplifier bench with its offsets set to the ends above (`signoff sim` at the
four corners, amplifier schematic alone) gives the amplifier's gain at the low and high ends as 66.7
and 65.4 dB (tt), 64.1 and 58.0 dB (ss_cold), 62.1 and 54.4 dB (ss_hot) and 62.8 and 63.8 dB
(ff_hot). That gain misses 55 dB only at the high end at ss_hot, by 0.6 dB. The hold margin stays at
84.7 degrees or more over the range, and it is highest where the gain is lowest.

## Commands

    signoff sim signoff/goush.toml amplifier --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/work_amp/f1_amplifier
    signoff sim runs/crossings.toml amplifier --corner ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low -j 2 --out build/work_amp/f1_amplifier_x
    signoff sim signoff/goush.toml step --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/work_amp/f1_step
    signoff sim runs/crossings.toml step --corner ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low -j 2 --out build/work_amp/f1_step_x
    signoff sim signoff/goush.toml loop --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/work_amp/f1_loop
    signoff sim runs/crossings.toml loop --corner ff_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs,sf_low,fs_low -j 2 --out build/work_amp/f1_loop_x
    signoff sim signoff/goush.toml sfdr --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/work_amp/f1_sfdr
    signoff sim signoff/goush.toml pedestal --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/work_amp/f1_pedestal
    signoff sim signoff/goush.toml pedestal --corner ss_cold -j 2 --out build/work_amp/f1_mismatch
    signoff sim signoff/goush.toml func --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/work_amp/f1_func
    signoff sim signoff/goush.toml noise --corner tt --at temp=85 --out build/work_amp/f1_noise
    signoff sim signoff/goush.toml power --corner tt --out build/work_amp/f1_power

The loop bench takes about 2.5 CPU-minutes a corner, since it now makes five runs a state (one
shared base run, two for the Miller loop and two for the booster's loop).
