# Real-number model

The model (model/goush.sv, with its testbench model/goush_tb.sv) gives one held value for each
clock period from the input at the bypass edge and its slope there. It is plain SystemVerilog with
real variables and runs in Icarus Verilog (`iverilog -g2012`). Its parameters come from block
simulations of the drawn core at the same corner, which the bench `model` of signoff/goush.toml runs
before it runs the model. Every figure below is from that bench on the extractions of the drawn
core, clock driver and bias.

## Equations

We measure every change from the track state at the bypass edge, where y = z = VM and out is the
tracked input. C_I is the island's whole capacitance (C2 plus C_y to everything else) and C_T is
out's (C1 + C2 + C_out + C_ADC).

Track. The source and the TG form a first-order lag with the capacitance on out, which also
settles the step from the last held value:

    tau_track = (R_s + R_TG(v)) (C1 + C2 + C_out)
    v_s = v - tau_track dv/dt + (v_last - v) exp(-T_track / tau_track)

The amplifier sinks the tracking current i = (C1 + C2) dv/dt through its diode connection, and its
square law leaves the island away from VM when the bypass opens:

    dy_track = i / gm - i^2 / (4 gm I)

Hold. The island keeps its charge from the bypass edge and out keeps its charge from the TG's
turn-off, and the amplifier closes the loop:

    C_I dy - C2 dout = q_bypass + C_I dy_track                          (island)
    C_T dout - C1 dz - C2 dy = q_TG(v) + q_gap + C_ADC (s_last - v_s)   (out)
    dz = -A dy                                                          (amplifier)

Solved for out:

    dout = [q_out - (C1 A - C2) q_island / C_I] / [C_T + (C1 A - C2) C2 / C_I]

With no charge on out and A large this is -q_bypass / C2, equation (1) of Lim and Wooley. With no
charge on the island it is

    dout = q_out (C2 + C_y) / [C_y (C1 + C2) + C1 C2 (A + 1) + (C_out + C_ADC)(C2 + C_y)]

which is their equation (2) with C2B = C_y and out's own capacitance added. The model uses this
Miller capacitance, not the (1 + A) C1 C2 / (C1 + C2) of the lecture notes' slide.

The ADC capacitor's step then settles with one pole of the hold loop, after slewing where z must
move faster than the amplifier's current allows:

    beta = C1 C2 / (C_I C_T - C2^2)
    C_load = C_z + C1 - C1^2 C_I / (C_I C_T - C2^2)
    tau_hold = C_load / (gm beta)
    held = v_s + dout + [C_ADC (s_last - v_s) / C_T] exp(-(T_settle - T_slew) / tau_hold) + noise

Noise. The noise frozen at the bypass edge and the amplifier's noise in hold are drawn for each
sample from a seeded Gaussian generator, with the rms values that .noise gives. The ADC capacitor
keeps s = held - q_hold / C_ADC, since the hold switch's charge reaches its bottom plate.

## Parameters

Values at tt (1.2 V, 27 C), from the model bench of `signoff run signoff/goush.toml` in CI on the
extracted core, clock driver and bias. The bench writes them to goush.params in its run folder.

| Parameter | Meaning | Block simulation | tt |
|---|---|---|---|
| c1, c2 | C1 (out to z), C2 (y to out) | model_capacitance: AC at 10 MHz, one node driven and the others held | 1.530 pF, 1.071 pF |
| c_island | island's whole capacitance | model_capacitance | 1.477 pF |
| c_out | out to everything but y and z | model_capacitance | 79.7 fF |
| c_z | z to everything but out | model_capacitance | 1.693 pF |
| c_adc | the benches' ADC capacitor with its wiring | model_capacitance | 313 fF |
| gm | amplifier transconductance at VM | model_capacitance: real part of the current into z at 100 kHz | 20.8 mS |
| i_amp | amplifier supply current | model_capacitance: operating point | 1.278 mA |
| a_hold | amplifier gain that equation (2) needs at the read point | model_bypass: out's change for 50 fC put on out 70 ps after the bypass edge | 576 |
| q_bypass | charge that the bypass leaves on the island | model_bypass: y and out before the edge and at the read point, TG held open | -13.45 fC |
| q_tg(v) | charge that the TG leaves on out, seven levels | model_tg: y, z and out held, current into out's source | -54.6 to -63.5 fC |
| r_tg(v) | TG resistance, seven levels | model_tg: current with the input 1 mV above out | 20.3 to 22.4 ohm |
| q_gap | charge that the TG carries onto out between the bypass edge and its own turn-off | model_tg: y and z free, out held, at mid-span | 26.4 fC |
| q_hold | hold switch's charge into the ADC capacitor's bottom plate | model_bypass: current into outb's source at the hold switch's turn-off | -4.61 fC |
| noise_frozen | rms of out - (C_I / C2) y in track | model_noise: .noise | 75.9 uV |
| noise_hold | rms of out in hold, ADC capacitor on | model_noise: .noise | 79.3 uV |
| r_source, t_track, t_settle | 50 ohm source, bypass on to off, ADC switch closing to the read point (100 ps before clk rises, as in the pedestal bench) | the benches' timing, model_bypass | 50 ohm, 4.39 ns, 4.26 ns |

The DC gain of the amplifier (gm over the output conductance, both at 100 kHz) is 2147 at tt. The
gain at the read point is lower because the cascode's booster and the bias recover slowly from
z's move at the start of hold, so the model takes a_hold from an injected charge rather than from
the DC gain.

The island's charge is read with the hold loop closed. A first version held out at the input
through an ideal source with the loop open, and read 0.7 fC less charge (0.6 mV at out) than the
closed loop leaves, so the model agreed to 0.38 mV only.

## Figures

The bench prints model.noise_uv (rms of the drawn noise over 4096 samples), model.sndr_db and
model.sfdr_db (4096 samples, 1983 cycles, 48.413 MHz, the odd count nearest 48.4375 MHz) at every
corner where it runs. At tt and 27 C, where the agreement row is judged, it also prints
model.agree_mv: the worst difference from the transistors' pedestal curve, offset kept, at the
seven levels of the pedestal bench and read at its read point, from a pedestal run of the whole
circuit that the bench makes itself. That run is the bench's longest, so the bench makes it only
there (`--compare-corner tt --compare-temp 27` on its command line), and the model's planted fault
reruns block decks only. The model's pedestal curve is taken with its noise terms set to zero,
since a transient run has no noise.

| Corner | noise_uv | agree_mv | sndr_db | sfdr_db |
|---|---|---|---|---|
| tt, 27 C | 110.3 | 0.049 | 58.4 | 61.7 |
| tt, 85 C | 122.8 | | 57.7 | 61.4 |
| ss_hot (85 C) | 112.3 | | 55.9 | 57.5 |
| ff_hot (85 C) | 132.4 | | 58.0 | 63.5 |

These come from `signoff run signoff/goush.toml` in CI (fresh-clone run of 6475091, with the wire
estimates between the leaves; agree_mv read 0.069 mV before they were added). The rows judge the noise at tt, ss_hot and
ff_hot at 85 C (at most 200 uV) and the agreement at tt (at most 0.15 mV). Before the bench
compared at tt alone, the agreement read 0.104 mV at tt and 85 C, 0.143 mV at ss_hot and 0.109 mV
at ff_hot (`signoff sim signoff/goush.toml model`, with the first clock driver and the benches'
earlier time step).

The noise is an estimate from .noise of the core in each state; ngspice has no periodic noise
analysis. The ADC's own kT/C on its 0.3 pF is the ADC's and is printed apart (model.adc_ktc_uv,
115 uV at 27 C, 126 uV at 85 C). The model's SFDR is set by the square-law term (HD2).

## Records too long for CI

`make model-records` runs the model on the parameters that each corner's model bench wrote in CI's
folder. The figures below were made from the runs named above (tt and ss_hot). The ramp holds 351
DC levels 1 mV apart across the span and reads each on its third period, without noise. The long
spectra hold 65536 samples at the odd cycle counts nearest 48.4375 MHz (31743 cycles) and 9.6 MHz
(6291 cycles), with noise.

| Record | tt | ss_hot |
|---|---|---|
| Ramp: gain error | -0.0028 % | -0.0042 % |
| Ramp: largest deviation from a straight line | 0.35 uV | 0.47 uV |
| Ramp: pedestal change across the span | 9.8 uV | 14.7 uV |
| 65536 samples, 48.436 MHz: SFDR, SNDR | 61.7 dB, 58.3 dB | 57.4 dB, 55.8 dB |
| 65536 samples, 9.599 MHz: SFDR, SNDR | 81.1 dB, 61.0 dB | 74.0 dB, 60.7 dB |

The model's held value is linear to far below one LSB (0.68 mV) over the whole span. Its distortion
at 48 MHz is the square-law term, second order in the input's slope, which falls by 28 dB at 9.6
MHz as expected from a fivefold lower slope.

## What the model leaves out

- The ADC switch's own charge, which is the ADC's.
- The slow recovery of the bias and the booster, other than through a_hold at the read point.
- The input-dependent instant of the TG's turn-off, since the bypass sets the sampling instant.
- Mismatch. The model runs at the corners only.
