* goush_clock

.subckt goush_clock clk track track_b bypass bypass_b hold vbp vdd vss

* RAMP BIAS
* The ramps discharge through NMOS copies of this 25 uA. Only the PMOS copy touches vbp, and its
* drain sits on the diode, so the ramps' kicks stay on ramp_bias and never reach the amplifier.
* Every ramp runs 0.37 mA or more, so wiring on a ramp node moves its edge by under 2 ps per fF.
xbias_copy ramp_bias vbp vdd vdd sg13_lv_pmos w=8u l=1u                                   ; half of the 16 um reference diode, 25 uA
xbias_diode ramp_bias ramp_bias vss vss sg13_lv_nmos w=0.5u l=0.3u                        ; narrow for about 0.35 V of overdrive, so the ramp sources stay small
xbias_cap ramp_bias vss cap_cmim w=33u l=33u                                              ; 1.6 pF, grown with the ramp sources so their switching kick stays near 25 mV

* CLOCK INVERSION
xclock_b_n clock_b clk vss vss sg13_lv_nmos w=3u l=0.13u                                  ; ends hold, sized for hold_fall between 100 and 250 ps
xclock_b_p clock_b clk vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4                            ; starts the track ramp and the hold gate, strong so wiring on clock_b costs little

* BYPASS ON-DELAY
xbypass_ramp_p bypass_ramp clk vdd vdd sg13_lv_pmos w=2u l=0.13u                          ; recharges the ramp early in hold, not timed
xbypass_ramp_source bypass_ramp ramp_bias bypass_ramp_tail vss sg13_lv_nmos w=9u l=0.3u ng=3 ; 0.38 to 0.40 mA at mid-ramp, under 2 ps per fF on the ramp
xbypass_ramp_switch bypass_ramp_tail clk vss vss sg13_lv_nmos w=10u l=0.13u ng=2          ; on the source side, so the ramp sees no charge sharing, wide for little drop
xbypass_ramp_cap bypass_ramp vss cap_cmim w=13.5u l=13.5u                                 ; 273 fF, most of the ramp node, sets the bypass on-delay
xlate_n clock_late bypass_ramp vss vss sg13_lv_nmos w=1u l=0.13u                          ; not timed
xlate_p clock_late bypass_ramp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2                     ; trips early on the ramp and drives the bypass gate's NMOS

* BYPASS GATE
xbypass_off_clk_p bypass_off clk vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6                  ; slightly long, holds bypass_delay at 100 ps or more at ff_cold_high
xbypass_off_late_p bypass_off clock_late vdd vdd sg13_lv_pmos w=4u l=0.13u                ; holds bypass_off at vdd against the clk kick
xbypass_off_clk_n bypass_off clk bypass_stack vss sg13_lv_nmos w=14.4u l=0.13u ng=3       ; series pair, sharp turn-on edge
xbypass_off_late_n bypass_stack clock_late vss vss sg13_lv_nmos w=14.4u l=0.13u ng=3      ; series pair, sharp turn-on edge
xbypass_stack_cap bypass_stack vss cap_cmim w=5.5u l=5.5u                                 ; 45 fF keeps the floating stack within 0.1 V of vss when clock_late falls
xbypass_on_n bypass_on bypass_off vss vss sg13_lv_nmos w=6u l=0.13u ng=2                  ; weak, holds bypass_b back to within 15 ps of bypass
xbypass_on_p bypass_on bypass_off vdd vdd sg13_lv_pmos w=15.6u l=0.13u ng=4               ; sized against the bypass pass gate for the turn-on skew

* TRACK DELAY
* The ramp starts with clock_b and crosses mid-supply about 60 ps later at every corner. The strong
* detector and drivers after it keep the gap between the bypass and the TG within 54 to 60 ps.
* It resets only after the bypass is back on, through the late chain.
xtrack_late1_n track_late1 bypass_off vss vss sg13_lv_nmos w=1u l=0.13u                   ; not timed
xtrack_late1_p track_late1 bypass_off vdd vdd sg13_lv_pmos w=2u l=0.13u                   ; not timed
xtrack_late2_n track_late2 track_late1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2             ; holds the reset gate against the ramp kick
xtrack_late2_p track_late2 track_late1 vdd vdd sg13_lv_pmos w=6u l=0.13u                  ; not timed
xtrack_ramp_source track_ramp ramp_bias track_tail vss sg13_lv_nmos w=20u l=0.3u ng=5     ; 0.65 to 0.78 mA into mostly its own device capacitance
xtrack_ramp_switch track_tail clock_b vss vss sg13_lv_nmos w=16u l=0.13u ng=4             ; on the source side, so the ramp sees no charge sharing
xtrack_ramp_cap track_ramp vss cap_cmim w=1.8u l=1.8u                                     ; 5 fF sets the TG gap at 54 ps or more on the extracted core
xtrack_reset_p track_reset clock_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2                 ; on the vdd side, keeps the clock_b kick off the ramp
xtrack_reset_late_p track_ramp track_late2 track_reset vdd sg13_lv_pmos w=5u l=0.13u ng=2 ; wider loads the ramp, narrower leaves the track edge slow
xtrack_det_n track_det track_ramp vss vss sg13_lv_nmos w=2u l=0.13u                       ; weak, so the detector trips high on the falling ramp
xtrack_det_p track_det track_ramp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6                 ; strong, trips early and drives the pair and the hold ramp switch
* The weak detector NMOS would leave the track turn-on edge slow. A series pair helps it once the
* ramp resets. clk has fallen before the ramp starts in hold, so the pair never fights the ramp.
xtrack_late3_n track_late3 track_late2 vss vss sg13_lv_nmos w=2u l=0.13u                  ; not timed
xtrack_late3_p track_late3 track_late2 vdd vdd sg13_lv_pmos w=4u l=0.13u                  ; turns the helper on with the ramp reset
xtrack_det_clock_n track_det clk track_det_stack vss sg13_lv_nmos w=18u l=0.13u ng=3      ; off before the ramp starts
xtrack_det_late_n track_det_stack track_late3 vss vss sg13_lv_nmos w=18u l=0.13u ng=3     ; sharp track turn-on edge against the strong detector PMOS
xtrack_det_stack_cap track_det_stack vss cap_cmim w=8u l=8u                             ; 96 fF keeps the floating stack near vss when clk falls
xtrack_on_n track_on track_det vss vss sg13_lv_nmos w=5u l=0.13u ng=2                     ; drives the large track_b driver
xtrack_on_p track_on track_det vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4                    ; drives the large track_b driver, sized for the turn-on skew

* BYPASS DRIVERS
* Each pair meets at its driver inputs: the true side through an always-on
* transmission gate, the complement through one inverter of matched delay.
xbypass_pass_n bypass_off vdd bypass_pass vss sg13_lv_nmos w=6u l=0.13u ng=2              ; matches bypass_on delay, falling edge
xbypass_pass_p bypass_off vss bypass_pass vdd sg13_lv_pmos w=11u l=0.13u ng=3             ; matches bypass_on delay, rising edge
xbypass_n bypass bypass_pass vss vss sg13_lv_nmos w=11u l=0.13u ng=3                      ; bootstrap gates in under 50 ps at ss_hot
xbypass_p bypass bypass_pass vdd vdd sg13_lv_pmos w=26u l=0.13u ng=6                      ; bootstrap gates in under 50 ps at ss_hot
xbypass_b_n bypass_b bypass_on vss vss sg13_lv_nmos w=6.5u l=0.13u ng=2                   ; bootstrap gates in under 50 ps at ss_hot
xbypass_b_p bypass_b bypass_on vdd vdd sg13_lv_pmos w=8.3u l=0.13u ng=2                   ; bootstrap gates in under 50 ps at ss_hot, trimmed for skew

* TRACK DRIVERS
xtrack_pass_n track_det vdd track_pass vss sg13_lv_nmos w=8u l=0.13u ng=2                 ; matches track_on delay, falling edge
xtrack_pass_p track_det vss track_pass vdd sg13_lv_pmos w=12u l=0.13u ng=3                ; matches track_on delay, rising edge
xtrack_n track track_pass vss vss sg13_lv_nmos w=16u l=0.13u ng=4                         ; bootstrap gates in under 50 ps at ss_hot, fast TG turn-off
xtrack_p track track_pass vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8                         ; bootstrap gates in under 50 ps at ss_hot
xtrack_b_n track_b track_on vss vss sg13_lv_nmos w=12u l=0.13u ng=3                       ; TG PMOS and bootstrap gates in under 50 ps, within 10 ps of track
xtrack_b_p track_b track_on vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6                       ; fast TG turn-off, so the TG's NMOS follows its PMOS sooner

* HOLD DELAY
* Started by the track detector, so hold always follows the TG. The detector trips near mid-supply
* rather than early, which takes longer at ff and shorter at ss, so the hold gap spreads little
* from ff to ss.
xhold_ramp_p hold_ramp track_det vdd vdd sg13_lv_pmos w=2u l=0.13u                        ; recharges the ramp in track, not timed
xhold_ramp_source hold_ramp ramp_bias hold_tail vss sg13_lv_nmos w=10u l=0.3u ng=2        ; 0.37 to 0.43 mA at mid-ramp, under 2 ps per fF on the ramp
xhold_ramp_switch hold_tail track_det vss vss sg13_lv_nmos w=8u l=0.13u ng=2              ; on the source side, so the ramp sees no charge sharing, wide for little drop
xhold_ramp_cap hold_ramp vss cap_cmim w=5.8u l=5.8u                                       ; 50 fF beside the detector's gate, sets the hold gap on the extracted core
xhold_enable_n hold_enable hold_ramp vss vss sg13_lv_nmos w=8u l=0.13u ng=2               ; moves the trip point to mid-supply, so the hold gap does not grow at ss
xhold_enable_p hold_enable hold_ramp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4              ; drives the hold gate's NMOS hard once tripped

* HOLD GATE
xhold_off_clock_p hold_off clock_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2                ; ends hold 100 to 250 ps after clk rises
xhold_off_enable_p hold_off hold_enable vdd vdd sg13_lv_pmos w=1.3u l=0.13u               ; clock_b PMOS pulls up first, only holds the node
xhold_off_clock_n hold_off clock_b hold_stack vss sg13_lv_nmos w=12u l=0.13u ng=3         ; series pair, sharp hold turn-on
xhold_off_enable_n hold_stack hold_enable vss vss sg13_lv_nmos w=12u l=0.13u ng=3         ; series pair, sharp hold turn-on
xhold_stack_clear hold_stack clk vss vss sg13_lv_nmos w=1u l=0.13u                        ; holds the stack at vss in track, where hold_enable would kick it below
xhold_n hold hold_off vss vss sg13_lv_nmos w=11u l=0.13u ng=2                             ; hold switch and both bootstrap resets off within 250 ps at ss_hot
xhold_p hold hold_off vdd vdd sg13_lv_pmos w=22u l=0.13u ng=5                             ; hold switch and both bootstrap resets in under 50 ps at ss_hot

.ends goush_clock
