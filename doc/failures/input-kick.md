# Input kick at the TG's turn-off

The func bench prints kick_mv, the largest step of vin away from its 50 ohm source between clk
falling and the ADC's switch closing. The first circuit kicked vin by 107 to 203 mV there. XMreset
of the TG bootstrap, gated by track_b, pulled the bottom plate to vss while XMtrack still tied it to
vin, so vin was shorted to vss for a few tens of ps.

The bootstraps now take their reset from hold, which rises only after the TG is off. This left
80 mV at tt and 111 mV at ff_hot with the inverter-chain clock, and 108 mV (tt) to 142 mV (ff_hot)
with the ramp-timed clock, whose track_b edge is faster. The remaining kick has a second cause.
When the gate is pulled down, XMpass still conducts, because pass_gate sits on the bottom plate
through XMfollow and a PMOS with its gate at vdd stays on while the top plate is more than a
threshold above vdd. The top plate falls with the gate, the boost capacitor takes the bottom plate
down with it (to -0.16 V at tt), and XMtrack, still on, draws that charge from vin.

Scratch runs of the func deck at tt and ff_hot gave these turn-off kicks:

| Change | tt (mV) | ff_hot (mV) |
|---|---|---|
| none (reset on hold) | 108 | 143 |
| XMrelease 8 um instead of 3.2 um | 91 | 117 |
| XMdischarge 10 um instead of 20 um | 73 | 95 |
| TG bootstrap on out instead of vin | 49 | 64 |
| XMrelease 8 um and bootstrap on out | 53 | 69 |

Fix: the TG bootstrap follows out. The charge that the falling top plate draws now comes from
out, where the hold loop returns it through C1. An 8 um XMrelease was tried with it and gave no
further cut (53 mV at tt, 69 mV at ff_hot), while it slowed the bootstrap's turn-on from 88 to
110 ps at tt and to 212 ps at ss_cold (bootstrap bench), so XMrelease stays at 3.2 um. A slower
XMdischarge was left out because both bootstraps share the cell and it would slow the bypass's
turn-off, which is the sampling edge. The kick over the four corners and the crossings is in the
design runs note.

The top plate still falls with the gate for part of the edge, so the bottom plate is still pulled
down while XMtrack conducts, but its charge no longer comes from the input. The kick at the TG's
turn-on (170 to 190 mV at tt and ff_hot in the same scratch runs) is the charge that out and C2
take from the input to acquire the new level, and is not counted in kick_mv.
