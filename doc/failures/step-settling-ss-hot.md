# Step settling at ss_hot

With C1 = 1.2 pF and 1 mA in the amplifier, the step bench read 0.78 mV at ss_hot. Most of it is
static. The ADC capacitor moves z by up to 90 mV, and the amplifier's gain at VM plus or minus 0.1 V
is only 47 dB there, which leaves (C_y/C2) dz/A on the held output.

Attempts, each with the four-corner step, func and sfdr runs:
- C1 = 1.8 pF: step 0.59 mV at ss_hot, but SFDR fell to 50.4 dB there, since the tracking current
  grows with C1.
- C1 = 1.5 pF and 1.2 mA (adopted): step 0.62 mV at ss_hot with ideal pulse sources standing in
  for the clock driver, 0.60 mV with the transistor clock driver, and 0.643 mV once the bypass was
  widened to 14 um; SFDR 53.7 dB.

The row is met with 37 uV to spare at ss_hot, which leaves little room for the extracted layout.

Later fix: the review of the first circuit traced the thin margin to the amplifier's headroom at
the slow corners (finding F3). The amplifier was resized so that its gain stays at 57.7 dB or more
over z's hold range, and step_settling reads 0.389 mV at ss_hot on the schematic and 0.416 mV on
the extracted core.
