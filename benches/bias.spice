* GOUSH bias testbench

.include ../spice/goush_amplifier.spice
.include ../spice/goush_bias.spice

.param shift=0

vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg
xbias iref vcp vdd 0 goush_bias

* The amplifier itself loads vbp and vcp. The source holds z (out) at shift from its input, which
* then sits at VM.
xamplifier in out iref vcp vdd 0 goush_amplifier
vshift out in {shift}

.control
* z in hold moves from VM - 0.12 V to VM + 0.08 V. At each point the PMOS source (xm4) and its
* cascode (xm3) are read with their saturation voltages from the model.
shell rm -f bias.txt
foreach offset -0.12 -0.08 -0.04 0 0.04 0.08
  alterparam shift=$offset
  reset
  op
  let source_vds = v(vdd) - v(xamplifier.xstage.source)
  let source_vdsat = abs(@n.xamplifier.xstage.xm4.nsg13_lv_pmos[vdss])
  let cascode_vds = v(xamplifier.xstage.source) - v(out)
  let cascode_vdsat = abs(@n.xamplifier.xstage.xm3.nsg13_lv_pmos[vdss])
  echo "$offset $&source_vds $&source_vdsat $&cascode_vds $&cascode_vdsat" >> bias.txt
  echo "# simulated_ns 0"
  rusage time
  destroy all
end
.endc
