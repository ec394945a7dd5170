# Amplifier gain at the ends of z's range

The first amplifier (input 120 um by 0.3 um, cascode 120 um by 0.2 um, 25 uA booster of 24 um by
1 um, PMOS cascode 312 um by 0.5 um) gave 63.9 dB at VM at tt but only 45.0 to 47.2 dB at VM - 0.1 V
at ss_cold, ss_hot and ff_hot, and 47.7 dB at VM + 0.1 V at ss_hot (amplifier bench). The step
bench read 0.665 mV at ss_hot against a limit of 0.68 mV.

The stack did not fit in 1.08 V. The booster held the input drain at 0.27 V at ss_hot, so the
cascode kept 0.07 V when z sat 0.12 V below VM and ran in triode. VM was lowest at ff_hot (0.36 V),
which put the same squeeze on the NMOS side there. At the top of the range the PMOS source and its
cascode need about 0.28 V and 0.25 V at ss_hot, and z at VM + 0.08 V left 0.54 V to vdd. The
booster's PMOS load also ran in triode at ss_cold, where the boost node sat within 0.12 V of vdd,
which cut the booster's gain to about 5.

Fix, all in the amplifier and the cascode gate bias:
- The input device is 320 um by 0.13 um. Short devices have higher thresholds on this kit, so VM
  rises to 0.37 V at ff_hot while the gm grows to 19 to 23 mS and the input capacitance grows by
  only 65 fF.
- The NMOS cascode is 480 um by 0.13 um, which lowers both its saturation voltage and the boost
  node.
- The booster input is 192 um by 0.5 um, which sets the input drain at 0.15 V (ff_hot) to 0.33 V
  (ss_cold).
- The PMOS cascode is 624 um by 0.5 um and the source 560 um by 1.5 um, and the cascode gate bias
  moved up so that the source keeps 0.25 to 0.34 V.

The least gain over VM - 0.12 V to VM + 0.08 V is now 57.7 dB (ss_hot and ff, 1.08 V, 85 C).
