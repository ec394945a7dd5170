* goush_network

.include goush_bootstrap.spice

.subckt goush_network vin out outb y z gate_tg gate_bypass track track_b bypass bypass_b hold vdd vss

* INPUT TRANSMISSION GATE
xtgn vin gate_tg out vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 21 to 23 ohm at tt with its bootstrapped gate; its charge is divided by the Miller capacitance
xtgp vin track_b out vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; helps at the top of the span, where the NMOS body effect is largest
* The TG's bootstrap follows out, not vin. At the off edge the top plate falls with the gate
* while XMtrack still conducts, and the charge that this draws then comes from the held side,
* where the hold loop takes it back, rather than from the input.
xboot_tg out gate_tg track track_b hold vdd vss goush_bootstrap

* BYPASS
xbyp y gate_bypass z vss sg13_lv_nmos w=14u l=0.13u ng=2 ; 80 ohm at VM at ss_cold, under the 90 ohm that keeps its pole with the island above the track loop
xboot_bypass z gate_bypass bypass bypass_b hold vdd vss goush_bootstrap

* HOLD SWITCH
xhold outb hold vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; about 100 ohm, 30 ps with the 0.3 pF; kept small because its junction on outb turns the ADC switch charge into a differential error

* C1, OUT TO Z
xc1_1 out z cap_cmim w=10u l=10u ; 10 units of 0.15 pF; bottom plate on the driven node z; 1.5 pF keeps the ADC's step at z near 70 mV
xc1_2 out z cap_cmim w=10u l=10u
xc1_3 out z cap_cmim w=10u l=10u
xc1_4 out z cap_cmim w=10u l=10u
xc1_5 out z cap_cmim w=10u l=10u
xc1_6 out z cap_cmim w=10u l=10u
xc1_7 out z cap_cmim w=10u l=10u
xc1_8 out z cap_cmim w=10u l=10u
xc1_9 out z cap_cmim w=10u l=10u
xc1_10 out z cap_cmim w=10u l=10u

* C2, ISLAND Y TO OUT
xc2_1 y out cap_cmim w=10u l=10u ; top plate on the island, so its bottom-plate parasitic stays off y
xc2_2 y out cap_cmim w=10u l=10u
xc2_3 y out cap_cmim w=10u l=10u
xc2_4 y out cap_cmim w=10u l=10u
xc2_5 y out cap_cmim w=10u l=10u
xc2_6 y out cap_cmim w=10u l=10u
xc2_7 y out cap_cmim w=10u l=10u

* CZ
xcz_1 z vss cap_cmim w=10u l=10u ; with the amplifier's drains about 0.5 pF at z
xcz_2 z vss cap_cmim w=10u l=10u
xcz_3 z vss cap_cmim w=10u l=10u

.ends goush_network
