# Hold gap that grew at the slow corners

The first cuts of this driver kept the early-tripping hold detector of the first driver and sized it
up to a 16 um PMOS against a 1 um NMOS. With the hold ramp at 0.5 mA the hold gap was 112 ps at
ff_hot and 141 ps at ss_hot (scratch copies of the func deck, schematic core), so hold came about
30 ps later at ss_hot than a hold gap of 112 ps at ff_hot needs, and close_gap lost as much.

Cause: a detector with a weak NMOS trips close to vdd - |VTP|. At ff and 1.32 V that is far above
mid-supply, so the detector's output crossed vdd/2 2 ps after the ramp did, against 59 ps at ss_hot,
where |VTP| is larger and the detector's PMOS turns on slowly on the ramp. The gate stages
after it (hold gate and driver) grow from ff to ss as well, more than the TG's path does.

Fix: the detector's NMOS was widened to 8 um, which puts its trip point near mid-supply. The ramp
then runs longer at ff (its swing follows vdd) and the detector trips sooner at ss. With the hold
MIM trimmed again, the hold gap is 121 ps at ss_hot and 126 ps at ff_hot on the extracted core,
107 to 139 ps over the corners and crossings (`make clock-wiring`).
