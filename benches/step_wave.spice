* GOUSH step waveform testbench

* The step bench as it is, plus the waveforms for the datasheet figure. The row bench stays
* untouched, so its figures and this run's step.txt agree.
.include step.spice

.control

* WINDOW
* From clk falling in period 2 to 1 ns after clk rises in period 4, so the whole hold phase of
* the step up can be compared with the settled one after it.
let wave_start = e_clk_fall[0]
let wave_stop = e_clk_rise[2] + 1n
let first = mean(time lt wave_start) * length(time)
let last = mean(time le wave_stop) * length(time) - 1
let wave_time = time[first,last]
let wave_clk = v(clk)[first,last]
let wave_out = v(out)[first,last]
let wave_adc = v(adc_top)[first,last] - v(outb)[first,last]

* WAVEFORM FILE
* wrdata writes a whole plot's scale, so the window gets a plot of its own. The bench's single
* transient is plot tran1.
setplot new
let time = tran1.wave_time
let clk = tran1.wave_clk
let out = tran1.wave_out
let adc = tran1.wave_adc
setscale time
set wr_singlescale
wrdata step_wave.txt clk out adc
.endc
