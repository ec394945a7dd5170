# TG PMOS turning off before the bypass

With the first clock driver, the edge check voided every run at tt and ss_hot because the TG's PMOS
turned off 5 ps before the bypass. The bypass and the TG's NMOS are switched through their
bootstraps, which add 35 to 75 ps to the turn-off edge, while the PMOS switches on track_b itself.

Fix: two inverters more in the track path of the clock driver, so that track and track_b follow
bypass by about 120 ps at tt. The PMOS edge is read where its gate crosses 0.375 V, the point at
which it stops conducting at the top of the span; at the bottom of the span it hardly conducts, and
a gate-source threshold there was crossed by small dips of the input.
