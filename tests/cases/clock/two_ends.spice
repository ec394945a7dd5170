.subckt small clk out vdd vss
xinv_n out clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends small
.ends small
