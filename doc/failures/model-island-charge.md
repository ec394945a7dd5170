# Model offset short by 0.6 mV, from reading the island with the loop open

The first model read the bypass's charge on the island with out held at the input by an ideal
source, so the amplifier ran open-loop after the bypass edge and y stayed about 6 mV below VM. Its
pedestal curve sat 0.38 mV below the transistors' at tt (offset kept), against the 0.15 mV of the
agreement row. The whole circuit with y back at VM holds 0.7 fC more on the island than the
open-loop reading gave, although both readings use the same small-signal island capacitance.

Fix: the bypass block holds the TG open and feeds out through 1 Mohm, so the hold loop closes after
the bypass edge exactly as in the circuit, and the island's charge is read at the read point. The
same run with 50 fC put on out gives the gain that equation (2) needs there (592 at tt, against a
DC gain of 2147), since the booster and the bias are still recovering. With the charge that the TG
carries onto out before it opens (27.6 fC at tt), the model agrees to 0.095 mV at tt.
