* GOUSH switch testbench

* TG resistance at seven input levels, bypass resistance at VM, VM, and the gate-source voltage of
* each bootstrapped switch, in a track phase that follows one hold phase. The controls come from
* bench sources in the clock driver's order.

.include ../spice/goush_network.spice
.include ../spice/goush_amplifier.spice
.include ../spice/goush_bias.spice

.param level=0.55 probe=100u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg

* SWITCH CONTROLS
vbypass bypass_source 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 6.6n 0 6.64n {vdd})
vbypass_b bypass_b_source 0 pwl(0 0 1n 0 1.04n {vdd} 6.6n {vdd} 6.64n 0)
vtrack track_source 0 pwl(0 {vdd} 1.1n {vdd} 1.14n 0 6.7n 0 6.74n {vdd})
vtrack_b track_b_source 0 pwl(0 0 1.1n 0 1.14n {vdd} 6.7n {vdd} 6.74n 0)
vhold hold_source 0 pwl(0 0 1.2n 0 1.24n {vdd} 6.2n {vdd} 6.24n 0)
rbypass bypass_source bypass 50
rbypass_b bypass_b_source bypass_b 50
rtrack track_source track 50
rtrack_b track_b_source track_b 50
rhold hold_source hold 50
vsig vin_source 0 {level}
rvin vin_source vin 50

* CIRCUIT
xbias iref vcp vdd 0 goush_bias
xnetwork vin out outb y z gate_tg gate_bypass track track_b bypass bypass_b hold vdd 0 goush_network
xamplifier y z iref vcp vdd 0 goush_amplifier
xadc_c1 out 0 cap_cmim w=10u l=10u
xadc_c2 out 0 cap_cmim w=10u l=10u

* PROBE CURRENTS
* 100 uA into out from 10 ns, and into the island from 14 ns, each read 3 ns later.
iout 0 out pwl(0 0 10n 0 10.1n {probe})
iisland 0 y pwl(0 0 14n 0 14.1n {probe})

.control
save v(vin) v(out) v(y) v(z) v(gate_tg) v(gate_bypass)
let index = 1
foreach value 0.375 0.433 0.492 0.55 0.608 0.667 0.725
  alterparam level=$value
  reset
  tran 5p 18n
  let across_tg = v(out) - v(vin)
  let across_bypass = v(y) - v(z)
  let drive_tg = v(gate_tg) - v(vin)
  let drive_bypass = v(gate_bypass) - v(z)
  meas tran tg_before find across_tg at=9.9n
  meas tran tg_after find across_tg at=13n
  meas tran bypass_before find across_bypass at=13.9n
  meas tran bypass_after find across_bypass at=17n
  meas tran vm find v(z) at=9.9n
  meas tran vgs_tg find drive_tg at=9.9n
  meas tran vgs_bypass find drive_bypass at=9.9n
  let r_tg_ohm = (tg_after - tg_before) / 100u
  let r_bypass_ohm = (bypass_after - bypass_before) / 100u
  echo "level_$&index = $value"
  echo "r_tg_ohm_$&index = $&r_tg_ohm"
  echo "r_bypass_ohm_$&index = $&r_bypass_ohm"
  echo "vgs_tg_$&index = $&vgs_tg"
  echo "vgs_bypass_$&index = $&vgs_bypass"
  echo "vm_$&index = $&vm"
  let index = index + 1
  destroy all
end
.endc
