# Gain error from the bench's ADC switch

The first func run read 2.3 mV, most of it a gain error of 0.6 %. The bench's ADC switch (10 um NMOS
and PMOS with fixed gate levels) dumps a charge that grows with the signal when it opens, and the
bottom plate's parasitic (the hold switch's junction and wiring, about 45 fF) turns part of it into
a change of the voltage across the floating capacitor.

Fix: the bench's ADC switch is 2 um NMOS and PMOS (about 270 ohm, 80 ps with 0.3 pF) and the hold
switch 6 um. func fell to 0.3 mV at tt. A real ADC with a bootstrapped switch would inject a charge
that does not depend on the signal.
