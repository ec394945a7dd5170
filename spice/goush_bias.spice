* goush_bias

.subckt goush_bias iref vcp vdd vss

* REFERENCE
xmr iref iref vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; takes the 50 uA reference, 1/24 of the amplifier's source
xcd iref vdd cap_cmim w=20u l=20u ; 0.6 pF, holds the mirror gate to vdd against kickback

* CASCODE GATE
xmc sink iref vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; 25 uA copy
xmn1 sink sink vss vss sg13_lv_nmos w=4u l=1u ng=1 ; turns the copy around
xmn2 vcp sink vss vss sg13_lv_nmos w=32u l=1u ng=4 ; 200 uA, so vcp recovers within the hold phase from the kick that z gives it through the cascode
xmcp vcp vcp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 ; about nine times the cascode's current density, so the source keeps 0.25 V (ss_cold) to 0.34 V (ff_hot) across it

* A step of z in hold couples into vcp through the cascode's gate-drain capacitance, and the shifted
* cascode changes the source's current. With the 2 pF to vdd the kick reaches 8 mV at ss_hot and is
* still 5 mV 4 ns into hold, which leaves about 0.13 mV on the held sample.
xcdc vcp vdd cap_cmim w=36u l=36u

.ends goush_bias
