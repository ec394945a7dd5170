* goush_amplifier

.subckt goush_amplifier in out vbp vcp vdd vss

* INPUT AND REGULATED NMOS CASCODE
xm1 cascode in vss vss sg13_lv_nmos w=120u l=0.3u ng=12 ; 1.2 mA at gm/ID near 11; L=0.3u keeps VM near 0.5 V at ss_cold with 36 um2 of gate on the island
xm2 out boost cascode vss sg13_lv_nmos w=120u l=0.2u ng=12 ; wide for little drain-source voltage at the low end of the output swing
xmb boost cascode vss vss sg13_lv_nmos w=24u l=1u ng=3 ; booster, long and in weak inversion so the input drain sits near 0.25 V
xmbl boost vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; 25 uA booster load, 1/48 of the main source

* PMOS CASCODE LOAD
xm3 out vcp source vdd sg13_lv_pmos w=312u l=0.5u ng=39 ; cascode, L=0.5u for gm*ro near 35
xm4 source vbp vdd vdd sg13_lv_pmos w=384u l=1u ng=48 ; 1.2 mA source, long for output resistance and a gm near 0.57 of the input's (noise)

.ends goush_amplifier
