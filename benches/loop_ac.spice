* GOUSH loop-gain AC testbench

* Small-signal loop gain of the Miller loop in hold and of the bypass loop in track, from .ac with
* double injection at the loop bench's break point, between the amplifier's output (za) and the
* network's node z (zb). The network and amplifier are schematics with the drawn core's wiring
* typed in, as in the loop bench.
*
* An AC analysis needs a DC point, so the switch controls are static bench sources, not the clock
* driver's pulses, and the deck uses these bench-side DC paths:
* - In hold, y and out float. 1e9 H inductors tie y to z and out to vin. They are open from
*   100 Hz up, where the sweep starts (1e12 H gives the same curve there). z then rests at VM.
*   hold_shift moves it by a source in series with that inductor, to reach the hold point of
*   another bench. The loop bench holds z 0.04 to 0.07 V above VM, and the func and step benches
*   end their holds with z from VM - 0.039 V to VM + 0.135 V.
* - In track, the bootstrapped gates have no DC point of their own and settle near vdd. A
*   transient in the clock driver's order measures the voltage that each boost capacitor holds in
*   track, and a source behind a 1e9 H inductor keeps it across the capacitor for the AC runs.
*   These branches are opened by a 1e15 ohm resistor in hold and in the transient, where the
*   capacitors charge through their own switches.

.include ../spice/goush_network.spice
.include ../spice/goush_amplifier.spice
.include ../spice/goush_bias.spice

.param state=0 vac=0 iac=0 keep=1e15 charge_tg=0 charge_bypass=0 hold_shift=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg

* SWITCH CONTROLS
* Static at state (0 hold, 1 track) for .op and .ac. The transient follows the loop bench's order
* up to its last track phase.
vbypass bypass_source 0 dc {vdd*state} pwl(0 {vdd} 1n {vdd} 1.04n 0 6.6n 0 6.64n {vdd})
vbypass_b bypass_b_source 0 dc {vdd*(1-state)} pwl(0 0 1n 0 1.04n {vdd} 6.6n {vdd} 6.64n 0)
vtrack track_source 0 dc {vdd*state} pwl(0 {vdd} 1.1n {vdd} 1.14n 0 6.7n 0 6.74n {vdd})
vtrack_b track_b_source 0 dc {vdd*(1-state)} pwl(0 0 1.1n 0 1.14n {vdd} 6.7n {vdd} 6.74n 0)
vhold hold_source 0 dc {vdd*(1-state)} pwl(0 0 1.2n 0 1.24n {vdd} 6.2n {vdd} 6.24n 0)
rbypass bypass_source bypass 50
rbypass_b bypass_b_source bypass_b 50
rtrack track_source track 50
rtrack_b track_b_source track_b 50
rhold hold_source hold 50
vsig vin_source 0 0.55
rvin vin_source vin 50

* CIRCUIT
xbias iref vcp vdd 0 goush_bias
xnetwork vin out outb y zb gate_tg gate_bypass track track_b bypass bypass_b hold vdd 0 goush_network
xstage y za boostb cascode iref vcp vdd 0 goush_amplifier_stage
xbooster cascode boostb iref vdd 0 goush_amplifier_booster

* CORE WIRING
* As in the loop bench, from the drawn core's extraction.
xwire_y y 0 cparasitic c=22.8f
xwire_z zb 0 cparasitic c=94.9f
xwire_out out 0 cparasitic c=35.1f
xwire_y_out y out cparasitic c=9.4f
xwire_z_out zb out cparasitic c=13.5f
xwire_cascode cascode 0 cparasitic c=48.2f
xwire_boost boostb 0 cparasitic c=39.8f

* DC PATHS
* The shift source sits on the y side. On the z side it stopped the transient at ff_hot with
* 'timestep too small'.
lisland island_shift zb 1e9
vshift island_shift y {hold_shift}
lout out vin 1e9
vcharge_tg xnetwork.xboot_tg.top charge_tg_coil {charge_tg}
lcharge_tg charge_tg_coil charge_tg_open 1e9
rcharge_tg charge_tg_open xnetwork.xboot_tg.bottom {keep}
vcharge_bypass xnetwork.xboot_bypass.top charge_bypass_coil {charge_bypass}
lcharge_bypass charge_bypass_coil charge_bypass_open 1e9
rcharge_bypass charge_bypass_open xnetwork.xboot_bypass.bottom {keep}

* PROBE
vx za zb dc 0 ac {vac}
iinject 0 inject dc 0 ac {iac}
vinject inject zb 0

* ADC INPUT
* Closed in hold, open in track and through the transient.
vadcn adc_n_source 0 {(vdd+1)*(1-state)-0.5}
vadcp adc_p_source 0 {vdd+0.5-(vdd+1)*(1-state)}
radcn adc_n_source adc_n 50
radcp adc_p_source adc_p 50
xadc_n out adc_n adc_top 0 sg13_lv_nmos w=2u l=0.13u ng=1
xadc_p out adc_p adc_top vdd sg13_lv_pmos w=2u l=0.13u ng=1
xadc_c1 adc_top outb cap_cmim w=10u l=10u
xadc_c2 adc_top outb cap_cmim w=10u l=10u
xadc_w1 adc_top 0 cparasitic c=10f
xadc_w2 outb 0 cparasitic c=10f

.control
save v(za) v(zb) i(vx) i(vinject) v(xnetwork.xboot_tg.top) v(xnetwork.xboot_tg.bottom) v(xnetwork.xboot_bypass.top) v(xnetwork.xboot_bypass.bottom)
set wr_singlescale

* HOLD
alterparam state=0
alterparam keep=1e15
alterparam vac=1
alterparam iac=0
reset
ac dec 20 100 10g
wrdata loop_ac_hold_v.txt v(za) v(zb) i(vx) i(vinject)
destroy all
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 10g
wrdata loop_ac_hold_i.txt v(za) v(zb) i(vx) i(vinject)
destroy all

* BOOST CHARGE IN TRACK
* A failed measurement would leave the gates unboosted, so the track runs are skipped and their
* missing files fail the post script. The bypass shorts the shift in track, so it is taken out.
alterparam state=1
alterparam hold_shift=0
alterparam iac=0
reset
tran 5p 11n
let charge_tg_wave = v(xnetwork.xboot_tg.top) - v(xnetwork.xboot_tg.bottom)
let charge_bypass_wave = v(xnetwork.xboot_bypass.top) - v(xnetwork.xboot_bypass.bottom)
let charge_tg_end = 0
let charge_bypass_end = 0
meas tran charge_tg_end find charge_tg_wave at=11n
meas tran charge_bypass_end find charge_bypass_wave at=11n
if charge_tg_end gt 0.5 and charge_bypass_end gt 0.5
  alterparam charge_tg=$&charge_tg_end
  alterparam charge_bypass=$&charge_bypass_end
  set charged
end
destroy all

* TRACK
if $?charged
  alterparam keep=1
  alterparam vac=1
  reset
  ac dec 20 100 10g
  wrdata loop_ac_track_v.txt v(za) v(zb) i(vx) i(vinject)
  destroy all
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 20 100 10g
  wrdata loop_ac_track_i.txt v(za) v(zb) i(vx) i(vinject)
  destroy all
else
  echo error: the boost capacitors hold less than 0.5 V in track
end
.endc
