GOUSH clock driver testbench

.include ../spice/goush_clock.spice

* SUPPLY AND CLOCK
* The 50 ohm resistor is the outside source's impedance.
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clock_source clk 50

xclock clk track track_b bypass bypass_b hold vdd 0 goush_clock

* LOADS
* Kit gates stand in for the switch network until it exists. One micron of
* NMOS plus PMOS gate at minimum length is about 2.8 fF at tt.
xtrack_n 0 track 0 0 sg13_lv_nmos w=14u l=0.13u ng=2             ; 40 fF
xtrack_p vdd track vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
xtrack_b_n 0 track_b 0 0 sg13_lv_nmos w=28u l=0.13u ng=4         ; 80 fF
xtrack_b_p vdd track_b vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4
xbypass_n 0 bypass 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=2         ; 30 fF
xbypass_p vdd bypass vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=2
xbypass_b_n 0 bypass_b 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=2     ; 30 fF
xbypass_b_p vdd bypass_b vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=2
xhold_n 0 hold 0 0 sg13_lv_nmos w=21u l=0.13u ng=3               ; 60 fF
xhold_p vdd hold vdd vdd sg13_lv_pmos w=21u l=0.13u ng=3

.tran 2p 42n

* EDGE TABLE IN PS
.meas tran bypass_fall param='(t_bypass_fall-t_clk_fall)*1e12'
.meas tran bypass_b_rise param='(t_bypass_b_rise-t_clk_fall)*1e12'
.meas tran track_fall param='(t_track_fall-t_bypass_fall)*1e12'
.meas tran track_b_rise param='(t_track_b_rise-t_bypass_fall)*1e12'
.meas tran hold_rise param='(t_hold_rise-t_clk_fall)*1e12'
.meas tran hold_after_track param='(t_hold_rise-t_track_fall)*1e12'
.meas tran hold_fall param='(t_hold_fall-t_clk_rise)*1e12'
.meas tran bypass_rise param='(t_bypass_rise-t_clk_rise)*1e12'
.meas tran bypass_b_fall param='(t_bypass_b_fall-t_clk_rise)*1e12'
.meas tran track_rise param='(t_track_rise-t_bypass_rise)*1e12'
.meas tran track_b_fall param='(t_track_b_fall-t_bypass_rise)*1e12'

* PAIR SKEW IN PS
.meas tran bypass_skew_off param='(t_bypass_b_rise-t_bypass_fall)*1e12'
.meas tran bypass_skew_on param='(t_bypass_b_fall-t_bypass_rise)*1e12'
.meas tran track_skew_off param='(t_track_b_rise-t_track_fall)*1e12'
.meas tran track_skew_on param='(t_track_b_fall-t_track_rise)*1e12'

* TRANSITIONS IN PS, 20 TO 80 PERCENT
.meas tran bypass_rise_time param='s_bypass_rise*1e12'
.meas tran bypass_fall_time param='s_bypass_fall*1e12'
.meas tran bypass_b_rise_time param='s_bypass_b_rise*1e12'
.meas tran bypass_b_fall_time param='s_bypass_b_fall*1e12'
.meas tran track_rise_time param='s_track_rise*1e12'
.meas tran track_fall_time param='s_track_fall*1e12'
.meas tran track_b_rise_time param='s_track_b_rise*1e12'
.meas tran track_b_fall_time param='s_track_b_fall*1e12'
.meas tran hold_rise_time param='s_hold_rise*1e12'
.meas tran hold_fall_time param='s_hold_fall*1e12'

* SUPPLY POWER OVER TWO PERIODS
.meas tran power_uw param='-i_supply*vdd*1e6'

* RAW MEASUREMENTS IN SI UNITS
* Listed last so that the figures above print first.
.meas tran t_clk_rise when v(clk)={vdd/2} rise=4
.meas tran t_clk_fall when v(clk)={vdd/2} fall=4
.meas tran t_bypass_fall when v(bypass)={vdd/2} fall=4
.meas tran t_bypass_b_rise when v(bypass_b)={vdd/2} rise=4
.meas tran t_track_fall when v(track)={vdd/2} fall=4
.meas tran t_track_b_rise when v(track_b)={vdd/2} rise=4
.meas tran t_hold_rise when v(hold)={vdd/2} rise=4
.meas tran t_hold_fall when v(hold)={vdd/2} fall=4
.meas tran t_bypass_rise when v(bypass)={vdd/2} rise=4
.meas tran t_bypass_b_fall when v(bypass_b)={vdd/2} fall=4
.meas tran t_track_rise when v(track)={vdd/2} rise=4
.meas tran t_track_b_fall when v(track_b)={vdd/2} fall=4

.meas tran s_bypass_rise trig v(bypass) val={0.2*vdd} rise=4 targ v(bypass) val={0.8*vdd} rise=4
.meas tran s_bypass_fall trig v(bypass) val={0.8*vdd} fall=4 targ v(bypass) val={0.2*vdd} fall=4
.meas tran s_bypass_b_rise trig v(bypass_b) val={0.2*vdd} rise=4 targ v(bypass_b) val={0.8*vdd} rise=4
.meas tran s_bypass_b_fall trig v(bypass_b) val={0.8*vdd} fall=4 targ v(bypass_b) val={0.2*vdd} fall=4
.meas tran s_track_rise trig v(track) val={0.2*vdd} rise=4 targ v(track) val={0.8*vdd} rise=4
.meas tran s_track_fall trig v(track) val={0.8*vdd} fall=4 targ v(track) val={0.2*vdd} fall=4
.meas tran s_track_b_rise trig v(track_b) val={0.2*vdd} rise=4 targ v(track_b) val={0.8*vdd} rise=4
.meas tran s_track_b_fall trig v(track_b) val={0.8*vdd} fall=4 targ v(track_b) val={0.2*vdd} fall=4
.meas tran s_hold_rise trig v(hold) val={0.2*vdd} rise=4 targ v(hold) val={0.8*vdd} rise=4
.meas tran s_hold_fall trig v(hold) val={0.8*vdd} fall=4 targ v(hold) val={0.2*vdd} fall=4
.meas tran i_supply avg i(vdd) from=21.05n to=41.05n

.end
