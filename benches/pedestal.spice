* GOUSH pedestal testbench

.include goush_bench.spice
.include pedestal_input.spice
.include pedestal_run.spice
.include pedestal_read.spice
