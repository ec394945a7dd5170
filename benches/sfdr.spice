* GOUSH SFDR testbench

.include goush_bench.spice

* 31 cycles in 64 samples
vsig vin_source 0 sin(0.55 0.175 48.4375meg)

.include sfdr_run.spice
