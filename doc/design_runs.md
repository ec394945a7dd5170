# Design runs

These runs are outside CI. Each was made with the command or make target named in its heading or
text, on the schematic (`--schematic`, so the drawn core is not used) unless the section names the
extracted core, and printed the figures below. They are the runs that the design reviews ask for (R1, R2, R4, R5 and F1 to F5)
and the control case of the technique. The corners are those of the specification (tt, ss_cold,
ss_hot, ff_hot) and the crossings of runs/crossings.toml:

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_cold_high | ff | 1.32 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_hot_bcs | ss | 1.08 V | 85 C | best case |
| ff_hot_wcs | ff | 1.32 V | 85 C | worst case |
| sf_low | sf | 1.08 V | 27 C | typical |
| fs_low | fs | 1.08 V | 27 C | typical |

ss_cold (ss, 1.08 V, -40 C) is both a corner and a crossing.

## Time step of the whole-circuit benches

The benches that hold the whole circuit (pedestal, func, step, sfdr, power, and the pedestal run
inside the model bench) ran gear integration with ngspice's default maximum step, which is the
5 ps print step, and the default truncation error (trtol 7). About 600 of the 650 time points of a
period fall within 1.2 ns of the two clock edges, so a longer maximum step alone saved little once
the truncation error was made tight enough for the ADC's sample. They now run trapezoidal
integration with 100 ps steps allowed between edges and trtol 3 (benches/goush_bench.spice), which
needs a third of the Newton iterations (37,000 against 113,000 for the pedestal bench at tt). The
model's TG and bypass decks keep gear, with 100 ps steps and trtol 1, because trapezoidal
integration rings in the currents that they integrate (model trap currents note in doc/failures).
The loop bench is unchanged.

Before and after on the same extraction of the core (clock driver and bias as schematics),
`signoff sim signoff/goush.toml pedestal func step power sfdr model --corner tt,ss_cold --samples 0`
at the commit before the change and at the change:

| Bench | Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|
| pedestal | change_mv | 0.0420 | 0.0420 | 0.1090 | 0.1080 |
| pedestal | offset_mv | 12.625 | 12.605 | 10.577 | 10.569 |
| pedestal | sample_change_mv | 0.6160 | 0.6100 | 0.6440 | 0.6430 |
| pedestal | sample_offset_mv | 21.299 | 21.290 | 18.036 | 18.024 |
| pedestal | interface_mv | 0.6580 | 0.6520 | 0.5550 | 0.5550 |
| func | bypass_delay_ps | 158.0 | 158.0 | 228.0 | 227.7 |
| func | tg_gap_ps | 66.0 | 66.0 | 80.0 | 80.2 |
| func | tg_skew_ps | 58.0 | 57.6 | 81.6 | 81.6 |
| func | hold_gap_ps | 112.0 | 113.0 | 122.4 | 122.4 |
| func | close_gap_ps | 256.2 | 256.6 | 141.0 | 141.0 |
| func | adc_gap_ps | 265.6 | 265.6 | 194.0 | 193.8 |
| func | reconnect_gap_ps | 296.0 | 296.0 | 537.1 | 537.3 |
| func | track_gap_ps | 123.6 | 123.0 | 140.9 | 140.6 |
| func | err_mv | 0.2015 | 0.2057 | 0.4089 | 0.4091 |
| func | kept_mv | 0.0060 | 0.0060 | 0.0060 | 0.0060 |
| func | kick_mv | 44.062 | 43.228 | 30.764 | 30.692 |
| step | err_mv | 0.2170 | 0.2160 | 0.4600 | 0.4610 |
| step | err_out_mv | 0.2130 | 0.2130 | 0.4610 | 0.4620 |
| sfdr | sfdr_db | 59.16 | 59.26 | 56.23 | 56.23 |
| sfdr | sndr_db | 59.12 | 59.21 | 56.11 | 56.10 |
| sfdr | hd2_db | -59.16 | -59.26 | -56.23 | -56.23 |
| sfdr | hd3_db | -79.65 | -79.61 | -75.29 | -74.91 |
| power | power_mw | 2.251 | 2.251 | 1.951 | 1.951 |
| model | noise_uv | 110.282 | 110.282 | 81.693 | 81.693 |
| model | agree_mv | 0.0951 | 0.0920 | 0.0730 |  |
| model | sndr_db | 58.36 | 58.36 | 55.71 | 55.71 |
| model | sfdr_db | 61.72 | 61.72 | 56.49 | 56.49 |
| model | hd2_db | -61.72 | -61.72 | -56.49 | -56.49 |
| model | hd3_db | -85.76 | -85.76 | -79.95 | -79.96 |
| model | offset_mv | 12.535 | 12.518 | 10.527 | 10.517 |
| model | change_mv | 0.0098 | 0.0100 | 0.0125 | 0.0127 |
| model | transistor_offset_mv | 12.625 | 12.605 | 10.577 |  |

The model bench compares with the transistors only at tt, so agree_mv and transistor_offset_mv are
no longer printed at ss_cold. Its 85 C runs move as little (noise_uv unchanged, SNDR and SFDR by
0.006 dB or less). Four mismatch samples at ss_cold ran through with the new step (`signoff sim
signoff/goush.toml pedestal --corner ss_cold --samples 4`, 0.080 to 0.135 mV).

Every row's figure moves by 0.004 mV or less, and the edges by 1 ps or less. Four figures move by
more than 0.01 mV or 0.1 dB: offset_mv (0.020 mV at tt), sample_offset_mv (0.012 mV at ss_cold),
kick_mv (0.83 mV at tt) and the sfdr row's SFDR at tt (0.10 dB). Runs with finer steps (scratch
copies of the tt decks with only the step options changed) show that ngspice resolves these
figures no better than that at reltol 1e-4, and that the old setting was no closer to them:

| Figure at tt | gear, 5 ps, trtol 7 (before) | trap, 100 ps, trtol 3 (after) | gear, 2.5 ps, trtol 7 | gear, 2.5 ps, trtol 1 | gear, 20 ps, trtol 1 | trap, 100 ps, trtol 1 |
|---|---|---|---|---|---|---|
| pedestal offset_mv | 12.625 | 12.605 | 12.615 | 12.608 | 12.603 | 12.602 |
| pedestal sample_offset_mv | 21.299 | 21.290 | 21.288 | 21.283 | 21.299 | 21.285 |
| pedestal sample_change_mv | 0.616 | 0.610 | 0.617 | 0.617 | 0.618 | 0.617 |
| pedestal interface_mv | 0.658 | 0.652 | 0.659 | 0.659 | 0.659 | 0.658 |
| func err_mv | 0.2015 | 0.2057 | | | 0.2067 | 0.2023 |
| func kick_mv | 44.06 | 43.23 | | | 43.54 | 43.52 |
| sfdr sfdr_db | 59.16 | 59.26 | | | 59.30 | 59.20 |

The offsets follow the truncation error more than the step: every run with trtol 1 reads the
offset of out within 0.006 mV of the finest run, and the default trtol reads it 0.007 to 0.017 mV
higher. With gear at the default trtol and steps of 10 ps or more, the ADC's sample read 0.06 mV
higher than with the finest run, because the ADC switch's charge split differently, which is why
the truncation error was tightened. The kick is the peak of a glitch on vin and is resolved to
about 0.5 mV.

## Pedestal bench: settled levels in fewer periods

The pedestal bench read seven levels of three periods after two settling periods (233 ns) and now
reads seven levels of one period after eleven settling periods (183 ns), with out read 100 ps
before clk rises instead of 100 ps before the hold switch opens (failure note on the bias's
start-up). The reference is a scratch copy that settles for fourteen periods at the first level
and holds each level for four periods, read at the fourth with the new read point (423 ns). All
three run the same netlists, the extracted core of main at 9449b66 with the schematic clock
driver and bias. The old bench's figures are CI's run at 9449b66 on this machine, the others
`signoff sim signoff/goush.toml pedestal` in copies.

| Figure | tt, old | tt, new | tt, reference | ss_cold, old | ss_cold, new | ss_cold, reference |
|---|---|---|---|---|---|---|
| change_mv (rows) | 0.042 | 0.015 | 0.013 | 0.109 | 0.019 | 0.020 |
| offset_mv | 12.613 | 12.546 | 12.586 | 10.568 | 10.514 | 10.567 |
| sample_change_mv | 0.631 | 0.627 | 0.630 | 0.655 | 0.536 | 0.531 |
| sample_offset_mv | 21.400 | 21.360 | 21.400 | 18.109 | 18.079 | 18.131 |
| interface_mv | 0.673 | 0.642 | 0.643 | 0.566 | 0.555 | 0.551 |
| hold_gap_ps | 122.7 | 122 | 122 | 122.4 | 124 | 124 |
| close_gap_ps | 258.1 | 260 | 260 | 170.8 | 170 | 170 |
| reconnect_gap_ps | 299.9 | 300 | 299 | 557.4 | 565 | 564 |

Over the 40 mismatch samples at ss_cold (`--samples 40`) the old bench read 0.026 to 0.255 mV,
worst at sample 27, and the new one 0.014 to 0.024 mV, worst at sample 13 (0.042 mV on the old
bench). Sample 27 reads 0.015 mV on the new bench. The reference at samples 1 to 3 (`--samples 4`,
ss_cold) reads 0.020, 0.019 and 0.020 mV where the new bench reads 0.019, 0.019 and 0.020 mV,
and the old one 0.134, 0.078 and 0.099 mV. At ss_hot and ff_hot the new bench reads 0.027 and
0.023 mV, the reference 0.024 and 0.021 mV, and the old bench 0.042 and 0.071 mV (the new bench's
runs there hold the drawn bias's extraction, the reference's the schematic bias).

The row figures move by more than the 0.01 mV that a change of periods or read point may move
them, because the old bench's figure was mostly the bias's start-up and the next level's step
rather than the static pedestal. Against the reference the new bench is within 0.002 mV at tt and
ss_cold and at the three samples, and within 0.003 mV at ss_hot and ff_hot. The offset is 0.04 to 0.05 mV lower than the reference's, the
part of the 58 mV step to each level that is still settling at the read, and the same at every
level. The edge figures move by up to 8 ps (reconnect_gap at ss_cold), because the old bench's worst
period lay in the bias's start-up, and the new bench's are within 1 ps of the reference's.
The ADC's sample is still read after its switch opens, when the next level's step has begun, so
sample_change_mv keeps the last level's step as the old bench did and the reference agrees.

## CI's cost on one machine

Every run here was made on one machine: 8 cores of an AMD EPYC (lscpu: family 25, model 1, under
KVM, 2.45 GHz), 23 GiB. Each is a fresh clone with an empty HOME running `bash .ci/run`, and the
figures are the wall and user CPU time of `make test` that .ci/run prints.

| Run | Commit | Wall (s) | User CPU (s) | Ratio to main at 9449b66 (run B) |
|---|---|---|---|---|
| A, while three other workers ran simulations | 9449b66 | 2,107 | 8,005 | |
| B, the machine otherwise idle | 9449b66 | 1,502 | 8,470 | 100 % |
| C1, the machine otherwise idle | c125368 | 1,570 | 8,566 | 101 % |
| C2, the machine otherwise idle | 1706f57 | 1,374 | 7,720 | 91 % |

C1 and C2 hold the same circuits, benches and rows. C1 ended with every configuration at SIGNOFF
PASS but stopped in `make run-cost`, since the clock and bias benches printed no analysis time, and
C2 (with that mended) is green. Runs A and B of 9449b66 ended SIGNOFF FAIL on the lock check alone, because the lock gained the
clock driver's, the bias's and the macro's limits files after that commit. Their rows and planted
faults all passed, and make test stopped after the signoff target, so `make run-cost` was run on
their folders afterwards. Two runs of one commit differ by 6 % (A and B) and 11 % (C1 and C2) in
CPU time, and the same pedestal deck at tt took 81.6 s in A and 95.9 s in B, so the machine's own
spread is as large as the change. Taken pair by pair, CI takes 91 % to 107 % of the CPU time of
9449b66, and 91 % for the two runs on an idle machine that both ended green or failed only on the
lock (C2 against B). The plan's 80 % is not met. The wall time is 1,374 s (C2), within 30 minutes.

`make run-cost` of run B (analysis seconds that ngspice prints for each simulation, and the model
bench's own CPU count):

| Configuration | Bench | Runs | s per run | s per simulated ns | s in all |
|---|---|---|---|---|---|
| goush, goush_core | func | 4 | 63 to 72 | 0.35 | 265 |
| goush, goush_core | loop | 4 | 134 to 149 | 0.23 | 557 |
| goush, goush_core | model | 4 | 102 to 198 | | 524 |
| goush, goush_core | pedestal | 48 | 89 to 117 | 0.44 | 4877 |
| goush, goush_core | power | 4 | 31 to 41 | 0.36 | 146 |
| goush, goush_core | sfdr | 4 | 264 to 286 | 0.42 | 1103 |
| goush, goush_core | step | 4 | 28 to 34 | 0.49 | 126 |
| goush, goush_core | func (planted faults) | 2 | 58 to 62 | 0.32 | 120 |
| goush, goush_core | model (planted faults) | 3 | 88 to 113 | | 304 |
| goush, goush_core | pedestal (planted faults) | 4 | 72 to 100 | 0.38 | 351 |
| All | | 81 | longest 286 | | 8371 |

The run-cost of 9449b66 merges the two configurations, so they share each row here.

`make run-cost` of run C:

| Configuration | Bench | Runs | s per run | s per simulated ns | s in all |
|---|---|---|---|---|---|
| goush | func | 4 | 67 to 70 | 0.36 | 272 |
| goush | loop | 4 | 138 to 155 | 0.24 | 582 |
| goush | model | 4 | 103 to 178 | | 506 |
| goush | pedestal | 44 | 64 to 101 | 0.44 | 3525 |
| goush | power | 4 | 35 to 39 | 0.37 | 148 |
| goush | sfdr | 4 | 273 to 312 | 0.44 | 1163 |
| goush | step | 4 | 27 to 36 | 0.49 | 125 |
| goush | func (planted faults) | 3 | 81 to 91 | 0.46 | 260 |
| goush | model (planted faults) | 3 | 105 to 123 | | 346 |
| goush_bias | bias | 4 | 0 to 0 | | 0 |
| goush_bias | bias (planted faults) | 4 | 0 to 0 | | 0 |
| goush_clock | clock | 4 | 34 to 49 | 0.99 | 167 |
| goush_clock | clock (planted faults) | 4 | 37 to 44 | 0.98 | 165 |
| goush_core | pedestal | 4 | 62 to 82 | 0.38 | 281 |
| All | | 94 | longest 312 | | 7539 |

The pedestal runs cost 3,806 s against 4,877 s, and the planted faults 771 s against 775 s, with
the clock fault added and tg_opens_first's four pedestal runs gone. The clock configuration adds
332 s of clock bench, which steps at 2 ps, and DRC of the driver (108 s in C2) and the bias (16 s)
comes on top of the table.

What was tried, each on this machine:

1. The pedestal bench with two periods a level, read at the second (163 ns against 233 ns): the
   pedestal change moved from 0.042 to 0.074 mV at tt and from 0.109 to 0.144 mV at ss_cold on the
   same extraction, past the 0.01 mV that a change of periods may move a row. Not kept. It showed
   that the old bench read its first level during the bias's start-up.
2. The KLU matrix solver in the pedestal deck: 75.4 s against 75.7 s of analysis at tt, the same
   load on the machine. The cost is in the devices, not the matrix. Not kept.
3. A 200 ps step ceiling between edges instead of 100 ps: 10,569 Newton iterations against 11,123
   over 63 ns of the pedestal deck at tt, 5 % fewer, since the edges set the steps. Not kept.
4. The extraction's parallel fingers merged into one device each, given to signoff as the
   project's own extracted netlist (321 fingers of the core into 32 devices): a pedestal run took
   38 s against 76 to 86 s. In this kit a device of 8 fingers of 10 um written as one instance with
   ng = 8 and pre_layout = 0 has 70.7 fF of gate capacitance at 0.6 V against 98.7 fF for the same
   fingers as eight instances. The kit's model card divides its fringe capacitance parameter by
   the finger count, the likely cause. The
   merged core read 0.240 mV on function_tt against 0.206 mV and 0.024 mV of pedestal change at
   ss_cold against 0.109 mV, so it is not the drawn circuit. Not kept.
5. The loop bench's step ceiling, window and method: every setting that saves time moves another
   printed figure out of the spread of the finer references (section "Loop bench hold point and
   cost"). Not kept.
6. Kept: the pedestal bench's settled levels in 183 ns (section "Pedestal bench: settled levels
   in fewer periods"), which is 21 % less simulated time on each of its 48 runs and the model
   bench's run at tt, and tg_opens_first aimed at function_tt, one func run at tt in place of four
   pedestal runs.

Against those savings the drawn clock driver adds its extraction to every whole-circuit bench.
Magic extracts each finger of a device as a transistor of its own, so the driver's 55 devices
become 148 transistors and the whole circuit's netlist grows from 381 to 478 (the core's 321 and
the bias's 9). On the idle machine that costs little: func, sfdr and power run at 0.36 to 0.44 s
per simulated ns in C2 against 0.35 to 0.42 s in B. The clock and bias configurations add their
DRC, LVS and extraction, four clock bench runs and the clock fault's four more.

### A second machine

The same pair was run again on another machine, 8 cores of an AMD EPYC (lscpu: family 26, model 2,
under KVM), 23 GiB, each a fresh clone with an empty HOME running `bash .ci/run`, the machine
otherwise idle except where the table says:

| Run | Commit | Wall (s) | User CPU (s) | Ratio to D |
|---|---|---|---|---|
| D, with func runs of the macro on 4 cores for about a minute | 9449b66 | 922 | 4,901 | 100 % |
| E | d77e671 (the clock and bias drawn, the wiring attempts recorded) | 966 | 5,417 | 111 % |
| F | 7d35f1b (the macro drawn, with its configuration) | 1,287 | 6,791 | 139 % |
| G | 6475091 (F with the planted faults' hunks mended) | 1,481 | 8,230 | 168 % |
| H | 5f0cc64 (G with the docs of this section) | 1,284 | 7,260 | 148 % |

Since the machine drifts, the last pair ran side by side: two fresh clones, 9449b66 (D2) and
69c6588 (H2, H with its CPU figures in the docs), each running `bash .ci/run` on all 8 cores at
once, so that both saw the same machine. H2 started 1.5 minutes after D2 (the first try of H2
stopped on the package lock that D2's apt-get held) and ran its last 7 minutes alone.

| Run | Commit | Wall (s) | User CPU (s) | Ratio to D2 |
|---|---|---|---|---|
| D2 | 9449b66 | 2,305 | 8,435 | 100 % |
| H2 | 69c6588 | 2,481 | 9,191 | 109 % |

D2 failed on the lock check alone and H2 is green, all five configurations at SIGNOFF PASS. The
wall times are those of two CI runs sharing 8 cores. This pair is the closest measure of the
budget that this work has: CI with the three leaves drawn, the macro and its configuration takes
109 % of the CPU time of 9449b66, against the plan's 80 %.

The last run, I, a fresh clone of a145492 (H2 with the report tests sharing one reader and one
Makefile line folded) running `HOME=$(mktemp -d) bash .ci/run` alone, is green with the same
values.csv, but took 1,803 s of wall time and 7,782 s of user CPU: the machine was slower still,
and ngspice's analysis time of the unchanged loop bench was 1,122 s against 416 s in H. Its wall
time is 3 s over 30 minutes; H's, on the same tree less those two changes, was 1,284 s.

D ended SIGNOFF FAIL on the lock check alone, as A and B did. E is green, with the same figures as
C2 in every row. F ended with every configuration's rows met and SIGNOFF PASS on the four drawn
configurations, but goush failed its faults check: the two planted faults that patch
spice/goush.spice no longer applied once the file held the wire estimates. G, with the hunks
mended, is green, all five configurations at SIGNOFF PASS, and its values.csv of goush and of
goush_macro equal F's. H, a docs-only change on G, is green with the same values.csv. `make run-cost` of D and E:

| Configuration | Bench | D: runs, s in all | E: runs, s in all | D: s per simulated ns | E: s per simulated ns |
|---|---|---|---|---|---|
| goush | func | 4, 187 | 4, 212 | 0.25 | 0.28 |
| goush | loop | 4, 294 | 4, 378 | 0.12 | 0.16 |
| goush | model | 4, 306 | 4, 358 | | |
| goush | pedestal | 48, 3,126 | 44, 2,568 | 0.28 | 0.32 |
| goush | power | 4, 97 | 4, 104 | 0.24 | 0.26 |
| goush | sfdr | 4, 558 | 4, 752 | 0.21 | 0.28 |
| goush | step | 4, 69 | 4, 83 | 0.27 | 0.32 |
| goush | func (planted faults) | 2, 86 | 3, 153 | 0.23 | 0.27 |
| goush | model (planted faults) | 3, 211 | 3, 239 | | |
| goush | pedestal (planted faults) | 4, 227 | | 0.24 | |
| goush_clock | clock, and its planted fault | | 8, 251 | | 0.75 |
| goush_core | pedestal | (in goush above) | 4, 182 | | 0.25 |
| All | | 81, 5,162 | 94, 5,282 | | |

On this machine the whole-circuit benches cost 11 to 33 % more per simulated ns with the drawn
clock driver and bias in them (sfdr 0.21 against 0.28 s, pedestal 0.28 against 0.32 s), where the
first machine showed 0 to 5 %. The loop bench, which holds neither leaf, costs 33 % more as well,
from its changed hold point and its ADC capacitor's switch (section "Loop bench hold point and
cost"). The shorter pedestal bench saves 376 s over the 48 runs of both configurations, and the
planted faults take 160 s less with tg_opens_first on function_tt, but the extracted leaves, the
clock configuration and the loop bench take more than that back. The
ratio is 111 % here against 91 % on the first machine, so the plan's 80 % is missed on both.

F and G add the macro's configuration: its DRC, LVS, extraction and LEF check, and four func runs
on its extraction (272 s in F, 331 s in G). They also show that this machine's speed drifted over
the afternoon. The loop bench, the same deck in E, F, G and H, took 378 s in E, 522 s in F, 508 s in
G and 416 s in H, and every bench's CPU seconds per simulated ns rose by about the same share (sfdr 0.28, 0.43
and 0.47 s). Run against run, G took 52 % more CPU time than E, of which the macro's configuration
(its four func runs and its DRC, about 440 s) explains about 8 %; the rest is the machine. G's
wall time, 1,481 s, is within 30 minutes. A ratio against D is therefore only
as good as the two runs' nearness in time, and the budget can be judged only on runs made back to
back. No run of this work came within the plan's 80 %.

## Crossings (`make crossings`)

func, step and pedestal at the crossings on the extractions of the drawn core, clock driver and
bias, without mismatch samples, and the amplifier bench on its schematic. No run voided and every
row that these benches feed is met (`make crossings JOBS=7`).

| Figure | ss_cold | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|
| Function error (mV) | 0.417 | 0.320 | 0.252 | 0.139 | 0.227 | 0.191 | 0.182 |
| Step settling (mV) | 0.461 | 0.169 | 0.310 | 0.457 | 0.227 | 0.300 | 0.264 |
| Pedestal change (mV) | 0.020 | 0.010 | 0.036 | 0.039 | 0.021 | 0.032 | 0.015 |
| Interface error (mV) | 0.561 | 0.779 | 0.876 | 0.673 | 0.686 | 0.705 | 0.628 |
| Input kick (mV) | 31.8 | 71.2 | 37.4 | 27.3 | 56.2 | 32.5 | 37.0 |
| close_gap (ps) | 135.0 | 295.9 | 250.5 | 142.2 | 270.1 | 213.7 | 175.4 |
| reconnect_gap (ps) | 588 | 173 | 248 | 467 | 232 | 379 | 435 |
| ADC sample kept (mV) | 0.006 | 0.010 | 0.034 | 0.006 | 0.032 | 0.006 | 0.004 |
| Amplifier gain, worst over z (dB) | 60.6 | 66.6 | 57.7 | 57.7 | 58.5 | 61.5 | 62.4 |
| VM (V) | 0.545 | 0.445 | 0.375 | 0.479 | 0.376 | 0.485 | 0.433 |

The thinnest are step settling at ss_cold (0.461 mV) and ss_hot_bcs (0.457 mV) against 0.68 mV,
and close_gap at ss_cold (135.0 ps) against 100 ps. The run before the clock driver and the bias
were drawn, on the schematics, gave the tables below.

| Figure (schematic) | ss_cold | ff_cold_high | ff_hot_low | ss_hot_bcs | ff_hot_wcs | sf_low | fs_low |
|---|---|---|---|---|---|---|---|
| Function error (mV) | 0.095 | 0.299 | 0.230 | 0.146 | 0.230 | 0.156 | 0.130 |
| Step settling (mV) | 0.278 | 0.144 | 0.284 | 0.436 | 0.202 | 0.279 | 0.239 |
| Pedestal change (mV) | 0.023 | 0.016 | 0.029 | 0.029 | 0.030 | 0.021 | 0.014 |
| Interface error (mV) | 0.378 | 0.638 | 0.720 | 0.463 | 0.605 | 0.532 | 0.440 |
| Input kick (mV) | 32.6 | 79.5 | 41.0 | 28.7 | 63.0 | 34.5 | 39.6 |
| close_gap (ps) | 143.5 | 320.9 | 262.2 | 141.1 | 310.7 | 222.3 | 190.0 |
| reconnect_gap (ps) | 542 | 171 | 242 | 453 | 200 | 362 | 400 |
| ADC sample kept (mV) | 0.002 | 0.002 | 0.053 | 0.003 | 0.050 | 0.002 | 0.003 |

At the four corners the same benches on the schematics gave:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Function error (mV) | 0.173 | 0.095 | 0.135 | 0.285 |
| Step settling (mV) | 0.194 | 0.278 | 0.389 | 0.219 |
| Pedestal change (mV) | 0.011 | 0.023 | 0.025 | 0.033 |
| Interface error (mV) | 0.473 | 0.378 | 0.397 | 0.716 |
| Input kick (mV) | 49.7 | 32.6 | 28.4 | 63.7 |
| close_gap (ps) | 258.6 | 143.5 | 136.0 | 314.2 |
| reconnect_gap (ps) | 296 | 542 | 504 | 156 |
| Amplifier gain, worst over z (dB) | 64.3 | 60.6 | 57.7 | 58.5 |

(`signoff sim signoff/goush.toml func step pedestal amplifier --schematic --samples 0 --corner
tt,ss_cold,ss_hot,ff_hot`.)

The pedestal bench with its 40 mismatch samples at ss_cold (`signoff sim signoff/goush.toml
pedestal --schematic`) gave 0.026 mV at worst (sample 4) on the schematic, against 0.256 mV
(sample 27) on the extracted core in CI, both with the bench's earlier reading of three periods a
level. CI's run with the settled reading gives 0.024 mV at worst (sample 10) on the extracted
leaves.

## Switches (`make switches`)

TG resistance at seven levels, bypass resistance at VM, VM and the gate-source voltage of each
bootstrapped switch, 3 ns into a track phase that follows one hold phase. The resistances come from
a 100 uA probe current.

| Input (V) | R_TG tt (ohm) | R_TG ss_cold (ohm) | VGS TG tt (V) | VGS TG ss_cold (V) |
|---|---|---|---|---|
| 0.375 | 20.2 | 26.3 | 1.077 | 0.980 |
| 0.433 | 20.6 | 27.2 | 1.073 | 0.977 |
| 0.492 | 21.0 | 28.1 | 1.070 | 0.974 |
| 0.550 | 21.3 | 29.0 | 1.067 | 0.970 |
| 0.608 | 21.6 | 29.8 | 1.064 | 0.967 |
| 0.667 | 21.8 | 30.4 | 1.061 | 0.964 |
| 0.725 | 21.9 | 30.9 | 1.058 | 0.962 |

| Figure | tt | ss_cold | Plan |
|---|---|---|---|
| VM (V) | 0.459 | 0.545 | at most 0.6 at ss_cold |
| Bypass resistance at VM (ohm) | 55.7 | 75.3 | at most 90 at ss_cold |
| Bypass VGS (V) | 1.096 | 0.991 | about 0.85 vdd |

## Noise (`make noise`)

Small-signal .noise of the network, amplifier and bias at tt, 27 C and 85 C, on the schematics
with the extraction's wiring of y, z and out. In hold the noise of
out is integrated from 100 kHz to 100 GHz; in track the noise of v(y, out) stands for the charge
that the bypass freezes on C2. In track the bootstrapped gates have no DC point and settle near
vdd, so the switch resistances are higher than in a clocked run (their kT/C noise does not depend
on the resistance). These are estimates from .noise, not a sampled-noise analysis.

| State | 27 C (uV rms) | 85 C (uV rms) | Largest shares at 85 C (uV rms) |
|---|---|---|---|
| hold, at out | 79.7 | 87.3 | M3 50.5, M1 41.0, M4 28.7, booster 21.7, ADC switch 21.6 |
| track, frozen | 67.1 | 72.2 | bypass 48.6, TG NMOS 29.0, M1 21.5, source resistor 20.4, M3 15.7 |

The network and amplifier carry the drawn core's wiring capacitance of y, z and out, typed in from
its extraction (see the bench). The two states together give about 113 uV at 85 C against the
200 uV of the noise row, which the model must confirm. The hold figure counts the bench's ADC
switch, which is the ADC's.

## SFDR at a tenth of the frequency (`make sfdr-slow`)

The sfdr bench with 3 cycles in 64 samples (4.6875 MHz, the coherent frequency nearest 4.84 MHz).

| Corner | SFDR (dB) | HD2 (dBc) | HD3 (dBc) | SFDR at 48.4375 MHz (dB) |
|---|---|---|---|---|
| tt | 84.5 | -84.5 | -86.0 | 59.4 |
| ss_hot | 82.0 | -82.0 | -89.6 | 55.8 |

The SFDR at 48.4375 MHz is from the sfdr row's bench at the same corners (schematic). HD2 falls by
25 to 26 dB for the tenfold drop in frequency, so at 48 MHz the TG's resistance term
(20 dB per decade) and the amplifier's square-law term (40 dB per decade) are of similar size.

## Control case (`make pedestal-figure`)

The pedestal curve at tt of GOUSH and of a copy with the planted fault tg_opens_first, which opens
the TG before the bypass and so samples on the TG, from one run of the target.

![Pedestal of GOUSH and of the control case](pedestal_control.png)

| Circuit | Pedestal change (mV) |
|---|---|
| GOUSH | 0.016 |
| TG opening first | 0.788 |

The Miller hold divides the input-dependent part of the pedestal by 49 (the pedestal bench's
settled levels; with the bench's earlier reading of the last period of three, 0.011 mV against
0.877 mV). The control case was
0.313 mV in the first cut. It grew because the TG's bootstrap now follows out: when the TG samples,
the charge that the bootstrap's falling top plate draws comes from the sampled node and depends on
the level.

## Loop gain from an AC analysis (loop_ac bench)

`signoff sim signoff/goush.toml loop_ac --corner tt,ss_hot,ff_hot -j 1`, against the loop bench at
the same corners (`signoff sim signoff/goush.toml loop --corner tt -j 1`, then `--corner
ss_hot,ff_hot`). Both decks hold the network and amplifier schematics with the extraction's wiring
capacitance typed in, so `--schematic` changes nothing for them.

The loop_ac deck takes the loop gain with a plain .ac analysis and Middlebrook's double injection at
the loop bench's break point, between the amplifier's output and z. Its switch controls are static.
In hold, 1e9 H inductors give y and out their DC point. In track, a source behind a 1e9 H inductor
keeps each boost capacitor at the voltage that a short transient in the clock driver's order leaves
on it (1.07 V on the TG's and 1.10 V on the bypass's at tt), so the gates are boosted as in the
loop bench. The DC loop gain is the gain of the plateau. In hold the plateau lies at 16 kHz (tt,
ss_hot) and 63 kHz (ff_hot), because below 1 to 5 kHz the held nodes' leakage lowers the gain. In
track it reaches down to the start of the sweep at 100 Hz. With both inductors at 1e12 H (a local
edit of the deck, run once at tt) the hold curve moved by 0.03 dB and 0.4 degrees at most from
100 Hz up, so the leakage is the circuit's and not the inductors'.

| Corner | Loop | DC loop gain (dB) | Unity gain, .ac / loop bench (MHz) | Phase margin, .ac / loop bench (deg) |
|---|---|---|---|---|
| tt | hold | 55.4 | 765 / 762 | 85.4 / 85.0 |
| tt | track | 66.6 | 787 / 787 | 84.7 / 84.7 |
| ss_hot | hold | 52.2 | 737 / 626 | 87.2 / 90.0 |
| ss_hot | track | 61.4 | 660 / 659 | 85.5 / 85.5 |
| ff_hot | hold | 51.4 | 631 / 638 | 86.6 / 85.5 |
| ff_hot | track | 63.0 | 695 / 695 | 82.9 / 82.9 |

The track loop agrees within 0.4 MHz and 0.04 degrees. The hold loop does not at ss_hot, because
the two decks hold z at different points. The loop_ac deck rests z at VM. The loop bench's hold
state ends with z 0.157 V (tt), 0.142 V (ss_hot) and 0.140 V (ff_hot) above VM (the last value of
zb in its base run), which is beyond the VM + 0.08 V end of the hold range (Miller amplifier,
Headroom). With the loop_ac deck's hold_shift set to these offsets (`--at hold_shift=0.157` at tt
and so on), the two agree:

| Corner | hold_shift (V) | DC loop gain (dB) | Unity gain, .ac / loop bench (MHz) | Phase margin, .ac / loop bench (deg) |
|---|---|---|---|---|
| tt | 0.157 | 54.9 | 764 / 762 | 84.9 / 85.0 |
| ss_hot | 0.142 | 44.0 | 630 / 626 | 89.9 / 90.0 |
| ff_hot | 0.140 | 52.6 | 640 / 638 | 85.5 / 85.5 |

The loop bench's hold margin is therefore taken where the hold loop's DC gain at ss_hot is 44.0 dB
instead of the 52.2 dB at VM. The offset is traced, and the bench's hold point moved, in Loop
bench hold point and cost below. The figure in the datasheet is drawn by `make loop-figure` from
the loop_ac deck at tt with z at VM.

## Terminal voltages (stress bench)

`signoff sim runs/crossings.toml stress --schematic --corner tt,ff_hot,ff_cold_high`. The bench
runs the whole circuit with a full-scale 48.4 MHz input and takes the largest voltage between two
terminals of every transistor over two periods, once without and once with the pairs to the
grounded p-substrate.

| Block | Figure | tt (1.2 V) | ff_hot (1.32 V) | ff_cold_high (1.32 V) | Worst pair |
|---|---|---|---|---|---|
| Clock driver | terminals (V) | 1.292 | 1.399 | 1.415 | xtrack_reset_late_p gate-drain |
| Clock driver | with substrate (V) | 1.274 | 1.369 | 1.377 | xlate_n drain-bulk |
| Network and bootstraps | terminals (V) | 1.265 | 1.390 | 1.393 | xhold gate-drain, xboot_bypass.xmstart drain-source |
| Network and bootstraps | with substrate (V) | 1.795 | 1.885 | 1.887 | xtgn gate-bulk |
| Amplifier | terminals (V) | 0.873 | 1.013 | 0.938 | xm3 |
| Bias | terminals (V) | 0.873 | 0.940 | 0.920 | xmc drain-source |

No clock node goes more than 0.1 V beyond the rails. The pairs above vdd + 0.1 V are the gate-bulk
pairs of the TG's NMOS and of the bootstrap devices whose gate is the switch gate, which sit up to
0.87 vdd above the source for the whole track phase. While their gate is high the channel is
inverted and sits at the source level, so the oxide sees the gate-channel voltage (1.05 to 1.18 V)
and the rest drops across the depletion layer under the channel. The bootstrap note gives the
bench figures of the cell itself.

## ADC edges moved by 50 ps (finding F1)

The func bench at ss_hot and ff_cold_high with the bench's ADC switch edges 50 ps earlier
(`signoff sim runs/crossings.toml func --schematic --corner ss_hot,ff_cold_high --at adc_close=0.6n
--at adc_open=0.4n`) and 50 ps later (`--at adc_close=0.7n --at adc_open=0.5n`). The nominal edges
are 0.65 ns after clk falls and 0.45 ns after it rises.

| ADC edges | Corner | Function error (mV) | Sample kept (mV) | close_gap (ps) | reconnect_gap (ps) |
|---|---|---|---|---|---|
| 50 ps earlier | ss_hot | 0.135 | 0.002 | 85.7 | 554 |
| 50 ps earlier | ff_cold_high | 0.299 | 0.002 | 270.9 | 221 |
| nominal | ss_hot | 0.135 | 0.002 | 136.0 | 504 |
| nominal | ff_cold_high | 0.299 | 0.002 | 320.9 | 171 |
| 50 ps later | ss_hot | 0.136 | 0.002 | 186.1 | 454 |
| 50 ps later | ff_cold_high | 0.288 | 0.027 | 370.9 | 121 |

Both gaps stay positive with the edges moved either way, and the function error and the kept
sample hardly move. The gap rows are judged at the nominal edges only, so the 85.7 ps with the
close 50 ps early is not a miss of close_gap. At the nominal edges the gaps exceed the rows' 100 ps
by 36 ps at least (close_gap, ss_hot) and 56 ps (reconnect_gap, ff_hot) over the corners and
crossings.

## Interface error and the hold switch's share (`make hold-share`)

The pedestal bench of GOUSH and of a copy whose hold switch is an ideal switch with no channel
charge and no junction (runs/charge_free_hold.patch), at tt, ss_cold and ff_hot. The interface
error is the change of (ADC sample minus out) across the span.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Interface error (mV) | 0.473 | 0.378 | 0.716 |
| Same, charge-free hold switch (mV) | 0.716 | 0.694 | 0.734 |
| Hold switch's share (mV) | -0.243 | -0.316 | -0.018 |
| ADC sample offset from the input (mV) | 24.9 | 20.7 | 30.2 |
| Same, charge-free hold switch (mV) | 12.6 | 10.4 | 15.4 |

Nearly all of the interface error is the bench's ADC switch. Its level-dependent charge reaches
the sample through outb, whose wiring on the extracted core is 2.7 fF beside the hold switch's
drain. The hold switch's own charge works against it and takes 0.02 to 0.32 mV off, and it adds
about 12 mV to the sample's offset.

## Drawn bias

The pedestal bench at tt (plain run) and the step bench at ss_cold, on the tree before the bias was
drawn (473afbc, bias schematic with its 20 fF wire estimates) and with the drawn bias's extraction
in every bench of signoff/goush.toml. Both hold the extracted core and the clock driver's
schematic.

    signoff sim signoff/goush.toml pedestal --corner tt --samples 0 -j 1 --out build/runs/base_pedestal
    signoff sim signoff/goush.toml step --corner ss_cold -j 1 --out build/runs/base_step

and the same with `--out build/runs/bias_pedestal` and `build/runs/bias_step` on the drawn bias.

| Figure | Bias schematic | Drawn bias, extracted |
|---|---|---|
| Pedestal change, tt (mV) | 0.042 | 0.042 |
| Offset of out, tt (mV) | 12.613 | 12.613 |
| Interface error, tt (mV) | 0.673 | 0.673 |
| Step settling err_mv, ss_cold (mV) | 0.459 | 0.461 |
| Step settling err_out_mv, ss_cold (mV) | 0.460 | 0.462 |
| close_gap, ss_cold step bench (ps) | 170.9 | 170.8 |
| reconnect_gap, ss_cold step bench (ps) | 556.3 | 556.2 |

The limits are 0.5 mV (pedestal change) and 0.68 mV (step settling). A first drawing with xmn2 in
eight 4 um units and xmcp narrowed to 10.5 um read 0.507 mV in the same step run (failure note on
the redrawn vcp mirror). The CPU times are not compared, because other runs shared the machine.

## Loop bench hold point and cost

The loop bench's hold state used to end with z 0.14 to 0.16 V above VM, past the top of z's hold
range, because the ADC's capacitor had no previous sample when its switch closed (failure note "Loop
bench held z above its hold range"). The bench now closes that switch in its first hold as well, so
the capacitor holds the sample of the same input, and it prints z's offset from VM as hold_z_mv.
Before is a scratch copy of the bench at 473afbc (`signoff sim` at the four corners, -j 2), and
after is `signoff sim signoff/goush.toml loop --corner tt,ss_cold,ss_hot,ff_hot --at
input_step=-0.35,0,0.35 -j 2` at 8f06663 (input_step=0 here). Both hold the network and amplifier
schematics with the extraction's wiring capacitance, and the old bench's figures were read by the
new post script, which adds hold_z_mv.

| Corner | hold_z_mv before | hold_z_mv after | pm_hold_deg before / after | pm_track_deg before / after | pm_booster_deg before / after |
|---|---|---|---|---|---|
| tt | 157.0 | 54.4 | 85.04 / 85.26 | 84.70 / 84.68 | 70.41 / 70.40 |
| ss_cold | 155.1 | 40.8 | 88.33 / 84.86 | 85.23 / 85.21 | 71.68 / 71.68 |
| ss_hot | 141.9 | 41.7 | 89.97 / 87.40 | 85.53 / 85.51 | 72.20 / 72.19 |
| ff_hot | 140.3 | 72.3 | 85.55 / 85.99 | 82.88 / 82.87 | 71.85 / 71.85 |

The hold margin falls by 3.5 degrees at ss_cold and 2.6 degrees at ss_hot, where the old point had
the least gain, and the least hold margin over the corners is now 84.86 degrees at ss_cold instead
of 85.04 degrees at tt. pm_track and pm_booster move by 0.03 degrees or less. pm_booster is the
booster's margin in track at every corner, and its margin in hold rises by 0.6 to 1.2 degrees. The
DC loop gain and the hold margin at both ends of z's hold range are in the amplifier note (Loop gain
over the hold range).

The loop bench's CPU time was measured on one machine, an AMD EPYC (lscpu's model name, family 25,
model 1) with 8 cores under KVM, with two simulations at a time and other simulations on the
remaining cores. Each run's ten transients print
ngspice's analysis time, and the table gives their sum. The runs are scratch copies of the bench
at 8f06663 with only the named setting changed (`signoff sim` at tt and ss_cold, -j 2). The bench
as committed runs gear with a 2 ps step ceiling and the default truncation error, and records
each run from 25 to 60 ns with the pulses at 30 ns. The finer-step references are a 1 ps ceiling,
trtol 1, both together, and reltol 1e-5. The last column counts the bench's 23 printed figures
other than pm_hold_deg, pm_track_deg and pm_booster_deg that fall outside the spread of the bench
as committed and the four references.

| Setting | CPU s, tt | CPU s, ss_cold | Largest move of pm_hold, pm_track, pm_booster (deg) | Other figures outside the spread, tt / ss_cold |
|---|---|---|---|---|
| As committed (2 ps) | 136 | 133 | | |
| Reference: 1 ps | 262 | 262 | 0.021 | 0 / 0 |
| Reference: trtol 1 | 125 | 126 | 0.003 | 0 / 0 |
| Reference: 1 ps and trtol 1 | 272 | 268 | 0.022 | 0 / 0 |
| Reference: reltol 1e-5 | 136 | 132 | 0.004 | 0 / 0 |
| Pulses at 20 ns, record 15 to 50 ns | 106 | 114 | 0.001 | 2 / 5 |
| 3 ps | 82 | 83 | 0.003 | 6 / 12 |
| 5 ps | 54 | 58 | 0.020 | 12 / 17 |
| 5 ps and trtol 1 | 56 | 63 | 0.025 | 10 / 17 |
| 5 ps and trtol 0.2 | 51 | 51 | 0.022 | 14 / 17 |
| 5 ps, pulses at 20 ns | 56 | 46 | 0.023 | 10 / 18 |
| 10 ps | 31 | 35 | 0.160 | 19 / 18 |
| 10 ps and trtol 0.1 | 33 | 34 | 0.219 | 18 / 18 |
| 10 ps, pulses at 20 ns | 25 | 27 | 0.159 | 19 / 18 |
| 20 ps | 15 | 17 | 1.073 | 19 / 19 |
| Trapezoidal, trtol 3, 2 ps | 129 | 121 | 0.003 | 1 / 8 |
| Trapezoidal, trtol 3, 5 ps | 47 | 50 | 0.016 | 11 / 16 |
| Trapezoidal, trtol 3, 10 ps | 28 | 28 | 0.008 | 11 / 15 |

No setting is kept, and the bench is unchanged. Every setting up to 5 ps moves the three row
figures by 0.025 degrees or less, far inside 0.5 degrees, but each one puts some other figure
outside the references' spread. The closest is the earlier record, which saves 14 to 22 %. It puts
ugb_track_mhz 0.03 MHz (tt) and 0.07 MHz (ss_cold) above the spread, which is 0.04 to 0.06 MHz
wide, the booster's unity gain in track 0.07 MHz above it at ss_cold, and hold_z_mv 0.013 to
0.016 mV below it. It reads the loops 10 ns sooner after the last switch edge, so it moves the read
point and not the resolution. At 3 ps the gain margins' frequencies and hold_z_mv leave the spread
first, and a 5 ps ceiling raises every unity-gain frequency by 0.15 to 0.36 MHz. At 10 ps one or
both main loops lose their gain margin from the resolved band, and at 20 ps pm_booster moves by 0.9
to 1.1 degrees. The cost follows the step ceiling alone: trtol 1 and reltol 1e-5 cost no more than
the bench as committed, so its truncation error never sets the step, and a tighter truncation
error under a longer ceiling (trtol 0.2 at 5 ps, 0.1 at 10 ps) moves the figures as far as the
longer ceiling alone. The main loops' gain margins
lie at 45 to 46 GHz near the top of the resolved band, and they spread by up to 1.5 dB over the
references themselves.

## Window on the drawn clock driver

func at the four corners and six crossings with the drawn driver's extraction and the core's, each
run's cells.spice naming both "extracted by Magic":

    signoff sim runs/crossings.toml func --corner ss_hot,ss_hot_bcs,tt,ss_cold,ff_hot,ff_cold_high,ff_hot_low,ff_hot_wcs,sf_low,fs_low -j 2

hold_fall_ps is hold off after clk rises, the latest over the sixteen periods, read from the runs'
edges.txt. The other figures are the func bench's.

| Run | hold_fall_ps | bypass_delay_ps | tg_gap_ps | tg_skew_ps | hold_gap_ps | close_gap_ps | adc_gap_ps | reconnect_gap_ps | track_gap_ps | err_mv | kept_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 165 | 162 | 68 | 55.2 | 125.9 | 236.6 | 256 | 316 | 164.1 | 0.204 | 0.006 |
| ss_cold | 243 | 235.6 | 78.5 | 77.4 | 124.4 | 135 | 175 | 588.1 | 208.5 | 0.423 | 0.005 |
| ss_hot | 245 | 240 | 79 | 82 | 124 | 124.9 | 172.9 | 553 | 241.7 | 0.121 | 0.005 |
| ff_hot | 128 | 123 | 63 | 46 | 127 | 285.7 | 296.5 | 159 | 134.1 | 0.282 | 0.043 |
| ff_cold_high | 120 | 114 | 66 | 39.5 | 129 | 295.9 | 304.5 | 173 | 112.3 | 0.322 | 0.011 |
| ff_hot_low | 166 | 161 | 68 | 55 | 116 | 250.5 | 250.6 | 248 | 167.7 | 0.251 | 0.035 |
| ss_hot_bcs | 245 | 239 | 80 | 81 | 109 | 142.1 | 173 | 467 | 238.4 | 0.146 | 0.006 |
| ff_hot_wcs | 128 | 123.4 | 63 | 47 | 140 | 270.1 | 296.5 | 232 | 135.9 | 0.228 | 0.033 |
| sf_low | 204 | 191 | 70 | 66.4 | 110 | 213.7 | 213 | 379 | 176.6 | 0.197 | 0.006 |
| fs_low | 194 | 199.2 | 77.5 | 62.5 | 136 | 175.5 | 222.7 | 435 | 206.1 | 0.192 | 0.005 |

Every row of the func bench is met: close_gap is 124.9 ps or more (ss_hot), reconnect_gap 159 ps
or more (ff_hot), the function error 0.423 mV at most (ss_cold) and the kept sample 0.043 mV at
most (ff_hot). Against the timing plan, the bypass turns off 114 to 240 ps after clk falls
(ff_cold_high, ss_hot), the TG 63 to 80 ps after the bypass, hold turns on 109 ps or more after the
TG (ss_hot_bcs), hold turns off 120 to 245 ps after clk rises, the bypass turns on 471 ps or more
after hold off and the TG 112.3 ps or more after the bypass (ff_cold_high).

Against the schematic driver with its wire estimates (clock driver note, "Whole circuit"),
close_gap at ss_hot falls from 162 ps to 124.9 ps, and the TG's gap after the bypass grows from 55
to 60 ps to 63 to 80 ps. Two drawings before this one missed the plan on the extraction, by the
bypass-off edge (262.5 ps at ss_hot) and then by hold off (257 ps at ss_hot and ss_hot_bcs); the
failure notes "Bypass off past 250 ps on the first drawing" and "Hold off past 250 ps on the
drawing" give the fixes. `signoff sim signoff/goush.toml func --corner tt` runs with both
extractions as well and gives the tt row above (err_mv 0.204 mV).

Each run took 67 to 80 CPU-s, 0.40 CPU-s per simulated ns (`python3 -m measure.run_cost` on the
run folder, 8 cores of an AMD EPYC), so the drawn driver's extraction makes every bench that holds
the driver slower than with its schematic.
