* model block: noise of the core in hold and in track

* Small-signal noise of the drawn core in each state, with static controls. The inductors give
* the floating nodes of the hold state a DC point that the noise band does not see. In hold, out
* is read with the ADC capacitor on it. In track, frozen is the error that the island's charge
* leaves on out once the loop has restored y, out - (c_island / c2) y, so its noise is the noise
* frozen at the bypass edge. The bootstrapped gates have no DC point here and settle near vdd,
* which changes their resistance but not their kT/C noise.

.param state=0 level=0.55 island_ratio=1.4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg

* STATE
* state=0 is hold, state=1 is track.
vbypass bypass 0 {vdd*state}
vbypass_b bypass_b 0 {vdd*(1-state)}
vtrack track 0 {vdd*state}
vtrack_b track_b 0 {vdd*(1-state)}
vhold hold 0 {vdd*(1-state)}
vsig vin_source 0 dc {level} ac 0
rvin vin_source vin 50

* CIRCUIT
xbias iref vcp vdd 0 goush_bias
xcore vin out outb track track_b bypass bypass_b hold iref vcp vdd 0 goush_core
lisland xcore.z xcore.y 1e9
lout out vin 1e9
bfrozen frozen 0 v=v(out)-{island_ratio}*v(xcore.y)

* ADC INPUT
vadcn adc_n 0 {(vdd+1)*(1-state)-0.5}
vadcp adc_p 0 {vdd+0.5-(vdd+1)*(1-state)}
xadc_n out adc_n adc_top 0 sg13_lv_nmos w=2u l=0.13u ng=1
xadc_p out adc_p adc_top vdd sg13_lv_pmos w=2u l=0.13u ng=1
xadc_c1 adc_top outb cap_cmim w=10u l=10u
xadc_c2 adc_top outb cap_cmim w=10u l=10u

.control
set filetype=ascii
foreach state_value 0 1
  alterparam state=$state_value
  reset
  if $state_value eq 0
    set mode = hold
    noise v(out) vsig dec 20 100k 100g 1
  else
    set mode = track
    noise v(frozen) vsig dec 20 100k 100g 1
  end
  setplot noise1
  write noise_{$mode}.txt
  destroy all
end
.endc
