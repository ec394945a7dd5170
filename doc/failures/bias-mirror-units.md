# PMOS source out of saturation after the vcp mirror was redrawn

The first drawing of the bias redrew xmn2 as eight 4 um fingers, the unit of xmn1, for a
common-centroid row of equal units. The bias bench then read -4.0 mV at ss_hot, with xm4's VDS
0.281 V against its 0.281 V saturation voltage and xm3 keeping 45.6 mV. With vcp only 0.2 V above
vss, the eight narrow units gave 181 uA instead of the 200 uA of the four 8 um fingers, and vcp rose
by 25 mV, which moved the headroom from xm4 to xm3. Their margins at ss_hot share only about 40 mV.

Narrowing xmcp from 12 um to 10.5 um brought the margins back (16.8 mV and 23.0 mV), but the diode's
lower current at the cold corner raised the step error at ss_cold from 0.459 mV to 0.507 mV
(extracted core, step bench).

Fix: xmn2 keeps its four 8 um fingers and xmcp its 12 um. xmn2 is drawn in two halves of two
fingers with xmn1 between them, which is still common-centroid, and the extracted bias reads as the
schematic (16.0 mV at ss_hot).
