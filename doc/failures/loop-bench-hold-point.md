# Loop bench held z above its hold range

The loop bench's hold state ended with z 0.157 V (tt), 0.155 V (ss_cold), 0.142 V (ss_hot) and
0.140 V (ff_hot) above VM, where the DC loop gain at ss_hot is 44.0 dB. On the extracted core the
func and step benches end every hold with z between VM - 0.039 V and VM + 0.135 V, so the bench
read pm_hold at a point that the circuit does not reach.

A scratch copy of the bench that saved y, z, out, outb and the ADC capacitor's top plate showed the
cause. The ADC's capacitor had no previous sample. Its switch closed only in the last hold, and
until then both plates floated at the operating point's 0.07 V and 0 V. Closing the switch then
drew 0.3 pF times 0.49 V, about 148 fC, from out, and z rose from VM + 0.054 V to VM + 0.157 V at
tt. In operation the capacitor holds the sample of the hold before, and the charge is at most
about 105 fC either way.

Fix: the ADC's switch is closed in the bench's first hold too, at the same offset from the
bypass-off edge as in the last one, and opens between hold off and bypass on. The capacitor then
holds the first hold's sample. A parameter input_step moves the input between the two holds, so
the bench holds z at either end of its range with a full-scale step. With the input held at
0.55 V, z now ends 0.041 to 0.072 V above VM, inside the range, and the bench prints that offset
(hold_z_mv).
