* The cells of bench step
* goush_core, extracted by Magic
.subckt goush_core vin out
.ends
* goush_clock
* goush_bias
