* model block: bypass charge and Miller hold capacitance

* The TG is held open and out is fed at the level through 1 Mohm, whose time constant with out is
* microseconds, so the hold loop is closed from the bypass edge on. The first run gives the charge
* that the bypass leaves on the island. The second adds a known charge on out, and the change of
* out at the read point gives the hold capacitance of equation (2). The pulse is centred 70 ps
* after the bypass edge, about where the TG's charge lands. The read point is 100 ps before clk
* rises, where the pedestal bench reads out.

.param level=0.55 q_inject=0 t_inject=16.3n

* TIME STEP
* Gear as configured, with 100 ps steps between edges and a seventh of the default truncation
* error. The whole-circuit benches' trapezoidal integration rings in the currents that this deck
* integrates.
.options trtol=1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg

* CLOCK
vclk clock_source 0 pulse({vdd} 0 6n 100p 100p 4.9n 10n)
rclk clock_source clk 50

* CIRCUIT
xclock clk track_clock track_b_clock bypass bypass_b hold iref vdd 0 goush_clock
xbias iref vcp vdd 0 goush_bias
vtrack track 0 0
vtrack_b track_b 0 {vdd}
vsig vin_source 0 {level}
rvin vin_source vin 50
rout vin_source out 1meg
xcore vin out outb track track_b bypass bypass_b hold iref vcp vdd 0 goush_core
voutb outb 0 0
iinject 0 out pulse(0 {q_inject/90p} {t_inject} 10p 10p 80p 1)

.control
save v(xcore.y) v(xcore.z) v(xcore.gate_bypass) v(out) v(hold) v(clk) v(vdd) i(voutb)
echo "# run t_read t_bypass_on t_bypass_off y_ref out_ref y_read out_read z_read q_hold" > bypass.txt
foreach run 0 1
  if $run eq 1
    alterparam q_inject=-50f
    alterparam t_inject=$inject_time
    reset
  end
  tran 5p 21.6n 0 100p
  let drive_bypass = v(xcore.gate_bypass) - v(xcore.z)
  meas tran bypass_on when drive_bypass=0.35 rise=1 td=11n
  meas tran bypass_off when drive_bypass=0.35 fall=1 td=16n
  meas tran hold_off when v(hold)=0.35 fall=1 td=21n
  let clk_level = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran clk_rise when v(clk)=$&clk_level rise=1 td=20n
  let t_read = clk_rise - 100p
  let t_hold_end = hold_off + 300p
  meas tran y_ref find v(xcore.y) at=16n
  meas tran out_ref find v(out) at=16n
  meas tran y_read find v(xcore.y) at=$&t_read
  meas tran out_read find v(out) at=$&t_read
  meas tran z_read find v(xcore.z) at=$&t_read
  meas tran q_hold integ i(voutb) from=$&t_read to=$&t_hold_end
  echo "$run $&t_read $&bypass_on $&bypass_off $&y_ref $&out_ref $&y_read $&out_read $&z_read $&q_hold" >> bypass.txt
  let t_start = bypass_off + 20p
  set inject_time = "$&t_start"
  destroy all
end
.endc
