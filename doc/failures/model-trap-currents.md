# Model blocks under trapezoidal integration

The whole-circuit benches moved to trapezoidal integration with 100 ps steps between edges and a
truncation error of 3/7 of the default, which needs a third of the Newton iterations of gear at
5 ps. The same setting in the model's TG and bypass decks took the model's 4096-sample SFDR at tt
from 61.7 dB to 44.7 dB and its SNDR from 58.4 dB to 41.2 dB (`signoff sim signoff/goush.toml
model --corner tt,ss_cold`, extracted core), while noise_uv did not move.

Cause: the TG deck takes the TG's resistance from the current into the source that holds out, and
its charge from the integral of that current. Trapezoidal integration leaves a point-to-point
ringing in capacitor currents, so the TG's resistance and charge at each level came out wrong and
the model's track lag and pedestal followed them.

Fix: the two block decks keep the configuration's gear, with 100 ps steps between edges and a
seventh of the default truncation error. The whole-circuit benches read voltages, and the power
bench an average current, which the ringing does not move.
