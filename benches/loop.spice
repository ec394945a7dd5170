* GOUSH loop-gain testbench

* The loop is opened between the amplifier's output (za) and the network's node z (zb) by a
* double-injection probe, so the core's wiring is repeated here. A second probe opens the cascode's
* booster loop between the booster's drain (boosta) and the cascode gate (boostb) with the main loop
* closed, so the amplifier's stage and booster are instantiated apart. The bootstrapped gates have
* no DC operating point in track, so the loop gain comes from pulse responses in time, with a run
* without injection subtracted. The switch controls come from bench sources, in the clock
* driver's order, and end in the state under test.

.include ../spice/goush_network.spice
.include ../spice/goush_amplifier.spice
.include ../spice/goush_bias.spice

.param state=0 vpulse=0 ipulse=0 vboost=0 iboost=0
.param t_last=11n t_inject=30n
.param input_step=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg

* SWITCH CONTROLS
* Track until 1 ns, hold until 6 ns, track until t_last, then hold (state=0) or track (state=1).
vbypass bypass_source 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 6.6n 0 6.64n {vdd} {t_last} {vdd} {t_last+40p} {vdd*state})
vbypass_b bypass_b_source 0 pwl(0 0 1n 0 1.04n {vdd} 6.6n {vdd} 6.64n 0 {t_last} 0 {t_last+40p} {vdd*(1-state)})
vtrack track_source 0 pwl(0 {vdd} 1.1n {vdd} 1.14n 0 6.7n 0 6.74n {vdd} {t_last+100p} {vdd} {t_last+140p} {vdd*state})
vtrack_b track_b_source 0 pwl(0 0 1.1n 0 1.14n {vdd} 6.7n {vdd} 6.74n 0 {t_last+100p} 0 {t_last+140p} {vdd*(1-state)})
vhold hold_source 0 pwl(0 0 1.2n 0 1.24n {vdd} 6.2n {vdd} 6.24n 0 {t_last+200p} 0 {t_last+240p} {vdd*(1-state)})
rbypass bypass_source bypass 50
rbypass_b bypass_b_source bypass_b 50
rtrack track_source track 50
rtrack_b track_b_source track_b 50
rhold hold_source hold 50
* The first hold samples the input before its step, and the step comes early in the last track
* phase. A full-scale input_step (0.35 V either way) holds z at an end of its range.
vsig vin_source 0 pwl(0 {0.55-input_step/2} 7n {0.55-input_step/2} 7.1n {0.55+input_step/2})
rvin vin_source vin 50

* CIRCUIT
xbias iref vcp vdd 0 goush_bias
xnetwork vin out outb y zb gate_tg gate_bypass track track_b bypass bypass_b hold vdd 0 goush_network
xstage y za boostb cascode iref vcp vdd 0 goush_amplifier_stage
xbooster cascode boosta iref vdd 0 goush_amplifier_booster

* CORE WIRING
* The network and amplifier schematics carry no wire estimates since the core is drawn. These are
* the wiring capacitances of the drawn core's extraction, as printed by scripts/extraction_report.py
* (make layout-doc): y 32.2 fF, z 108.4 fF and out 58.0 fF, of which 9.4 fF lie between y and out
* and 13.5 fF between z and out. The cascode node and boost get theirs too, the amplifier's PMOS
* source node is inside its subcircuit and gets none.
xwire_y y 0 cparasitic c=22.8f
xwire_z zb 0 cparasitic c=94.9f
xwire_out out 0 cparasitic c=35.1f
xwire_y_out y out cparasitic c=9.4f
xwire_z_out zb out cparasitic c=13.5f
xwire_cascode cascode 0 cparasitic c=48.2f
xwire_boost boostb 0 cparasitic c=39.8f

* PROBES
vx za zb pwl(0 0 {t_inject} 0 {t_inject+20p} {vpulse} {t_inject+40p} 0)
iinject 0 inject pwl(0 0 {t_inject} 0 {t_inject+20p} {ipulse} {t_inject+40p} 0)
vinject inject zb 0
vbx boosta boostb pwl(0 0 {t_inject} 0 {t_inject+20p} {vboost} {t_inject+40p} 0)
ibinject 0 binject pwl(0 0 {t_inject} 0 {t_inject+20p} {iboost} {t_inject+40p} 0)
vbinject binject boostb 0

* ADC INPUT
* The capacitor must hold a previous sample when its switch closes in the last hold, as in
* operation, so the switch also closes in the first hold and opens between hold off and bypass on.
* Left at the operating point's 0.07 V, the capacitor's charge drove z past the top of its hold range.
* Closed from 0.65 ns into the last hold in state 0, open in state 1.
vadcn adc_n_source 0 pwl(0 -0.5 1.65n -0.5 1.75n {vdd+0.5} 6.35n {vdd+0.5} 6.45n -0.5 {t_last+650p} -0.5 {t_last+750p} {(vdd+1)*(1-state)-0.5})
vadcp adc_p_source 0 pwl(0 {vdd+0.5} 1.65n {vdd+0.5} 1.75n -0.5 6.35n -0.5 6.45n {vdd+0.5} {t_last+650p} {vdd+0.5} {t_last+750p} {vdd+0.5-(vdd+1)*(1-state)})
radcn adc_n_source adc_n 50
radcp adc_p_source adc_p 50
xadc_n out adc_n adc_top 0 sg13_lv_nmos w=2u l=0.13u ng=1
xadc_p out adc_p adc_top vdd sg13_lv_pmos w=2u l=0.13u ng=1
xadc_c1 adc_top outb cap_cmim w=10u l=10u
xadc_c2 adc_top outb cap_cmim w=10u l=10u
xadc_w1 adc_top 0 cparasitic c=10f
xadc_w2 outb 0 cparasitic c=10f

.control
save v(za) v(zb) i(vx) i(vinject) v(boosta) v(boostb) i(vbx) i(vbinject)
set wr_singlescale
foreach state_value 0 1
  if $state_value eq 0
    set mode = hold
  else
    set mode = track
  end
  foreach run 0 1 2 3 4
    alterparam state=$state_value
    alterparam vpulse=0
    alterparam ipulse=0
    alterparam vboost=0
    alterparam iboost=0
    if $run eq 1
      alterparam vpulse=10m
    end
    if $run eq 2
      alterparam ipulse=100u
    end
    if $run eq 3
      alterparam vboost=10m
    end
    if $run eq 4
      alterparam iboost=20u
    end
    reset
    tran 2p 60n 25n 2p
    let simulated_ns = time[length(time) - 1] * 1e9
    echo "# simulated_ns $&simulated_ns"
    rusage time
    linearize v(za) v(zb) i(vx) i(vinject) v(boosta) v(boostb) i(vbx) i(vbinject)
    * One base run serves both loops.
    if $run eq 0
      wrdata loop_{$mode}_base.txt v(za) v(zb) i(vx) i(vinject)
      wrdata loop_booster_{$mode}_base.txt v(boosta) v(boostb) i(vbx) i(vbinject)
    end
    if $run eq 1
      wrdata loop_{$mode}_v.txt v(za) v(zb) i(vx) i(vinject)
    end
    if $run eq 2
      wrdata loop_{$mode}_i.txt v(za) v(zb) i(vx) i(vinject)
    end
    if $run eq 3
      wrdata loop_booster_{$mode}_v.txt v(boosta) v(boostb) i(vbx) i(vbinject)
    end
    if $run eq 4
      wrdata loop_booster_{$mode}_i.txt v(boosta) v(boostb) i(vbx) i(vbinject)
    end
    destroy all
  end
end
.endc
