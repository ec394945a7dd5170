# Input feedthrough on the first extraction

On the first extraction of the core, the function bench read 0.98 mV (tt) to 1.19 mV (ff_hot)
against 0.68 mV, and the pedestal change rose from 0.03 mV to 0.37 mV (ff_hot). The pedestal and
function benches step the input at the clk rise, before the hold switch and the ADC's switch open.
The TG's eight fingers put 7.6 fF of metal1 between vin and out (drain and source stripes 0.25 um
apart over 52 um), and that passed the step into out before the loop could take it back. Taking the
caps on out out of the extracted netlist brought the function error back to 0.145 mV at tt, as on
the schematic.

Fix: the TG is drawn with staggered contacts, drains on one half of each finger and sources on
the other, which leaves 0.8 fF. The function error is now 0.167 mV to 0.557 mV and the pedestal
change 0.041 mV to 0.063 mV on the extraction. The price is about 2 ohm more on the TG, an
estimate, since the extraction is C only.
