* goush

.include goush_core.spice
.include goush_bias.spice
.include goush_clock.spice

.subckt goush vin out outb clk iref vdd vss
xclock clk track track_b bypass bypass_b hold iref vdd vss goush_clock
xbias iref vcp vdd vss goush_bias
xcore vin out outb track track_b bypass bypass_b hold iref vcp vdd vss goush_core

* WIRES BETWEEN THE LEAVES
* Estimates for the benches that simulate the leaves one by one (signoff/goush.toml): each net's
* capacitance in the macro's extraction less its capacitance in the three leaves' own extractions,
* the route figures that scripts/macro_wiring_report.py printed (`make layout-doc`) at 015ee62,
* where layout/goush.tcl was first drawn, typed as a load to vss. They carry no coupling; the
* macro's own configuration simulates its extraction, coupling and all. vcp, out and outb gain
* under 0.2 fF and get none.
xwire_track track vss cparasitic c=1.1f
xwire_track_b track_b vss cparasitic c=1.2f
xwire_bypass bypass vss cparasitic c=6.4f
xwire_bypass_b bypass_b vss cparasitic c=5.9f
xwire_hold hold vss cparasitic c=0.9f
xwire_iref iref vss cparasitic c=21.7f
xwire_clk clk vss cparasitic c=2.1f
xwire_vin vin vss cparasitic c=2.6f
.ends goush
