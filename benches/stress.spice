* GOUSH terminal-stress testbench

.include goush_bench.spice

* Full-scale input, so that the bootstrapped nodes reach both ends of the span
vsig vin_source 0 sin(0.55 0.175 48.4375meg)

* Every node voltage from the third period on, for the worst voltage between two terminals of
* each transistor. The expanded netlist gives the post each transistor's terminals.
.control
set filetype=ascii
tran 5p 51n 21n
linearize
write stress.raw
listing e > listing.txt
.endc
