# GOUSH

GOUSH is a 100 MS/s, 9-bit track-and-hold for the baseband ADC of a direct-conversion receiver, on
IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It samples a 0.35 V span
around 0.55 V onto a Miller hold capacitance and hands the held value to the ADC's 0.3 pF sampling
capacitor. The input is sampled when a bypass switch across an inverting amplifier opens, with the
amplifier at its threshold point, so the sampling switch's charge does not depend on the input. The
input transmission gate (TG) opens afterwards, and its charge is divided by the Miller capacitance
(P. J. Lim and B. A. Wooley, "A High-Speed Sample-and-Hold Technique Using a Miller Hold
Capacitance", IEEE Journal of Solid-State Circuits, 1991, section III-A).

```
           track, track_b  (NMOS gate bootstrapped from out)           ADC input (testbench)
  vin ------o---[ TG ]---+------------------- out ---o--[ADC switch]--+
                         |                                            | 0.3 pF
                 C2 ====== ====== C1 (1.5 pF)                         |
             (1.05 pF)   |      |                     outb -----------+
                    y ---+      +--- z ---||--- vss      |
                      |  +-|>o--+    |    Cz        hold switch (hold)
                      +-[ bypass ]---+                   |
                         (gate bootstrapped from z)     vss
  clk --> goush_clock --> track, track_b, bypass, bypass_b, hold     iref --> goush_bias --> vcp
```

```
  goush, the macro (layout/goush.tcl), 290.7 um x 139.0 um, pins on its edges
  +--------------------------+   +----------------------------------+
  | goush_clock 115.8 x 78.7 |   | goush_core 128.9 x 135.0         |   +------------------+
  | ramp bias C  |  driver   |-->| bootstraps, TG,  | C1, C2, Cz    |   | goush_bias       |
  |              |           |   | hold switch      | amplifier     |<->| 44.6 x 66.3      |
  +--------------------------+   +----------------------------------+   +------------------+
   clk (left edge)                 vin, vdd, out, outb (top edge)   iref (bottom edge), vss (left)
```

The amplifier is a common-source stage with a regulated NMOS cascode and a PMOS cascode load, at
1.17 mA. Both the TG's NMOS and the bypass have bootstrapped gates, because plain switches have no
overdrive at 1.08 V and -40 C. The clock driver is built from transistors and gives the order bypass
off, TG off, hold on at the start of hold, and hold off, ADC switch open, bypass on, TG on at its
end. Its edges next to the ADC's are timed by capacitor ramps discharged by currents mirrored from
iref, so they do not follow the corner as inverter chains do. The core (network and amplifier),
the clock driver and the bias are each drawn in Magic from the kit's device generators, and every
bench simulates their extractions. The macro, goush, places the three and joins them, with its pins
on its edges and an abstract (LEF); its own configuration judges the function and the ADC window on
its whole extraction.

## Results

Every figure below is printed by `signoff run signoff/goush.toml` in CI (`make test`), or by
`signoff run signoff/goush_macro.toml` where the row names the macro, and is the worst over the
four corners (tt 1.2 V 27 C; ss 1.08 V -40 C; ss 1.08 V 85 C; ff 1.32 V 85 C)
unless the row names fewer. The whole-circuit benches (func, step, pedestal, sfdr, power, model)
of signoff/goush.toml simulate the extractions of the drawn core, clock driver and bias, joined by
the wire estimates typed into spice/goush.spice from the macro's extraction; the macro's rows
simulate the macro's own extraction, with the coupling between the leaves. The figures are those
of the fresh-clone run of 6475091. The loop bench holds the
network and amplifier schematics with the extraction's wiring capacitance of y, z, out, the
cascode node and boost. signoff/goush.toml is a configuration of kind models, so its values.csv
names the netlist "configured". Each run's cells.spice names the netlist of every cell
("goush_core, extracted by Magic"), and the Source column is taken from there.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Pedestal change across the span | at most 0.5 mV | 0.029 mV | ff_hot | extracted leaves, pedestal bench |
| Pedestal change, 40 mismatch samples | at most 0.8 mV | 0.025 mV | ss_cold, sample 9 | extracted leaves, pedestal bench |
| Step settling 4 ns into hold | at most 0.68 mV | 0.462 mV | ss_cold | extracted leaves, step bench |
| SFDR at 48.4375 MHz | at least 50 dB | 55.5 dB | ss_hot | extracted leaves, sfdr bench |
| Hold phase margin | at least 50 deg | 84.9 deg | ss_cold | schematic with extracted wiring, loop bench |
| Track phase margin | at least 50 deg | 82.9 deg | ff_hot | schematic with extracted wiring, loop bench |
| Booster phase margin | at least 50 deg | 70.4 deg | tt | schematic with extracted wiring, loop bench |
| Power at 100 MS/s | at most 2.5 mW | 2.36 mW | tt | extracted leaves, power bench |
| Function, tt | at most 0.68 mV | 0.206 mV | tt | extracted leaves, func bench |
| Function, every corner | at most 0.68 mV | 0.417 mV | ss_cold | extracted leaves, func bench |
| ADC sample kept through track (project row) | at most 0.68 mV | 0.043 mV | ff_hot | extracted leaves, func bench |
| Hold on to ADC switch closing (project row) | at least 100 ps | 124.6 ps | ss_hot | extracted leaves, func bench |
| ADC switch opening to bypass on (project row) | at least 100 ps | 161 ps | ff_hot | extracted leaves, func bench |
| Held-output noise at 85 C (estimate from .noise) | at most 0.2 mV | 0.132 mV | ff_hot | model, with .noise of the extracted leaves |
| Model against transistors | at most 0.15 mV | 0.049 mV | tt | model against the extracted leaves, model bench |
| Stretch: pedestal change | at most 0.25 mV | 0.029 mV | ff_hot | extracted leaves, pedestal bench |
| Stretch: SFDR | at least 60 dB | 55.5 dB | ss_hot | extracted leaves, sfdr bench |
| Power at every corner (project row, printed only) | at most 2.5 mW | 2.71 mW | ff_hot | extracted leaves, power bench |
| Function, every corner, macro (signoff/goush_macro.toml) | at most 0.68 mV | 0.412 mV | ss_cold | extracted macro, func bench |
| ADC sample kept, macro (project row) | at most 0.68 mV | 0.042 mV | ff_hot | extracted macro, func bench |
| Hold on to ADC switch closing, macro (project row) | at least 100 ps | 124.7 ps | ss_hot | extracted macro, func bench |
| ADC switch opening to bypass on, macro (project row) | at least 100 ps | 162 ps | ff_hot | extracted macro, func bench |

The datasheet for the engineer who places GOUSH in front of an ADC, with the ADC's edge window, the
electrical characteristics at every corner and the ratings, is [doc/datasheet.md](doc/datasheet.md).

The noise and agreement rows come from the real-number model (model/goush.sv, Icarus Verilog),
whose parameters the model bench takes from block simulations of the extracted leaves at the same
corner: capacitances and amplifier admittances, the bypass's and the TG's charges, the Miller hold
capacitance from an injected charge, and .noise in track and in hold. The noise is an estimate from
.noise. At tt and 27 C, where the agreement row is judged, the bench also simulates the
transistors' pedestal curve for the comparison. It reports the model's 4096-sample SNDR and SFDR
(55.9 to 58.4 dB and 57.5 to 63.5 dB at the corners where CI runs it). The equations, each
parameter's block simulation and the records too long for CI are in [doc/model.md](doc/model.md).

The offset is not trimmed: on the extracted leaves the held output at out is 10.1 to 14.9 mV above
the input over the corners (`signoff run signoff/goush.toml`, pedestal bench), and across the ADC
capacitor the ADC's sample sits 17.2 to 25.1 mV above it with the testbench ADC switch, which the
datasheet names with the drive its gates need ("ADC interface"). The interface error, the change
of the ADC's sample minus out across the span, is 0.55 to 0.85 mV and is nearly all that switch's
own charge. outb carries 2.7 fF of wiring beside the hold
switch's drain (core layout note).

The three leaves and the macro are drawn, DRC clean and LVS matched
([doc/layout.md](doc/layout.md)): the core, 128.9 um x 135.0 um (17,399 um2, picture
[doc/layout.png](doc/layout.png)), the clock driver, 115.8 um x 78.7 um (9,113 um2,
[doc/layout_clock.png](doc/layout_clock.png)), the bias, 44.6 um x 66.3 um (2,953 um2,
[doc/layout_bias.png](doc/layout_bias.png)), and the macro that joins them, 290.7 um x 139.0 um
(40,394 um2, [doc/layout_macro.png](doc/layout_macro.png)), whose abstract,
build/layout/goush.lef, gives every pin's side, layer and direction (pin table in the datasheet). The crossings of
process, supply, temperature and passives, the review's runs, the benches' time step and CPU time
and the control case of the technique are recorded in [doc/design_runs.md](doc/design_runs.md).
With the TG opening before the bypass, the pedestal change at tt rises from 0.016 mV to 0.788 mV
(`make pedestal-figure`, schematic, plotted in [doc/pedestal_control.png](doc/pedestal_control.png)).

On the macro's extraction the ADC window holds at the four corners: close_gap is 124.7 ps or more
(ss_hot) and reconnect_gap 162 ps or more (ff_hot), within 5 ps of the leaves joined by typed loads
(layout note, "Window on the macro's extraction"). On the drawn clock driver's extraction it holds
at every corner and crossing: close_gap is 124.9 ps or more (ss_hot, 142.1 ps at ss, 1.08 V, 85 C
with best-case passives) and reconnect_gap 159 ps or more (ff_hot), from func on the extracted
leaves before the macro was drawn (design runs). Most nodes
of the driver carry more wiring than the budget of [doc/clock_driver.md](doc/clock_driver.md),
which signoff/pending lists with its three recorded attempts. The findings of the design reviews, with their fixes and covering
runs, are in [doc/design_review.rst](doc/design_review.rst).

## Commands

    make test               # the CI check: the measurement tests, then signoff run on each configuration
    make sim                # the whole circuit at tt (func bench), with its figures
    make datasheet-figures  # the datasheet's plots from CI's run folder, with the step figure's and the loop figure's own runs
    make model-records      # ramp and 65536-sample spectra on the model, from CI's model bench runs

`make test` needs `signoff`, the project's sign-off command, on the PATH, with ngspice and the kit
under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Each of the five configurations
ends SIGNOFF PASS:

| Configuration | Kind | Cells | Rows and checks | Planted faults |
|---|---|---|---|---|
| signoff/goush.toml | models | goush_core, goush_clock, goush_bias, each extracted | every row of the specification and the window rows | TG opening first, TG clocked the wrong way, TG drawn with full contacts, C2 drawn from two units (moves the model's noise past its row) |
| signoff/goush_core.toml | analog | goush_core | DRC, LVS, extraction, pedestal change | |
| signoff/goush_clock.toml | analog | goush_clock | DRC, LVS, extraction, the window on the clock bench (window_ps) | the hold ramp drawn beside track_det without a shield |
| signoff/goush_bias.toml | analog | goush_bias | DRC, LVS, extraction, the saturation margin of the amplifier's PMOS load (load_saturation) | half of the vcp mirror drawn |
| signoff/goush_macro.toml | analog | goush, the macro extracted whole | DRC, LVS, extraction, LEF, function at every corner, and the window rows (close_gap, reconnect_gap, adc_sample_kept) on the macro's extraction | |

The stretch SFDR row (60 dB) and the power printed at every corner are missed at ss_hot and
ff_hot and gate nothing. [signoff/pending](signoff/pending) holds no missed row of signoff. It
lists the part not built yet (the differential I/Q pair) and what the plan asks and the project
does not meet: the clock driver's wiring budget and CI's CPU budget.

`make test` also builds every leaf's GDS and the macro's GDS and LEF from layout/ with Magic
(`make layout`), checks each GDS with our own LU.b and wide-metal script (`make layout-rules`),
runs the three leaves' and the macro's configurations in turn on one core beside the whole
circuit's on the others, and prints the analysis time of every
simulation (`make run-cost`). CI installs Debian's python3-numpy, python3-scipy, python3-pytest,
python3-matplotlib and time, KLayout's Python module where /usr/bin/python3 lacks it, and Debian's
Icarus Verilog where the machine has no iverilog of its own.

In the last fresh-clone run with an empty HOME (H in the design runs note), on 8 cores of an AMD
EPYC (lscpu: family 26, model 2, under KVM), `make test` took 1,284 s of wall time and 7,260 s of
user CPU after the package installation, within 30 minutes of wall time. A later run of the same
circuits and benches (I in the design runs note) took 1,803 s while the machine ran its
unchanged loop bench 2.7 times slower. The plan's CPU budget, at
most 80 % of main at 9449b66 on the same machine, is not met: 91 % on a first machine with the
clock driver and the bias drawn, and on this one 111 % before the macro. Runs one after the other
with the macro read 139 % to 168 %, but the machine itself slowed by up to a third over the
afternoon (the unchanged loop bench took 378 s, then 522 s, 508 s and 416 s). Run side by side on
the same 8 cores, this commit's CI took 9,191 s of user CPU against 8,435 s for 9449b66, 109 %. The CPU tables and what was tried are in the design runs note,
"CI's cost on one machine".

## Files

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a file: goush, goush_core, goush_network, goush_bootstrap, goush_amplifier, goush_bias, goush_clock |
| layout/ | Magic Tcl scripts that draw goush_core, goush_clock and goush_bias from the kit's device generators, and layout/goush.tcl, which places and joins them into the macro |
| benches/ | ngspice testbenches; the `*_input.spice` files are written by benches/stimuli.py |
| model/ | The real-number model of the track-and-hold and its testbench (SystemVerilog, Icarus) |
| measure/ | Measurement code (edges, held samples, spectrum, loop gain, noise shares) and the model bench's command |
| tests/ | Tests of the measurement code (inputs in tests/cases/) and the planted faults (tests/faults/) |
| scripts/ | The layout rule script, the wiring reports of the extractions (core, bias, clock driver, macro) and the plots of the docs |
| signoff/ | The sign-off configurations (goush, goush_core, goush_clock, goush_bias, goush_macro), the locked limits and the open items |
| runs/ | The crossing corners and the design-run patch for the hold switch's share |
| doc/ | Design review table, block notes, design runs and design failures |
