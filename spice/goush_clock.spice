.subckt goush_clock clk track track_b bypass bypass_b hold vdd vss

* CLOCK INVERSION
xclock_b_n clock_b clk vss vss sg13_lv_nmos w=2u l=0.13u                              ; drives one NAND input only
xclock_b_p clock_b clk vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=2                       ; strong pull-up delays the fall, adds margin to hold_fall at ff_hot

* BYPASS ON-DELAY
* The ramp NMOS is long so that its current, and the delay, vary less over the corners
* than a chain of short inverters would.
xramp_n ramp clk vss vss sg13_lv_nmos w=2.65u l=2u                                    ; slow discharge, sets the 600 ps floor of bypass_rise
xramp_p ramp clk vdd vdd sg13_lv_pmos w=2u l=0.13u                                    ; recharges ramp early in the hold phase, not timed
xramp_cap vdd ramp vdd vdd sg13_lv_pmos w=6u l=2u                                     ; delay capacitor, about 75 fF
xlate_n clock_late ramp vss vss sg13_lv_nmos w=2.3u l=0.13u                           ; weak side, not timed
xlate_p clock_late ramp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2                        ; strong PMOS trips early on the slow ramp

* BYPASS GATE
xbypass_off_clk_p bypass_off clk vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6               ; long channel pads bypass_fall at ff_hot and grows less toward ss
xbypass_off_late_p bypass_off clock_late vdd vdd sg13_lv_pmos w=1.4u l=0.13u          ; clk PMOS has already pulled up, only holds the node
xbypass_off_clk_n bypass_off clk bypass_stack vss sg13_lv_nmos w=14.4u l=0.13u ng=3   ; series pair, sharp turn-on edge
xbypass_off_late_n bypass_stack clock_late vss vss sg13_lv_nmos w=14.4u l=0.13u ng=3  ; series pair, sharp turn-on edge

* PHASE CHAIN
xbypass_on_n bypass_on bypass_off vss vss sg13_lv_nmos w=8.4u l=0.13u ng=2            ; drives bypass_b driver and track chain
xbypass_on_p bypass_on bypass_off vdd vdd sg13_lv_pmos w=15.6u l=0.13u ng=4           ; sized against the bypass pass gate for 15 ps pair skew
* Two stages more wait out the bypass bootstrap's turn-off and turn-on, so that the TG's PMOS,
* whose gate is track_b itself, never switches before the bypass.
xtrack_wait1_n track_wait1 bypass_on vss vss sg13_lv_nmos w=2u l=0.13u
xtrack_wait1_p track_wait1 bypass_on vdd vdd sg13_lv_pmos w=4u l=0.13u
xtrack_wait2_n track_wait2 track_wait1 vss vss sg13_lv_nmos w=4u l=0.13u
xtrack_wait2_p track_wait2 track_wait1 vdd vdd sg13_lv_pmos w=8u l=0.13u
xtrack_off_n track_off track_wait2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2               ; track turn-on, 50 ps after bypass at ff_hot
xtrack_off_p track_off track_wait2 vdd vdd sg13_lv_pmos w=15.5u l=0.17u ng=4            ; slightly long channel pads track_fall at ff_hot and grows less toward ss
xtrack_on_n track_on track_off vss vss sg13_lv_nmos w=8u l=0.13u ng=2                 ; drives the large track_b driver
xtrack_on_p track_on track_off vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=4              ; drives the large track_b driver

* BYPASS DRIVERS
* Each pair meets at its driver inputs: the true side through an always-on
* transmission gate, the complement through one inverter of matched delay.
xbypass_pass_n bypass_off vdd bypass_pass vss sg13_lv_nmos w=2.6u l=0.13u             ; matches bypass_on delay, falling edge
xbypass_pass_p bypass_off vss bypass_pass vdd sg13_lv_pmos w=4.9u l=0.13u             ; matches bypass_on delay, rising edge
xbypass_n bypass bypass_pass vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2                 ; 40 fF in under 50 ps at ss_hot
xbypass_p bypass bypass_pass vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3                  ; 40 fF in under 50 ps at ss_hot
xbypass_b_n bypass_b bypass_on vss vss sg13_lv_nmos w=6.5u l=0.13u ng=2               ; 40 fF in under 50 ps at ss_hot
xbypass_b_p bypass_b bypass_on vdd vdd sg13_lv_pmos w=8.3u l=0.13u ng=2               ; 40 fF in under 50 ps at ss_hot, trimmed for skew

* TRACK DRIVERS
xtrack_pass_n track_off vdd track_pass vss sg13_lv_nmos w=5.1u l=0.13u ng=2           ; matches track_on delay, falling edge
xtrack_pass_p track_off vss track_pass vdd sg13_lv_pmos w=7.1u l=0.13u ng=2           ; matches track_on delay, rising edge
xtrack_n track track_pass vss vss sg13_lv_nmos w=7u l=0.13u ng=2                      ; 50 fF in under 50 ps at ss_hot
xtrack_p track track_pass vdd vdd sg13_lv_pmos w=12.3u l=0.13u ng=3                   ; 50 fF in under 50 ps at ss_hot
xtrack_b_n track_b track_on vss vss sg13_lv_nmos w=8.3u l=0.13u ng=2                  ; 90 fF in under 50 ps at ss_hot
xtrack_b_p track_b track_on vdd vdd sg13_lv_pmos w=17.8u l=0.13u ng=4                 ; 90 fF in under 50 ps at ss_hot

* HOLD ENABLE
xhold_delay_n hold_delay track_on vss vss sg13_lv_nmos w=0.38u l=0.13u                ; resets in the track phase, not timed
xhold_delay_p hold_delay track_on vdd vdd sg13_lv_pmos w=1.7u l=0.35u                 ; weak and long, sets the 100 ps gap after track falls
xhold_delay_b_n hold_delay_b hold_delay vss vss sg13_lv_nmos w=1.7u l=0.13u           ; squares up hold_delay
xhold_delay_b_p hold_delay_b hold_delay vdd vdd sg13_lv_pmos w=0.9u l=0.13u           ; not timed
xhold_enable_n hold_enable hold_delay_b vss vss sg13_lv_nmos w=1u l=0.13u             ; not timed
xhold_enable_p hold_enable hold_delay_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u           ; drives the hold gate input

* HOLD GATE
xhold_off_clock_p hold_off clock_b vdd vdd sg13_lv_pmos w=7.4u l=0.13u ng=2           ; ends hold 100 to 250 ps after clk rises
xhold_off_enable_p hold_off hold_enable vdd vdd sg13_lv_pmos w=1.3u l=0.13u           ; clock_b PMOS pulls up first, only holds the node
xhold_off_clock_n hold_off clock_b hold_stack vss sg13_lv_nmos w=10u l=0.13u ng=2     ; series pair, sharp hold turn-on
xhold_off_enable_n hold_stack hold_enable vss vss sg13_lv_nmos w=10u l=0.13u ng=2     ; series pair, sharp hold turn-on
xhold_n hold hold_off vss vss sg13_lv_nmos w=7.7u l=0.13u ng=2                        ; 70 fF in under 50 ps at ss_hot
xhold_p hold hold_off vdd vdd sg13_lv_pmos w=22u l=0.13u ng=5                         ; 70 fF in under 50 ps at ss_hot

* WIRE LOADS
xtrack_wire track vss cparasitic c=10f                                                ; estimated route to the switches
xtrack_b_wire track_b vss cparasitic c=10f                                            ; estimated route to the switches
xbypass_wire bypass vss cparasitic c=10f                                              ; estimated route to the switches
xbypass_b_wire bypass_b vss cparasitic c=10f                                          ; estimated route to the switches
xhold_wire hold vss cparasitic c=10f                                                  ; estimated route to the switches

.ends goush_clock
