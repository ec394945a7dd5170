.subckt small clk out out_b vdd vss
xinv_n mid clk vss vss sg13_lv_nmos w=1u l=0.13u ; first stage
xinv_p mid clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xcap mid vss cap_cmim w=2u l=2u
xout_n out mid vss vss sg13_lv_nmos w=1u l=0.13u
xout_p out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
xbar_n out_b out stack vss sg13_lv_nmos w=1u l=0.13u
xstack stack clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends small
