# GOUSH datasheet

GOUSH is a 100 MS/s, 9-bit track-and-hold for the ADC of a direct-conversion receiver, on IHP
SG13G2 with sg13_lv devices. It tracks a 0.35 V input span while clk is high and holds the sample
while clk is low, driving the ADC's 0.3 pF sampling capacitor. The sample is taken when a bypass
switch across an inverting amplifier opens, so the charge of the sampling switch does not depend on
the input. The input transmission gate (TG) opens after it, and its charge is divided by the Miller
hold capacitance of the amplifier and two MIM capacitors (Lim and Wooley, "A High-Speed
Sample-and-Hold Technique Using a Miller Hold Capacitance", section III-A).

## Block diagram

```
                   track, track_b                                    ADC input
  vin ------o---[ TG ]---+------------------ out ---o--[ADC switch]--+
                         |                                           | 0.3 pF
               C2 1.05 pF=      = C1 1.5 pF                          |
                         |      |                   outb ------------+
                    y ---+      +--- z              |
                      |  +-|>o--+    |           hold switch
                      +-[ bypass ]---+              |
                                                   vss
  clk --> clock driver --> track, track_b, bypass, bypass_b, hold
  iref --> bias --> cascode gate of the amplifier's load
```

Both the TG's NMOS and the bypass have bootstrapped gates. The clock driver opens the bypass, then
the TG, then closes the hold switch at the start of hold, and at its end opens the hold switch,
then closes the bypass and the TG. The edges next to the ADC's are timed by capacitor ramps driven
from iref, so they do not follow the corner.

## Pins

The macro, build/layout/goush.gds with its abstract build/layout/goush.lef (`make layout`), is
290.7 um x 139.0 um (40,394 um2). Every pin is labelled on metal at its edge. Places are from the
macro's lower left corner, as in the LEF (layout note, "Macro").

| Pin | Direction | Side | Layer | Place (um) | Description |
|---|---|---|---|---|---|
| vin | input | top | Metal4 | x = 119.9 | Analog input, 0.375 to 0.725 V, from a 50 ohm source |
| out | output | top | TopMetal1 | x = 176.4 | Held output. Connect the top plate of the ADC's sampling capacitor through the ADC's own switch |
| outb | output | top | Metal4 | x = 147.4 | Bottom plate of the ADC's sampling capacitor. Grounded by GOUSH's hold switch during hold, open in track |
| clk | input | left | Metal3 | y = 63.5 | 100 MHz clock, rail to rail. High is track, low is hold |
| iref | input | bottom | Metal3 | x = 35.3 to 245.8 | Bias reference. Draw 50 uA from this pin to vss |
| vdd | supply | top | Metal4 | x = 119.4 | 1.08 to 1.32 V |
| vss | supply | left | Metal3 | y = 1.4 | Ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Input span (single-ended, full scale 0.35 V peak to peak) | 0.375 | 0.55 | 0.725 | V |
| Input source resistance | | 50 | | ohm |
| Clock frequency | | 100 | | MHz |
| Clock edges (10 to 90 %) | | 80 | | ps |
| Reference current drawn from iref | | 50 | | uA |
| Load on out and outb (ADC sampling capacitor) | | 0.3 | | pF |

## ADC interface

The ADC samples with its own switch between out and its capacitor's top plate, and GOUSH's hold
switch grounds the bottom plate (outb) during hold. The ADC's switch must close only after the hold
switch is on, and must open before the bypass turns on at the end of hold. With a margin of 100 ps
at each end, measured on the whole macro's extraction at the four corners by the func bench
(`signoff run signoff/goush_macro.toml`), the window is:

| Edge | Limit | Worst corner |
|---|---|---|
| ADC switch closes | 0.63 ns or more after clk falls (hold switch on at 0.526 ns) | ss_hot |
| ADC switch opens | 0.51 ns or less after clk rises (bypass on at 0.612 ns) | ff_hot |

The testbenches' ADC switch is an sg13_lv NMOS and PMOS in parallel, each 2 um by 0.13 um in one
finger, with their bodies at vss and vdd and their gates driven from -0.5 V to vdd + 0.5 V, as from
an ADC's own bootstrapped driver. Every figure of this section, and every row of the electrical
characteristics that names the testbench ADC switch, is measured with it. A switch of the same
devices with its gates at the rails does not conduct near mid-span at ss, 1.08 V, -40 C, where the
step settling and interface figures fail (runs on the macro's extraction that no bench of the
project repeats), so the ADC's switch needs gates driven beyond the rails or no more resistance than
this one.

The testbenches close the ADC's switch 0.65 ns after clk falls and open it 0.45 ns after clk rises,
which leaves 124.7 ps (ss_hot) and 162 ps (ff_hot) at the worst corners on the macro's
extraction. At the six crossings of process, supply, temperature and passives, run on the leaves'
extractions before the macro was drawn, it leaves 142.1 ps and 173 ps or more (design runs, func on
the drawn clock driver's extraction). The ADC's switch opens while
outb floats, so its own charge reaches the sample only through the parasitic capacitance of outb,
2.7 fF of wiring beside the hold switch's drain in the drawn core. With the testbench ADC switch
this leaves an interface error (the change of sample minus out across the
span) of 0.55 to 0.85 mV, nearly all of it the ADC switch's own charge. The ADC's designer budgets
it with the ADC's switch. Both plates of the ADC's capacitor float in track, so each hold phase
starts with the step from the previous sample.

## Electrical characteristics

Over the four corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 85 C) and
ff_hot (ff, 1.32 V, 85 C), with worst-case and best-case passives at the slow and fast corners.
Source names the netlist: extracted is the extraction of the drawn core, clock driver and bias
joined by the wire estimates of spice/goush.spice, macro is the whole macro's extraction, loop is the network and amplifier schematics with the extraction's wiring
capacitance typed in, and model is the real-number model with parameters from block simulations of
the extracted core at the same corner. CI is `signoff run signoff/goush.toml` (and
signoff/goush_macro.toml where the row says so), in the fresh-clone run of 6475091 on the second
machine of the design runs note.

signoff's values.csv names the netlist of every row of that configuration "configured", because
the configuration is of kind models. Each run's cells.spice names the netlist of each cell ("goush_core,
extracted by Magic"), and the Source column below is taken from there.

| Parameter | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|
| Pedestal change across the span | 0.018 | 0.019 | 0.029 | mV | extracted, CI pedestal |
| Pedestal change, 40 mismatch samples at ss_cold | 0.014 | | 0.025 | mV | extracted, CI pedestal |
| Step settling error 4 ns into hold, 0.35 V step, testbench ADC switch | 0.225 | 0.225 | 0.462 | mV | extracted, CI step |
| SFDR, 64 samples, 48.4375 MHz full scale | 55.5 | 59.0 | 61.0 | dB | extracted, CI sfdr |
| SNDR, 64 samples, 48.4375 MHz full scale | 55.4 | 58.9 | 61.0 | dB | extracted, CI sfdr |
| SFDR, 4096 samples, 48.413 MHz full scale | 57.5 | 61.7 | 63.5 | dB | model, CI model |
| SNDR, 4096 samples, 48.413 MHz full scale | 55.9 | 58.4 | 58.4 | dB | model, CI model |
| Phase margin, Miller loop in hold | 84.9 | 85.3 | 87.4 | deg | loop, CI loop |
| Phase margin, bypass loop in track | 82.9 | 84.7 | 85.5 | deg | loop, CI loop |
| Phase margin, cascode booster | 70.4 | 70.4 | 72.2 | deg | loop, CI loop |
| Held-output noise at 85 C (estimate from .noise) | 112.3 | 122.8 | 132.4 | uV rms | model, CI model |
| ADC's own kT/C on its 0.3 pF at 85 C (not GOUSH's) | 120 | 126 | 132 | uV rms | model bench, CI model |
| Power at 100 MS/s, with clock driver and bias | 2.03 | 2.36 | 2.71 | mW | extracted, CI power |
| Offset of out, untrimmed | 10.1 | 12.5 | 14.9 | mV | extracted, CI pedestal |
| Offset of the ADC's sample, untrimmed, testbench ADC switch | 17.2 | 21.3 | 25.1 | mV | extracted, CI pedestal |
| Interface error (sample minus out across the span), testbench ADC switch | 0.55 | 0.62 | 0.85 | mV | extracted, CI pedestal |
| Input kickback (dip of vin at the TG's turn-off, 50 ohm source) | 27 | 45 | 57 | mV | extracted, CI func |
| Held-sample error, full-scale staircase, offset removed, testbench ADC switch | 0.120 | 0.206 | 0.417 | mV | extracted, CI func |
| Same, on the whole macro's extraction | 0.119 | 0.222 | 0.412 | mV | macro, CI func of signoff/goush_macro.toml |
| Model against transistors, pedestal curve with offset | | 0.049 | | mV | model, CI model |
| Core area (128.9 um x 135.0 um) | | 17,399 | | um2 | layout, `signoff run signoff/goush_core.toml` |
| Clock driver area (115.8 um x 78.7 um) | | 9,113 | | um2 | layout, `signoff run signoff/goush_clock.toml` |
| Bias area (44.6 um x 66.3 um) | | 2,953 | | um2 | layout, `signoff run signoff/goush_bias.toml` |
| Macro area (290.7 um x 139.0 um) | | 40,394 | | um2 | layout, `signoff run signoff/goush_macro.toml` |

The IP has no trim, so the offsets are given as they are. The 64-sample figures are the worst held
samples of 64 periods on transistors; the 4096-sample figures come from the model at the coherent
frequency nearest 48.4375 MHz with an odd number of cycles (1983), at each corner that the model
bench runs in CI (tt at 27 C and 85 C, ss_hot, ff_hot). Acquisition is covered by the held-sample error: the func input jumps across the span
in every period and the held sample must be the new level, so a full-scale step is acquired within
the 4.4 ns track phase at every corner. The track time constant (source, TG and the capacitance on
out) is 0.19 ns at tt (model parameters).

Power is 2.36 mW at tt, where the specification's 2.5 mW row binds. It rises with the supply, to
2.71 mW at ff_hot (1.32 V), and is 2.04 mW at ss_cold and 2.03 mW at ss_hot (1.08 V). CI prints the
power at every corner as a project row that gates nothing.

From the DC operating point with the supply already up, where every bench starts, the bias
settles with a time constant of about two periods at ss_cold, because vbp carries the gate of the
amplifier's PMOS source from the 50 uA reference. The held output then comes within 5 uV of its
final offset after about ten periods there, and after two at tt (failure note "Pedestal bench read
during the bias's start-up"; design runs, "Pedestal bench: settled levels in fewer periods"). After
a fast power-up it takes longer, and the 5 uV figure fails: vbp and vcp are decoupled to vdd, so
the supply's ramp lifts them with vdd and turns the PMOS sources off, and the reference must first
pull vbp, with the gate of the amplifier's 560 um by 1.5 um PMOS source on it, down from vdd before
the clock driver's ramps run and the samples settle. No bench of the project ramps the supply, so
the datasheet gives no power-up time.

### What bounds SFDR

SFDR at 48 MHz is set by HD2 at every corner, with HD3 19 to 21 dB below it (CI sfdr). HD2 has two
sources. The tracking current flows through the input TG, whose resistance changes across the span,
and leaves a term that grows 20 dB per decade of input frequency. The same current, (C1 + C2) dv/dt,
flows through the amplifier, which the bypass holds diode-connected in track, and its square law
leaves (C_y/C2) i^2/(8 gm I) on the island, a term that grows 40 dB per decade. At 4.69 MHz HD2 is
25 to 26 dB lower than at 48 MHz (`make sfdr-slow`, design runs), so at 48 MHz the two terms are of
similar size. The worst corner is ss_hot (55.5 dB).

A higher SFDR costs power or noise in the single-ended IP. If all of HD2 came from the amplifier,
the 60 dB stretch figure at ss_hot would need about 40 % more amplifier current, near 0.6 mW more
and past the 2.5 mW power row, or a quarter less tracking capacitance, which raises the kT/C noise
by about 15 % and lowers the Miller factor that divides the pedestal. The TG's term needs a wider TG,
whose larger charge and input kick work against the pedestal and the source. A differential pair of
cores cancels HD2 to first order, which is the further work for I/Q channel pairs.

The noise is an estimate. ngspice has no periodic noise analysis, so .noise of the drawn core in
track (the noise frozen when the bypass opens) and in hold (with the ADC capacitor on out) gives the
two rms values that the model draws from. The ADC's kT/C on its own capacitor is left out of the
figure.

## Ratings

The table and the paragraph under it hold in steady operation, as the stress bench reads it from
the third period on with the supply up, and with the testbench ADC switch: a larger ADC switch
pushes outb further below ground when it opens.

| Case | Worst voltage | Where | Source |
|---|---|---|---|
| Any two terminals, clock driver | 1.415 V | ff, 1.32 V, -40 C | stress bench, schematic (design runs) |
| Any two terminals, network and bootstraps, substrate pairs left out | 1.393 V | ff, 1.32 V, -40 C | stress bench, schematic |
| Gate to p-substrate of the TG's NMOS and of the bootstrap devices on the switch gate | 1.89 V | ff, 1.32 V, -40 C | stress bench, schematic |

Every pair of terminals stays within vdd + 0.1 V and below the 1.5 V drain-source maximum of the
kit's model library, except the bootstrapped gates against the grounded substrate. Those gates sit
up to 0.87 vdd above the switch's source for the whole track phase. The channel is then inverted
and sits at the source level, so the oxide sees the gate-to-channel voltage (1.05 to 1.18 V at
1.32 V) and the rest drops across the depletion layer under the channel. The kit's documents give
1.65 V for the gate oxide (VGS) and no gate-to-body rating.

A fast power-up (a supply ramp of 100 ns or less) at ff, 1.32 V, -40 C exceeds the drain-source,
gate-oxide and gate-to-substrate figures above for a short time: while the bias still holds the
clock driver's ramps off, the clock edges kick the ramp nodes past the rails, and the bypass
switch's first turn-on bootstraps its gate from z, which has floated up to vdd (runs on the macro's
extraction that no bench of the project repeats).

## Plots

Pedestal against input at tt, transistors and model, offset kept:

![Pedestal of the model and the transistors](pedestal_model.png)

Spectrum of the held samples at tt, 64 samples on transistors and 4096 samples on the model:

![Spectrum](spectrum.png)

Step response at tt on the extracted core, clock driver and bias (`make step-figure`):

![Step response](step_response.png)

Loop gain of the Miller loop in hold and of the bypass loop in track at tt (`make loop-figure`), on
the network and amplifier schematics with the extraction's wiring typed in. The lines are the .ac
analysis of the loop_ac design deck from 100 Hz to 10 GHz, and the circles are bins of the loop
bench run named in the title, which resolves the loop from 28.6 MHz up. The DC loop gain is the
gain of the plateau. Below about 1 kHz the hold loop's gain falls because the held nodes leak,
which a 5 ns hold phase does not see.

![Loop gain](loop_gain.png)

Layout of the macro, with the clock driver at the left, the core in the middle and the bias at the
lower right, and of each drawn leaf (`make layout-doc`):

![Macro layout](layout_macro.png)

![Core layout](layout.png)

![Clock driver layout](layout_clock.png)

![Bias layout](layout_bias.png)
