* edges

* Switch edges of the periods first_period to first_period+periods-1, into edges.txt and the
* vectors e_NAME. A period is one hold phase and the track phase after it. Each switch is taken as
* off where its gate drive crosses 0.35 V, so a bootstrapped gate is read against its source. The
* TG's PMOS is read at the top of the span (0.725 V), where it conducts longest.
* e_valid is 0 for a period whose edges are out of order. Benches read their samples at
* e_valid*(time + 1) - 1, which is -1 s there, so the measure fails and the run is void.
.control

* GATE DRIVES
let vsupply = v(vdd)[length(v(vdd)) - 1]
let clk_level = vsupply / 2
let drive_bypass = v(xdut.xcore.gate_bypass) - v(xdut.xcore.z)
let drive_tg_n = v(xdut.xcore.gate_tg) - v(vin)
let drive_tg_p = 0.725 - v(xdut.track_b)
let drive_hold = v(xdut.hold)
let drive_adc = v(adc_n) - v(out)

* ONE PERIOD AT A TIME
let e_clk_fall = vector(periods)
let e_bypass_off = vector(periods)
let e_tg_off_n = vector(periods)
let e_tg_off_p = vector(periods)
let e_hold_on = vector(periods)
let e_adc_close = vector(periods)
let e_clk_rise = vector(periods)
let e_hold_off = vector(periods)
let e_adc_open = vector(periods)
let e_bypass_on = vector(periods)
let e_tg_on_n = vector(periods)
let e_tg_on_p = vector(periods)
let e_valid = vector(periods)
echo "# period name time" > edges.txt
let index = 0
while index < periods
  let fall_count = first_period + index + 1
  meas tran clk_fall when v(clk)=$&clk_level fall=$&fall_count
  meas tran bypass_off when drive_bypass=0.35 fall=1 td=$&clk_fall
  meas tran tg_off_n when drive_tg_n=0.35 fall=1 td=$&clk_fall
  meas tran tg_off_p when drive_tg_p=0.35 fall=1 td=$&clk_fall
  meas tran hold_on when drive_hold=0.35 rise=1 td=$&clk_fall
  meas tran adc_close when drive_adc=0.35 rise=1 td=$&clk_fall
  meas tran clk_rise when v(clk)=$&clk_level rise=1 td=$&clk_fall
  meas tran hold_off when drive_hold=0.35 fall=1 td=$&clk_rise
  meas tran adc_open when drive_adc=0.35 fall=1 td=$&clk_rise
  meas tran bypass_on when drive_bypass=0.35 rise=1 td=$&clk_rise
  meas tran tg_on_n when drive_tg_n=0.35 rise=1 td=$&clk_rise
  meas tran tg_on_p when drive_tg_p=0.35 rise=1 td=$&clk_rise
  let period = first_period + index
  echo "$&period clk_fall $&clk_fall" >> edges.txt
  echo "$&period bypass_off $&bypass_off" >> edges.txt
  echo "$&period tg_off_n $&tg_off_n" >> edges.txt
  echo "$&period tg_off_p $&tg_off_p" >> edges.txt
  echo "$&period hold_on $&hold_on" >> edges.txt
  echo "$&period adc_close $&adc_close" >> edges.txt
  echo "$&period clk_rise $&clk_rise" >> edges.txt
  echo "$&period hold_off $&hold_off" >> edges.txt
  echo "$&period adc_open $&adc_open" >> edges.txt
  echo "$&period bypass_on $&bypass_on" >> edges.txt
  echo "$&period tg_on_n $&tg_on_n" >> edges.txt
  echo "$&period tg_on_p $&tg_on_p" >> edges.txt
  let e_clk_fall[index] = clk_fall
  let e_bypass_off[index] = bypass_off
  let e_tg_off_n[index] = tg_off_n
  let e_tg_off_p[index] = tg_off_p
  let e_hold_on[index] = hold_on
  let e_adc_close[index] = adc_close
  let e_clk_rise[index] = clk_rise
  let e_hold_off[index] = hold_off
  let e_adc_open[index] = adc_open
  let e_bypass_on[index] = bypass_on
  let e_tg_on_n[index] = tg_on_n
  let e_tg_on_p[index] = tg_on_p
  let hold_order = (bypass_off gt clk_fall) * (tg_off_n gt bypass_off) * (tg_off_p gt bypass_off)
  let hold_order = hold_order * (hold_on gt tg_off_n) * (hold_on gt tg_off_p) * (adc_close gt hold_on)
  let track_order = (hold_off gt clk_rise) * (adc_open gt hold_off) * (bypass_on gt adc_open)
  let track_order = track_order * (tg_on_n gt bypass_on) * (tg_on_p gt bypass_on)
  let e_valid[index] = hold_order * track_order
  let index = index + 1
end
.endc
