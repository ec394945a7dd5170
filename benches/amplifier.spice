* GOUSH amplifier open-loop testbench

.include ../spice/goush_amplifier.spice
.include ../spice/goush_bias.spice

.param shift=0

vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg
xbias iref vcp vdd 0 goush_bias
xamplifier in out iref vcp vdd 0 goush_amplifier

* The inductor closes the loop at DC only, and shift moves the output by that much from VM.
lfeedback out shifted 1meg
vshift shifted in {shift}
cinject in inject 1
vinject inject 0 dc 0 ac 1
xload out 0 cap_cmim w=31.6u l=31.6u

.control
* z in hold moves from VM - 0.12 V to VM + 0.08 V (the ADC's and the TG's charge), so the gain is
* read over that range and the least of it is the figure.
save v(in) v(out) i(vdd)
set gain_min = 1000
foreach offset -0.12 -0.08 -0.04 0 0.04 0.08
  alterparam shift=$offset
  reset
  op
  let vout = v(out)
  let current_ua = -i(vdd) * 1e6
  if $offset eq 0
    let vm = v(in)
    set vm_value = "$&vm"
    print current_ua
  end
  print vout
  ac dec 20 1k 100g
  let gain = db(v(out))
  meas ac gain_db find gain at=1k
  meas ac ugb when gain=0
  let ugb_mhz = ugb / 1e6
  print ugb_mhz
  if gain_db lt $gain_min
    set gain_min = "$&gain_db"
  end
  destroy all
end
echo "vm = $vm_value"
echo "gain_min_db = $gain_min"
.endc
