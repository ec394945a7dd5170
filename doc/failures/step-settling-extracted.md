# Step settling on the extracted core

With the core's extraction in place of its schematic, the step bench reads 0.858 mV at ss_hot
against the limit of 0.68 mV, where the schematic with its wire estimates read 0.643 mV. The other
corners read 0.496 mV (tt), 0.586 mV (ss_cold) and 0.613 mV (ff_hot)
(`signoff sim signoff/goush.toml step --corner tt,ss_cold,ss_hot,ff_hot`, extracted core).

The extraction puts 129 fF on z, where the schematic estimated 40 fF, and 30 fF on y (10 fF
estimated). About 60 fF of z is C1's own bottom plate and its edge, and 39 fF the metal of the
fingers of m3 and m2, so routing cannot bring z near its budget of 50 fF.

No layout change fixed this on its own. The row needed the amplifier's gain and settling margin of
finding F3 (0.45 mV or less on the schematic).

Fix: the amplifier was resized for headroom (amplifier note), redrawn at the new sizes with
staggered contacts, and the island's coupling to z was taken from 3.4 fF to 0.3 fF (failure note on
island to z coupling). The extracted step reads 0.217 mV (tt), 0.460 mV (ss_cold), 0.416 mV
(ss_hot) and 0.248 mV (ff_hot) (`signoff sim signoff/goush.toml step --corner
tt,ss_cold,ss_hot,ff_hot`).
