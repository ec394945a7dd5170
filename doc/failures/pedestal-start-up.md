# Pedestal bench read during the bias's start-up

The pedestal bench read 0.109 mV at ss_cold on the extracted core, while a bench that holds each
level for four periods after fourteen settling periods reads 0.020 mV there and 0.013 mV at tt.
Two effects of the bench, not of the circuit's static pedestal, made up most of the figure.

- The bias settles from the operating point over about ten periods at ss_cold. vbp carries the gate
  of the amplifier's PMOS source (560 um by 1.5 um) from the 50 uA reference diode. In a scratch
  run that read every period, vcp rose by 3.0 mV and vbp moved by 1.2 mV before settling over the
  first ten periods at ss_cold, and out rose by 0.30 mV, its distance from the final value shrinking
  to about 0.6 each period. At tt out moved by 4 uV. The old bench read its first level in the fifth
  period, 0.11 mV below the others.
- The input steps to the next level as clk rises, while hold is still on, and out was read 100 ps
  before the hold switch opens, which is after that step begins. Part of that step reaches the held
  out, about +27 uV for the 58 mV step at tt, at every level but the last. That
  alone gave 0.03 mV of change at tt.

Fix: the bench settles for ten periods two steps below the span and one period a step below it,
then holds each of the seven levels for one period, so every level follows the same two 58 mV
steps. What is left of those steps at the read moves the offset by about 0.05 mV and is the same at
every level within 2 uV. out is read 100 ps before clk rises, ahead of the next step. The bench now
reads 0.015 mV at tt and 0.019 mV at ss_cold, against 0.013 and 0.020 mV from the long bench, in
183 ns instead of 233 ns (design runs, "CI's cost").
