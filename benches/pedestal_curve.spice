* GOUSH pedestal curve testbench

* The pedestal bench without its edge-order rule, so that the same curve can be drawn for a copy
* that samples on the TG.

.include goush_bench.spice
.include pedestal_input.spice
.include pedestal_run.spice

.control
let e_valid = vector(periods) * 0 + 1
.endc

.include pedestal_read.spice
