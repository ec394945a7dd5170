* goush_bootstrap

.subckt goush_bootstrap source gate on on_b reset vdd vss

* BOOST CAPACITOR
XCboost top bottom cap_cmim w=28u l=28u ; 1.18 pF, about seven times the 160 fF gate node, keeps gate-source at 0.85 vdd or more
XMcharge top gate vdd top sg13_lv_pmos w=4u l=0.13u ; charges XCboost from 0 V within the first off phase, small because its gate loads the switch gate

* TOP PLATE TO GATE
XMpass gate pass_gate top top sg13_lv_pmos w=24u l=0.13u ng=3 ; sets the rise, turn-on 140 ps at ss_cold
XMrelease pass_gate on vdd vdd sg13_lv_pmos w=3.2u l=0.13u ; holds XMpass off in the off phase, no stronger so the on edge is not slowed
XMstart pass_gate on bottom vss sg13_lv_nmos w=2.8u l=0.13u ; opens XMpass, wider pulls bottom below vss and overstresses its own gate
XMfollow pass_gate gate bottom vss sg13_lv_nmos w=1.4u l=0.25u ; keeps XMpass gate on the bottom plate, long for its lower threshold
XMtrack source gate bottom vss sg13_lv_nmos w=16u l=0.13u ng=2 ; wide so the bottom plate follows the source, not below vss, while the gate rises

* PRECHARGE AND DISCHARGE
* The gate is lifted to about vdd - Vt through XMcascode before the capacitor takes over, so that most
* of the early gate charge comes from vdd and the bottom plate does not dip below vss.
XMprecharge vdd on precharge vss sg13_lv_nmos w=40u l=0.13u ng=5 ; wide so the precharge keeps ahead of XMpass at ss_cold
XMkeeper precharge on_b vdd vdd sg13_lv_pmos w=2.8u l=0.13u ; completes precharge to vdd so XMcascode sees gate - vdd only
XMcascode gate vdd precharge vss sg13_lv_nmos w=44u l=0.25u ng=6 ; shields XMdischarge, long and wide so its drain-source stays under vdd + 0.1 V
XMdischarge precharge on_b vss vss sg13_lv_nmos w=20u l=0.13u ng=3 ; sets the fall, 48 ps at ss_hot
XMreset bottom reset vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; pulls the bottom plate down with the gate, smaller overstresses XMcascode, larger draws more from the source

.ends
