* model block: TG charge and resistance against level

* The clock driver runs one hold and one track phase, and the TG turns off at the second falling
* edge of clk. y and z are held at VM, and out is held at the level by an ideal source, so the
* charge that reaches that source at the TG's turn-off is the TG's own, and no loop answers it.
* The input sits 1 mV above the level, so the current before the edge gives the TG's resistance.
* A last run at mid-span frees y and z: between the bypass edge and the TG's turn-off the TG holds
* out while the island's step drives the amplifier, and y and z at the TG's turn-off give the
* charge that the TG carries onto out in that gap.

.param level=0.55 vm=0.46 hold_ohms=1m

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
xclock clk track track_b bypass bypass_b hold iref vdd 0 goush_clock
xbias iref vcp vdd 0 goush_bias
vsig vin_source 0 {level+1m}
rvin vin_source vin 50
xcore vin out outb track track_b bypass bypass_b hold iref vcp vdd 0 goush_core

* HELD NODES
vout out 0 {level}
voutb outb 0 0
ry xcore.y held_y {hold_ohms}
vy held_y 0 {vm}
rz xcore.z held_z {hold_ohms}
vz held_z 0 {vm}

.control
save v(xcore.gate_tg) i(vout) v(xcore.y) v(xcore.z)
echo "# level q_tg r_tg t_tg_off" > tg.txt
foreach value 0.375 0.433333 0.491667 0.55 0.608333 0.666667 0.725
  alterparam level=$value
  reset
  tran 5p 17n 0 100p
  let gate_level = $value + 0.35
  meas tran current find i(vout) at=16n
  meas tran t_tg_off when v(xcore.gate_tg)=$&gate_level fall=1 td=16n
  meas tran charge integ i(vout) from=16n to=17n
  let q_tg = charge - current * (t_tg_off - 16n)
  let r_tg = 1m / current - 50
  echo "$value $&q_tg $&r_tg $&t_tg_off" >> tg.txt
  destroy all
end

* GAP AT MID-SPAN
alterparam level=0.55
alterparam hold_ohms=1e12
reset
tran 5p 17n 0 100p
meas tran t_tg_off when v(xcore.gate_tg)=0.9 fall=1 td=16n
meas tran y_ref find v(xcore.y) at=16n
meas tran z_ref find v(xcore.z) at=16n
meas tran y_off find v(xcore.y) at=$&t_tg_off
meas tran z_off find v(xcore.z) at=$&t_tg_off
echo "# t_tg_off y_ref z_ref y_off z_off" > gap.txt
echo "$&t_tg_off $&y_ref $&z_ref $&y_off $&z_off" >> gap.txt
.endc
