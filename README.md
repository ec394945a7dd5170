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
                 track, track_b  (NMOS gate bootstrapped)              ADC input (testbench)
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

The amplifier is a common-source stage with a regulated NMOS cascode and a PMOS cascode load, at
1.2 mA. Both the TG's NMOS and the bypass have bootstrapped gates, because plain switches have no
overdrive at 1.08 V and -40 C. The clock driver is built from transistors and gives the order bypass
off, TG off, hold on at the start of hold, and hold off, ADC switch open, bypass on, TG on at its
end.

## Results

Every figure below is from the schematic (transistors with estimated wire loads), printed by
`signoff run signoff/goush.toml` in CI (`make test`), and is the worst over the four corners
(tt 1.2 V 27 C; ss 1.08 V -40 C; ss 1.08 V 85 C; ff 1.32 V 85 C) unless the row names fewer. The
core is not drawn yet, so no figure is from an extracted layout.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Pedestal change across the span | at most 0.5 mV | 0.038 mV | ff_hot | schematic, pedestal bench |
| Pedestal change, 40 mismatch samples | at most 0.8 mV | 0.022 mV | ss_cold, sample 39 | schematic, pedestal bench |
| Step settling 4 ns into hold | at most 0.68 mV | 0.643 mV | ss_hot | schematic, step bench |
| SFDR at 48.4375 MHz | at least 50 dB | 53.7 dB | ss_hot | schematic, sfdr bench |
| Hold phase margin | at least 50 deg | 86.6 deg | tt | schematic, loop bench |
| Track phase margin | at least 50 deg | 89.4 deg | ff_hot | schematic, loop bench |
| Power at 100 MS/s | at most 2.5 mW | 1.94 mW | tt | schematic, power bench |
| Function, tt | at most 0.68 mV | 0.397 mV | tt | schematic, func bench |
| Function, every corner | at most 0.68 mV | 0.497 mV | ff_hot | schematic, func bench |
| ADC sample kept through track (project row) | at most 0.68 mV | 0.037 mV | ff_hot | schematic, func bench |
| Held-output noise at 85 C | at most 0.2 mV | not measured | | the model is not built |
| Model against transistors | at most 0.15 mV | not measured | | the model is not built |
| Stretch: pedestal change | at most 0.25 mV | 0.038 mV | ff_hot | schematic, pedestal bench |
| Stretch: SFDR | at least 60 dB | 53.7 dB | ss_hot | schematic, sfdr bench |

The offset is not trimmed: the held output at out is 11.5 to 19.3 mV above the input over the
corners (pedestal bench), and across the ADC capacitor the hold switch's charge adds about 12 mV
more (26.8 mV in all at tt, func bench).

The control case shows the technique: with the TG opening before the bypass, the pedestal change at
tt rises from 0.022 mV to 0.313 mV, a ratio of 14.2 (`make pedestal-figure`, schematic, plotted in
[doc/pedestal_control.png](doc/pedestal_control.png)). The design runs behind the review's findings
are in [doc/design_runs.md](doc/design_runs.md).

## Commands

    make test    # the CI check: the measurement tests, then signoff run on each configuration
    make sim     # the whole circuit at tt (func bench), with its figures

`make test` needs `signoff`, the project's sign-off command, on the PATH, with ngspice and the kit
under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. The run ends SIGNOFF OPEN today,
because the rows and parts in [signoff/pending](signoff/pending) are open: the model (and with it the
noise and model agreement rows), the layout, the datasheet and their planted faults. CI installs
Debian's python3-numpy, python3-scipy, python3-pytest and python3-matplotlib and uses
/usr/bin/python3. In a fresh clone with an empty HOME, `make test` took 447 s of wall time on 8 cores, after the package installation.

## Files

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a file: goush, goush_core, goush_network, goush_bootstrap, goush_amplifier, goush_bias, goush_clock |
| benches/ | ngspice testbenches; the `*_input.spice` files are written by benches/stimuli.py |
| measure/ | Measurement code (edges, held samples, spectrum, loop gain, noise shares) run after the benches |
| tests/ | Tests of the measurement code (inputs in tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| doc/ | Design review table, block notes, design runs and design failures |
