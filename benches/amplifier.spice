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
save v(in) v(out) i(vdd)
foreach offset -0.1 0 0.1
  alterparam shift=$offset
  reset
  op
  let vm = v(in)
  let vout = v(out)
  let current_ua = -i(vdd) * 1e6
  print vm vout current_ua
  ac dec 20 1k 100g
  let gain = db(v(out))
  meas ac gain_db find gain at=1k
  meas ac ugb when gain=0
  let ugb_mhz = ugb / 1e6
  print ugb_mhz
  destroy all
end
.endc
