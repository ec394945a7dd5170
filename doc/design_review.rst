Design review findings
======================

The plan was reviewed before any design work (R1 to R7, S1), the first circuit was reviewed on its
schematic (F1 to F6), and the drawn core and the model were reviewed as landed, with the plan of
the whole macro (G1 to G6, M1 to M5). The tables keep each finding, what was done about it, the
test or run that covers it, and its state now. Figures are from the schematic unless marked
extracted. They come
from ``signoff run`` of the commit or from the design runs recorded in the design runs note
(doc/design_runs.md), which names the command behind each.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State now
   * - R1
     - A TG with gates at the rails is off near mid-span at ss_cold (VTN plus abs(VTP) above the
       supply).
     - high
     - The TG's NMOS gate is bootstrapped (goush_bootstrap); the PMOS stays with its gate at vss.
     - ``make switches`` at tt and ss_cold; func and sfdr at every corner.
     - Met on the schematic. TG resistance 26 to 31 ohm over the span at ss_cold.
   * - R2
     - The bypass NMOS has no overdrive at VM at ss_cold.
     - high
     - The bypass gate is bootstrapped from z. VM at or below 0.6 V at ss_cold, bypass resistance at
       most 90 ohm there.
     - ``make switches``; pm_track and func at ss_cold.
     - Met on the schematic. VM 0.545 V and bypass 75 ohm at ss_cold (design runs).
   * - R3
     - Nothing tells a track-and-hold from a wire.
     - high
     - The func input jumps 1 ns into each hold, and the held sample must be the level before the
       jump. Every bench that reads held samples measures the bypass, TG, hold and ADC edges and
       voids the run on a missing or reordered edge.
     - func at every corner; planted fault ``tg_clock_inverted`` must fail function_tt.
     - Met; the fault is caught.
   * - R4
     - The noise budget was short (208 uV against 200 uV).
     - high
     - C2 about 1 pF and 0.45 pF more at z. The PMOS source's gm is at most 0.4 of the input
       device's.
     - ``make noise`` at 27 C and 85 C, in track and in hold, with the largest shares; the noise
       row at tt, ss_hot and ff_hot (model bench, .noise of the extracted core in each state).
     - Met, as an estimate from .noise: 132 uV worst at ff_hot, 85 C (model bench). The planted
       fault ``layout_c2_two_units`` (C2 of two units) reads 260 uV at ff_hot and fails the row.
   * - R5
     - The SFDR budget left out the amplifier's square law under the tracking current.
     - medium
     - Amplifier term budgeted; amplifier at 1.2 mA.
     - sfdr at every corner with hd2_db and hd3_db; ``make sfdr-slow``.
     - Met on the extracted core, 55.4 dB worst (ss_hot), HD2 dominant. At 4.69 MHz HD2 falls by 25 dB
       (tt) and 26 dB (ss_hot) on the schematic, between the TG's 20 dB and the amplifier's 40 dB
       per decade.
   * - R6
     - Acquisition was not budgeted, and a TG closing before the bypass drives z to a rail.
     - medium
     - Acquisition budgeted. The bypass closes before the TG at the end of hold.
     - func at every corner; the edge order in every bench (track_gap_ps).
     - Met.
   * - R7
     - The bench's ADC switch may not conduct at ss_cold, and a reading at out hides it.
     - medium
     - The ADC switch's gates swing 0.5 V beyond the rails; step and func read across the
       capacitor, with out printed beside it.
     - step at every corner; the measurement's tests with a capacitor that never charges.
     - Met; the tests fail such a capacitor.
   * - S1
     - The TG reconnects out while the ADC's switch is still closed. outb floats at 0 V, is pulled
       below ground, and the hold switch leaks the ADC's sample away unseen.
     - high
     - The ADC's switch opens 0.45 ns after clk rises, and the bypass and the TG reconnect only
       after it (the clock driver holds the bypass off for at least 600 ps). func reads the ADC
       capacitor again late in the next track phase.
     - The edge check (adc_open before bypass_on); the project's row adc_sample_kept on func.kept_mv.
     - Met; the sample moves by 0.041 mV at most (extracted, ff_hot).

Review of the first circuit
---------------------------

The first whole circuit was reviewed on its schematic at the four corners and nine crossings. The
review also read the changes made since the plan's review (the regulated NMOS cascode, C1 of
1.5 pF with 1.2 mA, the ADC's fixed edges and the delayed track edges), which closes the open item
for them. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State now
   * - F1
     - The inverter-chain clock's delays follow corner and supply. At ff, 1.32 V, -40 C the bypass
       turned on 25 ps after the ADC's switch opened, and at ss_hot hold rose 22 ps before the
       ADC's switch closed.
     - high
     - The TG, hold and bypass-on edges are timed by capacitor ramps discharged by currents
       mirrored from iref, so each delay is close to C dV / I. The clock takes the reference on
       its new port vbp.
     - Project rows close_gap and reconnect_gap (100 ps or more, every corner) on func; the gaps
       printed by every bench with edges; func at ss_hot and ff_cold_high with the ADC's edges
       50 ps earlier and later (design runs).
     - Met on the schematic. close_gap 136 ps (ss_hot) and reconnect_gap 156 ps (ff_hot) at
       worst over the corners, 141.1 ps (ss_hot_bcs) and 171 ps (ff_cold_high) over the
       crossings, 132.4 ps and 157 ps on the extracted core. With the ADC's edges moved 50 ps both
       gaps stay positive (85.7 ps at least), the function error moves by 0.011 mV at most and the
       sample is kept within 0.027 mV.
   * - F2
     - The ADC's sample carries 0.82 to 1.13 mV of level-dependent error that only func sees.
     - medium
     - The pedestal rows stay on out. The pedestal bench prints the ADC's sample, its offset and the
       interface error (change of sample minus out across the span). The hold switch stays 6 um.
     - pedestal at every corner (interface_mv); ``make hold-share`` with a charge-free hold switch;
       outb's capacitance from the extraction.
     - Interface error 0.38 to 0.72 mV on the schematic (ss_cold, ff_hot). The hold
       switch's share is -0.02 to -0.32 mV (charge-free hold switch, design runs). outb's wiring
       is 2.7 fF on the extracted core.
   * - F3
     - The amplifier runs out of headroom at the slow corners, 37 to 38 dB over z's hold range, and
       step_settling read 0.643 mV at ss_hot.
     - medium
     - The amplifier is resized for headroom (xm1 320/0.13 um, xm2 480/0.13 um, xm3 624/0.5 um,
       xm4 560/1.5 um), and the booster sits in its own subcircuit at 100 uA.
     - The amplifier bench over VM - 0.12 V to VM + 0.08 V (gain_min_db) at every corner and
       crossing; step at every corner and crossing; step on the extracted core.
     - Met on the schematic. gain_min_db 57.7 dB or more (ss_hot), step_settling 0.389 mV at ss_hot
       and 0.436 mV (ss_hot_bcs) over the crossings. On the extracted core 0.460 mV
       (ss_cold) against the row's 0.68 mV.
   * - F4
     - XMreset pulls the TG bootstrap's bottom plate down while XMtrack still conducts, so vin dips
       by 107 to 203 mV at the TG's turn-off.
     - medium
     - XMreset takes its gate from hold, after the TG is off. The TG bootstrap follows out, so the
       charge drawn while its top plate falls with the gate comes from the held side.
     - kick_mv of func at every corner.
     - The kick is 28 to 64 mV over the corners and 29 to 79 mV (ff_cold_high) over the crossings
       on the schematic, 26 to 57 mV on the extracted core. The top plate still falls with the gate
       while XMtrack conducts (input kick note in doc/failures).
   * - F5
     - The switch gates sit 1.77 to 1.86 V above the body for the whole track phase. In the clock
       driver hold_delay overshot vdd, with 1.59 V across xhold_delay_n at ff_hot.
     - medium
     - In the ramp-timed clock no terminal pair exceeds vdd + 0.1 V (a floating stack of the track
       detector got 96 fF to vss). The gate-to-body case is stated in the bootstrap note.
     - The stress bench (worst terminal pair, substrate pairs apart) at tt, ff_hot and
       ff_cold_high; the bootstrap bench at every corner.
     - Met in the clock driver: 1.42 V at most at 1.32 V (ff_cold_high). Network 1.39 V without
       the substrate pairs, 1.89 V gate-bulk of the TG's NMOS, stated in the bootstrap note.
   * - F6
     - loop.py read only the first unity crossing and gave no gain margin; stale comments and notes;
       an absolute kit path in the bootstrap bench; copied decks.
     - low
     - loop.py refuses more than one unity crossing and prints the gain margin and the lowest
       bin's gain under its own name. The notes and comments are brought up to date, the bootstrap
       bench has transistor inverters, and sfdr_slow and pedestal_curve share their bodies.
     - The loop measurement's tests (a second crossing, a gain margin).
     - Met.

Review of the drawn core and the model
--------------------------------------

GOUSH was reviewed as landed, with the core drawn and extracted into every bench, the model and the
datasheet done, and both configurations at SIGNOFF PASS. The plan for the whole macro was reviewed
with it (M1 to M5). Items that only the drawn macro can close stay open here, and their parts stand
in signoff/pending as clock_layout, bias_layout and macro at the time; the drawn clock driver and bias
closed the first two, and the drawn macro the third.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State now
   * - G1
     - The ADC window rests on wiring that is not drawn. With 3 to 5 fF on each inner node of the
       clock driver and 10 fF more on each output, close_gap fell from 132 ps to 71 ps at ss_hot
       (func, extracted core).
     - high
     - Ramps of 0.45 mA, 1.0 mA and 0.5 mA by ratio (bypass, track, hold), strong detectors and
       gates on the hold-on path, and a wiring budget for every node of the driver (clock note).
       The driver is then drawn and the window judged on the macro (M2, M3).
     - ``make clock-wiring`` (func at the four corners and six crossings, extracted core, with
       and without 5 fF on every inner node and 10 fF more on each output); ``make
       clock-sensitivity``; close_gap and reconnect_gap in CI.
     - Met with the driver as a schematic: with the added wiring close_gap is 122.9 ps or more
       (ss_hot) and reconnect_gap 167 ps or more (ff_hot) at every corner and crossing. On the
       drawn driver's extraction close_gap is 124.9 ps or more (ss_hot, 142.1 ps at ss_hot_bcs) and
       reconnect_gap 159 ps or more (ff_hot) at every corner and crossing (design runs). Closed on
       the macro's extraction: close_gap 124.7 ps or more (ss_hot) and reconnect_gap 162 ps or more
       (ff_hot) at the four corners, rows of signoff/goush_macro.toml (layout note, "Window on the
       macro's extraction").
   * - G2
     - CI took 3,204 s of wall time and 16,190 s of user CPU on 8 cores, twice its aim.
     - high
     - Trapezoidal integration with 100 ps steps between edges in the whole-circuit benches, the
       model bench's whole-circuit pedestal run only at tt, and both configurations side by side
       (M1).
     - The wall and CPU time of each fresh-clone run (README); the CPU table per bench and the
       before-and-after table of the time step (design runs).
     - Met: the last fresh-clone run took 1,162 s of wall time and 6,562 s of user CPU on 8
       cores (README).
   * - G3
     - Power is 2.25 mW at tt but 2.55 mW at ff_hot, and the datasheet gave only the typical figure.
     - medium
     - The power bench runs at every corner through the project row power_corners, which is
       printed and gates nothing (the specification's row binds at tt). The datasheet gives min,
       typ and max.
     - power at every corner in CI.
     - Printed at every corner: 2.34 mW at tt, where the row binds and is met, and 2.01 to
       2.69 mW over the corners. ff_hot reads 2.69 mW, above 2.5 mW where no row binds. The
       datasheet gives min, typ and max.
   * - G4
     - SFDR is bounded by HD2, which the datasheet did not explain.
     - medium
     - None in the single-ended IP. The datasheet states the two terms of HD2 and what a higher
       SFDR costs in current or capacitance. A differential pair of cores cancels HD2
       (differential_iq in the open items).
     - sfdr with hd2_db and hd3_db at every corner; ``make sfdr-slow``.
     - Stated in the datasheet. 55.5 dB at ss_hot, HD2 dominant at every corner, so the stretch row
       (60 dB) stays missed.
   * - G5
     - signoff labels every row of signoff/goush.toml "met on the schematic" though its benches
       simulate the extracted core.
     - low
     - The README and the datasheet say that the label follows the configuration's kind, and name
       the netlist of each figure from the runs' cells.spice.
     - The cells.spice header of each run ("goush_core, extracted by Magic").
     - Done.
   * - G6
     - Smaller points: the loop-gain figure started at 30 MHz and hid the DC gain; goush_bootstrap
       lacked the title line and commented with '$'; the sfdr_slow bench sat under the planted
       faults; the TG's PMOS turns off 47 to 86 ps before its NMOS against the plan's 15 ps.
     - low
     - The loop_ac design deck gives the loop gain from 100 Hz by .ac and the figure draws it
       under the loop bench's points; the bootstrap has its title line and ';' comments;
       sfdr_slow is among the design benches; the clock note states the TG skew.
     - The figure's own run (``make loop-figure``); the clock note's func table.
     - Done. DC loop gain 55.4 dB in hold and 66.6 dB in track at tt (loop_ac, schematic with
       extracted wiring). TG skew 39 to 79 ps with the new driver, which no row reads.
   * - M1
     - The CPU budget could not hold: the 44 pedestal runs, the sfdr runs and the model runs alone
       were well over 10,000 CPU-s, and the configurations ran one after the other.
     - high
     - 12,000 CPU-s in all and 10 CPU-minutes a run, kept from CPU seconds per simulated ns of
       each bench; the model's whole-circuit pedestal only at tt, so its planted fault reruns
       block decks only; the configurations side by side.
     - The CPU table per bench (design runs, read from the CI run's folder by ``make run-cost``);
       the before-and-after table of the time step.
     - Met: 6,453 CPU-s of simulation in all, the longest run 213 s (sfdr), no run near
       10 CPU-minutes (design runs, CPU table).
   * - M2
     - The ADC window is never judged on the macro's extraction, whose coupling between the
       leaves the typed capacitances to vss leave out.
     - high
     - close_gap, reconnect_gap and adc_sample_kept become project rows of signoff/goush_macro.toml
       too, from the same func runs.
     - func on the macro's extraction at every corner (signoff/goush_macro.toml in CI).
     - Closed: the macro's configuration judges function, close_gap, reconnect_gap and
       adc_sample_kept on its extraction at the four corners. close_gap is 124.7 ps (ss_hot) and
       reconnect_gap 162 ps (ff_hot) at worst, within 5 ps of the leaves joined by typed loads
       (layout note, "Window on the macro's extraction").
   * - M3
     - The ramp rule alone leaves close_gap open at ss_hot. The gate stages on the hold path
       carried most of the 61 ps lost in G1.
     - high
     - Every node on the hold-on and bypass-on paths gets a wiring budget from a sensitivity run,
       and the window holds with 5 fF on every inner node at once. The window is shown on the drawn
       driver's own extraction before the macro's floorplan is fixed.
     - ``make clock-sensitivity`` (clock bench, ss_hot and ff_hot); ``make clock-wiring``.
     - Budget and design run done: no node moves hold on by more than 1.78 ps per fF (the hold
       ramp) at ss_hot, and the single-node shifts add up to 39.5 ps against 39.7 ps with every
       load at once. The window holds on the drawn driver's own extraction at ss_hot (124.9 ps)
       and ss, 1.08 V, 85 C with best-case passives (142.1 ps), though most nodes carry more wiring
       than the budget (clock_wiring_budget in signoff/pending). Three attempts at the budget
       are recorded, none kept (failure note "Clock driver drawn over its wiring budget"). The
       window also holds on the macro's extraction (M2). Closed with the budget open, as listed.
   * - M4
     - The bypass ramp ran 50 uA, so 1 fF moved its edge by 13 ps, and coupling from clock_b or
       hold into it turned the bypass on 26 ps earlier per fF at ff_hot.
     - medium
     - Each ramp runs 0.33 mA or more, and lines that switch during a ramp couple 0.5 fF or less
       into it, with a vss shield.
     - ``make clock-sensitivity``; the extracted coupling into each ramp node in the layout note
       once the driver is drawn.
     - Closed. Ramps at 0.37 to 0.78 mA measured mid-ramp, 1.75, 1.12 and 1.78 ps per fF at
       ss_hot. The drawn driver couples 0.13 fF at most from clk, clock_b or hold into a ramp node
       and 0.39 fF from clock_b into the track tail (layout note).
   * - M5
     - The 25 fF budget of each clock line was already spent inside the core.
     - medium
     - The budget counts wiring outside the core, 10 fF or less a line, which is the load that the
       window was measured with.
     - Each line's wiring from the macro's extraction in the layout note
       (scripts/macro_wiring_report.py, ``make layout-doc``).
     - Closed: the joins add 0.9 to 6.4 fF to each clock line (bypass the most), and vbp and vcp
       couple 0.68 fF at most to a clock line (vbp to clk) in the macro's extraction (layout note,
       "Wiring of the joins").

Review of the CI and clock work
-------------------------------

GOUSH was reviewed after the clock driver was made robust to its wiring and CI was sped up, with a
fresh-clone run of main at 9449b66 on a slower machine beside the landed run (H1 to H3).

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State now
   * - H1
     - CI's budget in CPU seconds depends on the machine: the same commit took 6,562 and 13,408
       CPU-s on two machines with the same figures, and a 2-core machine of the slower kind would
       need about 115 minutes, before the drawn leaves add their extraction.
     - high
     - The budget is a ratio on one machine, at most 80 % of main at 9449b66. The pedestal bench
       reads settled levels in 183 ns instead of 233 ns (failure note on the bias's start-up), and
       tg_opens_first is aimed at function_tt, one run at tt instead of four pedestal runs.
     - Both fresh-clone CPU tables from this machine and the pedestal bench's before-and-after
       table with its settled reference (design runs, "CI's cost").
     - Not met: CI took 7,720 s of user CPU against 8,470 s for 9449b66 on the same machine (91 %),
       and repeated runs of one commit differ by 6 to 11 %. On a second machine the clock driver
       and bias drawn took 111 % of 9449b66, and with the macro's configuration 139 % to 168 %
       run after run, while the same loop deck slowed by up to 38 % between those runs. Run side
       by side with 9449b66 on the same cores, CI with the macro took 109 %. Five other attempts did not
       keep the figures (design runs, "CI's cost on one machine"), and the item stands in
       signoff/pending as ci_cpu_budget. The wall time is 1,284 s with the macro (H).
   * - H2
     - In the loop bench's hold state z ended 0.14 to 0.16 V above VM, outside the range that the
       circuit reaches, so pm_hold was read at a point of lower gain.
     - medium
     - The bench's ADC capacitor holds a previous sample, so hold ends where the circuit holds
       (failure note on the loop bench's hold point). The amplifier note gives the DC loop gain
       and pm_hold at both ends of z's real hold range.
     - pm_hold at every corner in CI; loop_ac and the loop bench at both ends of the range
       (amplifier note).
     - Met for pm_hold: 84.7 deg or more over the range. z holds between VM - 0.039 V and
       VM + 0.135 V on the extracted core, and the DC loop gain there is 55.3 dB at tt but 47.3 to
       53.1 dB at the other corners, below the plan's 55 dB, which is written down in the
       amplifier note and moves no row.
   * - H3
     - With the design run's wiring the bypass turned off 251 ps after clk fell at ss_hot, past the
       plan's 250 ps, and the CPU table merged the two configurations' pedestal runs.
     - low
     - The drawn driver keeps the bypass-off edge inside the plan; the CPU table keeps each
       configuration apart.
     - func on the drawn driver's extraction (clock note); ``make run-cost``.
     - Met: on the drawn driver's extraction the bypass turns off 240 ps after clk falls at ss_hot
       and 114 ps at ff_cold_high, and hold off 120 to 245 ps after clk rises (func at the four
       corners and six crossings, design runs). ``make run-cost`` prints one row per configuration
       and bench.
   * - H4
     - The datasheet left out the ADC switch's gate drive, and gave start-up and ratings figures
       of steady operation without that condition.
     - medium
     - Datasheet text narrowed; no circuit change.
     - None; documents only.
     - Met in the datasheet.
