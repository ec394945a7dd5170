* GOUSH noise testbench

* Small-signal noise in each state, for the noise estimate. The network and amplifier are
* instantiated apart so that inductors can give the floating nodes of the hold state a DC point
* that the noise band does not see. In track the bootstrapped gates have no DC operating point;
* their devices settle near vdd, so the bypass and TG resistances are higher here than in a
* clocked run. Their kT/C noise does not depend on the resistance.

.include ../spice/goush_network.spice
.include ../spice/goush_amplifier.spice
.include ../spice/goush_bias.spice

.param state=0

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
vsig vin_source 0 dc 0.55 ac 0
rvin vin_source vin 50

* CIRCUIT
xbias iref vcp vdd 0 goush_bias
xnetwork vin out outb y z gate_tg gate_bypass track track_b bypass bypass_b hold vdd 0 goush_network
xamplifier y z iref vcp vdd 0 goush_amplifier
lisland z y 1k
lout out vin 1k

* CORE WIRING
* The network and amplifier schematics carry no wire estimates since the core is drawn. These are
* the wiring capacitances of y, z and out in the drawn core's extraction, as printed by
* scripts/extraction_report.py (make layout-doc): y 32.2 fF, z 108.4 fF and out 58.0 fF, of which
* 9.4 fF lie between y and out and 13.5 fF between z and out.
xwire_y y 0 cparasitic c=22.8f
xwire_z z 0 cparasitic c=94.9f
xwire_out out 0 cparasitic c=35.1f
xwire_y_out y out cparasitic c=9.4f
xwire_z_out z out cparasitic c=13.5f

* ADC INPUT
vadcn adc_n 0 {(vdd+1)*(1-state)-0.5}
vadcp adc_p 0 {vdd+0.5-(vdd+1)*(1-state)}
xadc_n out adc_n adc_top 0 sg13_lv_nmos w=2u l=0.13u ng=1
xadc_p out adc_p adc_top vdd sg13_lv_pmos w=2u l=0.13u ng=1
xadc_c1 adc_top outb cap_cmim w=10u l=10u
xadc_c2 adc_top outb cap_cmim w=10u l=10u

.control
* The hold state is read at out. In track the island's charge is frozen, so v(y,out) is read there.
* ngspice's integrated shares of the PSP devices do not add up to the total, so the densities are
* written out and integrated by the post.
set filetype=ascii
foreach state_value 0 1
  alterparam state=$state_value
  reset
  if $state_value eq 0
    set mode = hold
    noise v(out) vsig dec 20 100k 100g 1
  else
    set mode = track
    noise v(y,out) vsig dec 20 100k 100g 1
  end
  let total = noise2.onoise_total * 1e6
  echo "ngspice_total_{$mode}_uv = $&total"
  setplot noise1
  write noise_{$mode}.txt
  destroy all
end
.endc
