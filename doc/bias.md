# Bias mirror

`goush_bias` turns the 50 uA bench reference into the two gate biases of the amplifier's PMOS load.
The reference flows in the diode xmr, whose gate and drain are iref, and iref is vbp, the gate of
the amplifier's current source xm4, of the booster's load and of the clock driver's ramp mirrors.
xmc copies 25 uA, the NMOS mirror xmn1 and xmn2 turns it round, and the diode xmcp takes the
result. Its gate and drain are vcp, the gate of the PMOS cascode xm3. Both lines are decoupled to
vdd (0.6 pF on iref, 1.9 pF on vcp), since z kicks vcp through xm3 in hold (failure note on the slow
tail from the cascode bias).

| Instance | Device | W / L (um), fingers | Role |
|---|---|---|---|
| xmr | sg13_lv_pmos | 16 / 1, 2 | Reference diode, iref (vbp) |
| xmc | sg13_lv_pmos | 8 / 1, 1 | 25 uA copy |
| xmn1 | sg13_lv_nmos | 4 / 1, 1 | Diode of the copy |
| xmn2 | sg13_lv_nmos | 32 / 1, 4 | 200 uA (ss_hot) to 239 uA (ff_hot) |
| xmcp | sg13_lv_pmos | 12 / 0.5, 1 | Cascode gate diode, vcp |
| xcd | cap_cmim | 20 x 20 | iref to vdd |
| xcdc | cap_cmim | 36 x 36 | vcp to vdd |

## Headroom share

vbp sets the amplifier's current and vcp sets how the headroom above z is shared between xm4 and
xm3, because the PMOS source sits one VSG of xm3 above vcp. At ss_hot, with z at VM + 0.08 V, the
two devices have 0.52 V between them and need 0.28 V (xm4) and 0.20 V (xm3) to stay in saturation
(the model's vdss), so only about 40 mV is left to share. A vcp 20 mV off takes one of them out.
The mirror ratio and xmcp are sized so that the two margins are nearly equal at ss_hot (16.0 mV and
23.9 mV). xmn2 runs with vcp only 0.19 V above vss at ss_hot, so its current depends on its finger
width as much as on its total width (failure note on the redrawn vcp mirror).

## Row on the bias alone

signoff/goush_bias.toml holds one project row, load_saturation. The amplifier needs its gain of
55 dB or more over z's hold range, VM - 0.12 V to VM + 0.08 V, and that gain rests on the output
resistance of the PMOS load, which falls steeply once either device leaves saturation. The row
therefore asks that |VDS| - |VDSAT| of xm4 and of xm3 stays at 0 mV or more over the whole range at
every corner. A positive margin is not asked for, because the 40 mV at ss_hot leaves no room for
one on both devices.

The bias bench (benches/bias.spice) holds the drawn bias's extraction and spice/goush_amplifier.spice
itself as its load. A source between the amplifier's output and input holds z at VM plus a shift,
and six operating points step the shift from -0.12 V to +0.08 V. The deck writes |VDS| and the
model's vdss of xm4 and xm3 at each point, and measure/bias.py prints the least margin of each device
and of both (margin_mv, the row's figure). A log that shows a transient operating point voids the
run, since ngspice falls back to one silently when .op fails.

| Corner | xm4 margin (mV) | xm3 margin (mV) | margin_mv | xm4 VDS at VM (V) |
|---|---|---|---|---|
| tt | 48.3 | 186.2 | 48.3 | 0.300 |
| ss_cold | 35.2 | 53.9 | 35.2 | 0.254 |
| ss_hot | 16.0 | 23.9 | 16.0 | 0.300 |
| ff_hot | 59.2 | 333.5 | 59.2 | 0.336 |

These are from `signoff run signoff/goush_bias.toml -j 2` on the extracted bias. Every margin is
worst at z = VM + 0.08 V. The schematic gives the same figures within 0.01 mV.

## Broken bias

A broken mirror fails the row. The planted fault of the configuration
(tests/faults/layout_bias_half_mirror.patch) draws only one half of xmn2 and reads -88.3 mV at
ss_hot on its extraction. The other cases below are copies of the schematic with one change, run
with `signoff sim signoff/goush_bias.toml bias --schematic` at the four corners. A device left out
of the drawing is caught by LVS as well.

| Change | margin_mv, worst corner (ss_hot) | Device out of saturation |
|---|---|---|
| xmr missing | far below 0 (xm4 in triode) | xm4 and xm3 |
| xmc missing | -281.1 | xm4 |
| xmn1 missing | -96.4 | xm3 |
| xmn2 missing | -281.4 | xm4 |
| xmcp missing | -131.7 | xm3 |
| xmn2 halved | -88.3 | xm4 |
| xmn2 doubled | -57.3 | xm3 |
| xmc doubled | -39.5 | xm3 |
| xmr halved | -76.4 | xm4 and xm3 |

## Commands

    signoff run signoff/goush_bias.toml -j 2
    signoff sim signoff/goush_bias.toml bias --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 2 --out build/work_bias/sch_all
