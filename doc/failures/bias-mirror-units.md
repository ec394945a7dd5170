# PMOS source out of saturation after the vcp mirror was redrawn

The bias bench read -4.0 mV at ss_hot on the first drawing, with xm4's VDS 0.281 V against its
0.281 V saturation voltage and xm3 keeping 45.6 mV. xmn2 had been redrawn as eight 4 um fingers,
the unit of xmn1, for the common-centroid row. With vcp only 0.2 V above vss, the eight units
gave 181 uA instead of the 200 uA of the four 8 um fingers, and vcp rose by 25 mV. That moved the
headroom from xm4 to xm3, whose margins at ss_hot share only about 40 mV.

Fix: xmcp narrowed from 12 um to 10.5 um, which brings vcp back to 0.193 V at ss_hot. The margins
are now 16.8 mV (xm4) and 23.0 mV (xm3) there, as with the first schematic.
