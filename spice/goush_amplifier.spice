* goush_amplifier

* The booster sits in its own subcircuit so that the loop bench can open the boost line between
* the booster's drain and the cascode gate without repeating the devices.

.subckt goush_amplifier_stage in out boost cascode vbp vcp vdd vss

* INPUT AND NMOS CASCODE
xm1 cascode in vss vss sg13_lv_nmos w=320u l=0.13u ng=32 ; short for a high VM (0.38 V at ff_hot, 0.545 V at ss_cold) with gm near 20 mS and little gate on the island
xm2 out boost cascode vss sg13_lv_nmos w=480u l=0.13u ng=48 ; wide, so its saturation voltage stays near 0.14 V when z sits 0.12 V below VM

* PMOS CASCODE LOAD
xm3 out vcp source vdd sg13_lv_pmos w=624u l=0.5u ng=78 ; wide for 0.2 V of saturation at ss_hot, where z reaches VM + 0.08 V with 0.52 V left to vdd
xm4 source vbp vdd vdd sg13_lv_pmos w=560u l=1.5u ng=70 ; 1.17 mA source, long for output resistance at 0.3 V, with a gm at 0.4 of the input's or less (noise)

.ends goush_amplifier_stage

.subckt goush_amplifier_booster cascode boost vbp vdd vss
xmb boost cascode vss vss sg13_lv_nmos w=192u l=0.5u ng=24 ; weak inversion, holds the input drain at 0.15 V (ff_hot) to 0.33 V (ss_cold)
xmbl boost vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ; 100 uA, so the booster's loop crosses unity at 0.5 to 0.9 GHz and the hold settles without a slow tail
.ends goush_amplifier_booster

.subckt goush_amplifier in out vbp vcp vdd vss
xstage in out boost cascode vbp vcp vdd vss goush_amplifier_stage
xbooster cascode boost vbp vdd vss goush_amplifier_booster
.ends goush_amplifier
