Design review findings
======================

The plan was reviewed before any design work (R1 to R7, S1), and the first circuit was reviewed on
its schematic (F1 to F6). The tables keep each finding, what was done about it, the test or run that
covers it, and its state now. Figures are from the schematic unless marked extracted. They come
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
     - Met on the schematic. TG resistance 27 to 33 ohm over the span at ss_cold.
   * - R2
     - The bypass NMOS has no overdrive at VM at ss_cold.
     - high
     - The bypass gate is bootstrapped from z. VM at or below 0.6 V at ss_cold, bypass resistance at
       most 90 ohm there.
     - ``make switches``; pm_track and func at ss_cold.
     - Met on the schematic. VM 0.50 V and bypass 80 ohm at ss_cold; see ``doc/design_runs.md``.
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
     - C2 about 1 pF and 0.45 pF more at z. The PMOS source's gm is 0.57 of the input device's
       (7.8 and 13.7 mS at tt), a little above the plan's half.
     - ``make noise`` at 27 C and 85 C, in track and in hold, with the largest shares.
     - Estimate only: 114 uV in hold and 81 uV frozen in track at 85 C (tt). The noise row needs
       the model, which is not built; it stands in the open items.
   * - R5
     - The SFDR budget left out the amplifier's square law under the tracking current.
     - medium
     - Amplifier term budgeted; amplifier at 1.2 mA.
     - sfdr at every corner with hd2_db and hd3_db; ``make sfdr-slow``.
     - Met on the schematic, 53.7 dB worst (ss_hot), HD2 dominant. At 4.69 MHz HD2 falls by 21 dB
       (tt) and 27 dB (ss_hot), between the TG's 20 dB and the amplifier's 40 dB per decade.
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
     - Met; the sample moves by under 0.04 mV.

Changes since the review
------------------------

These changes to the plan were made during design and have had no independent review yet:

- The NMOS cascode of the amplifier is regulated by a local booster, because a plain cascode on
  this kit gives 46 to 50 dB. The bias port vcn is gone.
- C1 is 1.5 pF and the amplifier takes 1.2 mA, to hold step settling at ss_hot.
- The ADC's switch edges are fixed relative to clk (closes 0.65 ns after it falls, opens 0.45 ns
  after it rises), and the bypass and TG close only after it opens.
- The clock driver delays the TG's edges by about 120 ps after the bypass's at tt, because the
  bootstraps add 35 to 140 ps to the edges of the switches that they drive.
