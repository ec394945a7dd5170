* run cost

* Simulated time and the analysis's CPU time, read for the CI budget. Neither line has the form of
* a figure.
.control
let simulated_ns = time[length(time) - 1] * 1e9
echo "# simulated_ns $&simulated_ns"
rusage time
.endc
