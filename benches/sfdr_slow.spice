* GOUSH low-frequency SFDR testbench

.include goush_bench.spice

* 3 cycles in 64 samples, the coherent frequency nearest a tenth of the main one
vsig vin_source 0 sin(0.55 0.175 4.6875meg)

.include sfdr_run.spice
