GOUSH clock driver testbench

.include ../spice/goush_clock.spice
.include ../spice/goush_bias.spice
.include ../spice/goush_bootstrap.spice

* SUPPLY, REFERENCE AND CLOCK
* The 50 ohm resistor is the outside source's impedance. The clock's supply has its own sense
* source, so power_uw is the clock and its ramp bias alone.
vdd vdd 0 {vdd}
vss vss 0 0
vsense_clock vdd vdd_clock 0
iref iref 0 50u
rref iref 0 1meg
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clock_source clk 50

xbias iref vcp vdd vss goush_bias
xclock clk track track_b bypass bypass_b hold iref vdd_clock vss goush_clock

* SWITCH NETWORK GATES
* The gates that each output drives in goush_network and the TG's goush_bootstrap, with the same
* sizes. Sources and drains sit on a rail (the TG PMOS on mid-span), which slightly overstates the
* bootstrap devices whose sources move. The bypass outputs drive the bypass bootstrap itself, with
* the bypass switch's gate on it and z held near VM, so the window reads the bypass as the func
* bench does.
vlevel level 0 0.55
xtrack_release vdd_clock track vdd_clock vdd_clock sg13_lv_pmos w=3.2u l=0.13u          ; XMrelease, TG bootstrap
xtrack_start vss track vss vss sg13_lv_nmos w=2.8u l=0.13u                             ; XMstart, TG bootstrap
xtrack_precharge vss track vss vss sg13_lv_nmos w=40u l=0.13u ng=5                     ; XMprecharge, TG bootstrap
xtrack_b_tg level track_b level vdd_clock sg13_lv_pmos w=12u l=0.13u ng=2               ; TG PMOS
xtrack_b_keeper vdd_clock track_b vdd_clock vdd_clock sg13_lv_pmos w=2.8u l=0.13u      ; XMkeeper, TG bootstrap
xtrack_b_discharge vss track_b vss vss sg13_lv_nmos w=20u l=0.13u ng=3                 ; XMdischarge, TG bootstrap
xhold_switch vss hold vss vss sg13_lv_nmos w=6u l=0.13u                                ; hold switch
xhold_reset_tg vss hold vss vss sg13_lv_nmos w=16u l=0.13u ng=2                        ; XMreset, TG bootstrap
vz z 0 0.5
xboot_bypass z gate_bypass bypass bypass_b hold vdd vss goush_bootstrap                ; on vdd, so power_uw stays the driver's
xbypass_switch z gate_bypass z vss sg13_lv_nmos w=14u l=0.13u ng=2                     ; bypass switch, drain and source on z

* ADC SWITCH GATE
* Timed from the clock source as in the whole-circuit bench: it closes adc_close after clk begins
* to fall and opens adc_open after it begins to rise, 0.5 V beyond the rails. Its gate is read
* against the bottom of the input span, where the func bench's ADC edges are earliest to close and
* latest to open.
.param adc_close=0.65n adc_open=0.45n
vadcn adc_n_source 0 pulse({-0.5} {vdd+0.5} {6n+adc_close} 100p 100p {5n-adc_close+adc_open-100p} 10n)
radcn adc_n_source adc_n 50
vspan_low span_low 0 0.375
xadc_n span_low adc_n span_low vss sg13_lv_nmos w=2u l=0.13u ng=1

.control
tran 2p 42n

* RAW CROSSINGS OF THE FOURTH PERIOD
let vsupply = v(vdd)[length(v(vdd)) - 1]
let half = vsupply / 2
let low = 0.2 * vsupply
let high = 0.8 * vsupply
meas tran t_clk_rise when v(clk)=$&half rise=4
meas tran t_clk_fall when v(clk)=$&half fall=4
meas tran t_bypass_fall when v(bypass)=$&half fall=4
meas tran t_bypass_b_rise when v(bypass_b)=$&half rise=4
meas tran t_track_fall when v(track)=$&half fall=4
meas tran t_track_b_rise when v(track_b)=$&half rise=4
meas tran t_hold_rise when v(hold)=$&half rise=4
meas tran t_hold_fall when v(hold)=$&half fall=4
meas tran t_bypass_rise when v(bypass)=$&half rise=4
meas tran t_bypass_b_fall when v(bypass_b)=$&half fall=4
meas tran t_track_rise when v(track)=$&half rise=4
meas tran t_track_b_fall when v(track_b)=$&half fall=4
meas tran s_bypass_rise trig v(bypass) val=$&low rise=4 targ v(bypass) val=$&high rise=4
meas tran s_bypass_fall trig v(bypass) val=$&high fall=4 targ v(bypass) val=$&low fall=4
meas tran s_bypass_b_rise trig v(bypass_b) val=$&low rise=4 targ v(bypass_b) val=$&high rise=4
meas tran s_bypass_b_fall trig v(bypass_b) val=$&high fall=4 targ v(bypass_b) val=$&low fall=4
meas tran s_track_rise trig v(track) val=$&low rise=4 targ v(track) val=$&high rise=4
meas tran s_track_fall trig v(track) val=$&high fall=4 targ v(track) val=$&low fall=4
meas tran s_track_b_rise trig v(track_b) val=$&low rise=4 targ v(track_b) val=$&high rise=4
meas tran s_track_b_fall trig v(track_b) val=$&high fall=4 targ v(track_b) val=$&low fall=4
meas tran s_hold_rise trig v(hold) val=$&low rise=4 targ v(hold) val=$&high rise=4
meas tran s_hold_fall trig v(hold) val=$&high fall=4 targ v(hold) val=$&low fall=4

* EDGE TABLE IN PS
let bypass_fall = (t_bypass_fall - t_clk_fall) * 1e12
echo "bypass_fall = $&bypass_fall"
let bypass_b_rise = (t_bypass_b_rise - t_clk_fall) * 1e12
echo "bypass_b_rise = $&bypass_b_rise"
let track_fall = (t_track_fall - t_bypass_fall) * 1e12
echo "track_fall = $&track_fall"
let track_b_rise = (t_track_b_rise - t_bypass_fall) * 1e12
echo "track_b_rise = $&track_b_rise"
let hold_rise = (t_hold_rise - t_clk_fall) * 1e12
echo "hold_rise = $&hold_rise"
let hold_after_track = (t_hold_rise - t_track_b_rise) * 1e12
echo "hold_after_track = $&hold_after_track"
let hold_fall = (t_hold_fall - t_clk_rise) * 1e12
echo "hold_fall = $&hold_fall"
let bypass_rise = (t_bypass_rise - t_clk_rise) * 1e12
echo "bypass_rise = $&bypass_rise"
let bypass_b_fall = (t_bypass_b_fall - t_clk_rise) * 1e12
echo "bypass_b_fall = $&bypass_b_fall"
let track_rise = (t_track_rise - t_bypass_rise) * 1e12
echo "track_rise = $&track_rise"
let track_b_fall = (t_track_b_fall - t_bypass_rise) * 1e12
echo "track_b_fall = $&track_b_fall"

* PAIR SKEW IN PS
let bypass_skew_off = (t_bypass_b_rise - t_bypass_fall) * 1e12
echo "bypass_skew_off = $&bypass_skew_off"
let bypass_skew_on = (t_bypass_b_fall - t_bypass_rise) * 1e12
echo "bypass_skew_on = $&bypass_skew_on"
let track_skew_off = (t_track_b_rise - t_track_fall) * 1e12
echo "track_skew_off = $&track_skew_off"
let track_skew_on = (t_track_b_fall - t_track_rise) * 1e12
echo "track_skew_on = $&track_skew_on"

* TRANSITIONS IN PS, 20 TO 80 PERCENT
let bypass_rise_time = (s_bypass_rise) * 1e12
echo "bypass_rise_time = $&bypass_rise_time"
let bypass_fall_time = (s_bypass_fall) * 1e12
echo "bypass_fall_time = $&bypass_fall_time"
let bypass_b_rise_time = (s_bypass_b_rise) * 1e12
echo "bypass_b_rise_time = $&bypass_b_rise_time"
let bypass_b_fall_time = (s_bypass_b_fall) * 1e12
echo "bypass_b_fall_time = $&bypass_b_fall_time"
let track_rise_time = (s_track_rise) * 1e12
echo "track_rise_time = $&track_rise_time"
let track_fall_time = (s_track_fall) * 1e12
echo "track_fall_time = $&track_fall_time"
let track_b_rise_time = (s_track_b_rise) * 1e12
echo "track_b_rise_time = $&track_b_rise_time"
let track_b_fall_time = (s_track_b_fall) * 1e12
echo "track_b_fall_time = $&track_b_fall_time"
let hold_rise_time = (s_hold_rise) * 1e12
echo "hold_rise_time = $&hold_rise_time"
let hold_fall_time = (s_hold_fall) * 1e12
echo "hold_fall_time = $&hold_fall_time"

* SUPPLY POWER AND BIAS RIPPLE OVER TWO PERIODS
meas tran i_clock avg i(vsense_clock) from=21.05n to=41.05n
meas tran i_supply avg i(vdd) from=21.05n to=41.05n
meas tran vbp_max max v(iref) from=21.05n to=41.05n
meas tran vbp_min min v(iref) from=21.05n to=41.05n
meas tran vcp_max max v(vcp) from=21.05n to=41.05n
meas tran vcp_min min v(vcp) from=21.05n to=41.05n
meas tran ramp_bias_max max v(xclock.ramp_bias) from=21.05n to=41.05n
meas tran ramp_bias_min min v(xclock.ramp_bias) from=21.05n to=41.05n
let power_uw = i_clock * vsupply * 1e6
let bias_power_uw = -(i_supply + i_clock) * vsupply * 1e6
let vbp_ripple_mv = (vbp_max - vbp_min) * 1e3
let vcp_ripple_mv = (vcp_max - vcp_min) * 1e3
let ramp_bias_ripple_mv = (ramp_bias_max - ramp_bias_min) * 1e3
echo "power_uw = $&power_uw"
echo "bias_power_uw = $&bias_power_uw"
echo "vbp_ripple_mv = $&vbp_ripple_mv"
echo "vcp_ripple_mv = $&vcp_ripple_mv"
echo "ramp_bias_ripple_mv = $&ramp_bias_ripple_mv"

* SWITCH EDGES OF THE SECOND AND THIRD PERIODS
* Read at the func bench's thresholds: the bypass switch's and the ADC's gates and hold 0.35 V
* above their sources, the TG's PMOS at the top of the span. The TG's NMOS has no bootstrap here,
* so track is read at 0.35 V, where its bootstrap's input devices stop or start.
let drive_bypass = v(gate_bypass) - v(z)
let drive_tg_p = 0.725 - v(track_b)
let drive_adc = v(adc_n) - v(span_low)
echo "# period name time" > clock_edges.txt
let period = 1
while period < 3
  let fall_count = period + 1
  * A failed measure keeps the name's old value, so each edge starts at -1 s and a missing one
  * breaks the order.
  let clk_fall = -1
  let bypass_off = -1
  let track_off = -1
  let tg_off_p = -1
  let hold_on = -1
  let adc_close = -1
  let clk_rise = -1
  let hold_off = -1
  let adc_open = -1
  let bypass_on = -1
  let track_on = -1
  let tg_on_p = -1
  meas tran clk_fall when v(clk)=$&half fall=$&fall_count
  meas tran bypass_off when drive_bypass=0.35 fall=1 td=$&clk_fall
  meas tran track_off when v(track)=0.35 fall=1 td=$&clk_fall
  meas tran tg_off_p when drive_tg_p=0.35 fall=1 td=$&clk_fall
  meas tran hold_on when v(hold)=0.35 rise=1 td=$&clk_fall
  meas tran adc_close when drive_adc=0.35 rise=1 td=$&clk_fall
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&clk_fall
  meas tran hold_off when v(hold)=0.35 fall=1 td=$&clk_rise
  meas tran adc_open when drive_adc=0.35 fall=1 td=$&clk_rise
  meas tran bypass_on when drive_bypass=0.35 rise=1 td=$&clk_rise
  meas tran track_on when v(track)=0.35 rise=1 td=$&clk_rise
  meas tran tg_on_p when drive_tg_p=0.35 rise=1 td=$&clk_rise
  echo "$&period clk_fall $&clk_fall" >> clock_edges.txt
  echo "$&period bypass_off $&bypass_off" >> clock_edges.txt
  echo "$&period track_off $&track_off" >> clock_edges.txt
  echo "$&period tg_off_p $&tg_off_p" >> clock_edges.txt
  echo "$&period hold_on $&hold_on" >> clock_edges.txt
  echo "$&period adc_close $&adc_close" >> clock_edges.txt
  echo "$&period clk_rise $&clk_rise" >> clock_edges.txt
  echo "$&period hold_off $&hold_off" >> clock_edges.txt
  echo "$&period adc_open $&adc_open" >> clock_edges.txt
  echo "$&period bypass_on $&bypass_on" >> clock_edges.txt
  echo "$&period track_on $&track_on" >> clock_edges.txt
  echo "$&period tg_on_p $&tg_on_p" >> clock_edges.txt
  let period = period + 1
end

* TERMINAL STRESS AND NODE RANGE OVER THE WHOLE RUN
* Each device is name, drain, gate, source, bulk. A capacitor is listed as plus, plus, minus,
* minus. stress_local_v leaves out the pairs to the grounded p-substrate (an NMOS bulk on vss).
set devices = (
+ xclock.xbias_copy xclock.ramp_bias iref vdd_clock vdd_clock
+ xclock.xbias_diode xclock.ramp_bias xclock.ramp_bias vss vss
+ xclock.xbias_cap xclock.ramp_bias xclock.ramp_bias vss vss
+ xclock.xclock_b_n xclock.clock_b clk vss vss
+ xclock.xclock_b_p xclock.clock_b clk vdd_clock vdd_clock
+ xclock.xbypass_ramp_p xclock.bypass_ramp clk vdd_clock vdd_clock
+ xclock.xbypass_ramp_source xclock.bypass_ramp xclock.ramp_bias xclock.bypass_ramp_tail vss
+ xclock.xbypass_ramp_switch xclock.bypass_ramp_tail clk vss vss
+ xclock.xbypass_ramp_cap xclock.bypass_ramp xclock.bypass_ramp vss vss
+ xclock.xlate_n xclock.clock_late xclock.bypass_ramp vss vss
+ xclock.xlate_p xclock.clock_late xclock.bypass_ramp vdd_clock vdd_clock
+ xclock.xbypass_off_clk_p xclock.bypass_off clk vdd_clock vdd_clock
+ xclock.xbypass_off_late_p xclock.bypass_off xclock.clock_late vdd_clock vdd_clock
+ xclock.xbypass_off_clk_n xclock.bypass_off clk xclock.bypass_stack vss
+ xclock.xbypass_off_late_n xclock.bypass_stack xclock.clock_late vss vss
+ xclock.xbypass_on_n xclock.bypass_on xclock.bypass_off vss vss
+ xclock.xbypass_on_p xclock.bypass_on xclock.bypass_off vdd_clock vdd_clock
+ xclock.xtrack_late1_n xclock.track_late1 xclock.bypass_off vss vss
+ xclock.xtrack_late1_p xclock.track_late1 xclock.bypass_off vdd_clock vdd_clock
+ xclock.xtrack_late2_n xclock.track_late2 xclock.track_late1 vss vss
+ xclock.xtrack_late2_p xclock.track_late2 xclock.track_late1 vdd_clock vdd_clock
+ xclock.xtrack_ramp_source xclock.track_ramp xclock.ramp_bias xclock.track_tail vss
+ xclock.xtrack_ramp_switch xclock.track_tail xclock.clock_b vss vss
+ xclock.xtrack_ramp_cap xclock.track_ramp xclock.track_ramp vss vss
+ xclock.xtrack_reset_p xclock.track_reset xclock.clock_b vdd_clock vdd_clock
+ xclock.xtrack_reset_late_p xclock.track_ramp xclock.track_late2 xclock.track_reset vdd_clock
+ xclock.xtrack_det_n xclock.track_det xclock.track_ramp vss vss
+ xclock.xtrack_det_p xclock.track_det xclock.track_ramp vdd_clock vdd_clock
+ xclock.xtrack_on_n xclock.track_on xclock.track_det vss vss
+ xclock.xtrack_on_p xclock.track_on xclock.track_det vdd_clock vdd_clock
+ xclock.xbypass_pass_n xclock.bypass_off vdd_clock xclock.bypass_pass vss
+ xclock.xbypass_pass_p xclock.bypass_off vss xclock.bypass_pass vdd_clock
+ xclock.xbypass_n bypass xclock.bypass_pass vss vss
+ xclock.xbypass_p bypass xclock.bypass_pass vdd_clock vdd_clock
+ xclock.xbypass_b_n bypass_b xclock.bypass_on vss vss
+ xclock.xbypass_b_p bypass_b xclock.bypass_on vdd_clock vdd_clock
+ xclock.xtrack_pass_n xclock.track_det vdd_clock xclock.track_pass vss
+ xclock.xtrack_pass_p xclock.track_det vss xclock.track_pass vdd_clock
+ xclock.xtrack_n track xclock.track_pass vss vss
+ xclock.xtrack_p track xclock.track_pass vdd_clock vdd_clock
+ xclock.xtrack_b_n track_b xclock.track_on vss vss
+ xclock.xtrack_b_p track_b xclock.track_on vdd_clock vdd_clock
+ xclock.xhold_ramp_p xclock.hold_ramp xclock.track_det vdd_clock vdd_clock
+ xclock.xhold_ramp_source xclock.hold_ramp xclock.ramp_bias xclock.hold_tail vss
+ xclock.xhold_ramp_switch xclock.hold_tail xclock.track_det vss vss
+ xclock.xhold_ramp_cap xclock.hold_ramp xclock.hold_ramp vss vss
+ xclock.xhold_enable_n xclock.hold_enable xclock.hold_ramp vss vss
+ xclock.xhold_enable_p xclock.hold_enable xclock.hold_ramp vdd_clock vdd_clock
+ xclock.xhold_off_clock_p xclock.hold_off xclock.clock_b vdd_clock vdd_clock
+ xclock.xhold_off_enable_p xclock.hold_off xclock.hold_enable vdd_clock vdd_clock
+ xclock.xhold_off_clock_n xclock.hold_off xclock.clock_b xclock.hold_stack vss
+ xclock.xhold_off_enable_n xclock.hold_stack xclock.hold_enable vss vss
+ xclock.xhold_n hold xclock.hold_off vss vss
+ xclock.xhold_p hold xclock.hold_off vdd_clock vdd_clock
+ )
let devicecount = 54

let stressall = 0
let stresslocal = 0
let nodehigh = -10
let nodelow = 10
let k = 0
while k < devicecount
  let atname = 5 * k + 1
  let atdrain = atname + 1
  let atgate = atname + 2
  let atsource = atname + 3
  let atbulk = atname + 4
  set name = $devices[$&atname]
  set node_drain = $devices[$&atdrain]
  set node_gate = $devices[$&atgate]
  set node_source = $devices[$&atsource]
  set node_bulk = $devices[$&atbulk]
  let gs = vecmax(abs(v($node_gate) - v($node_source)))
  let gd = vecmax(abs(v($node_gate) - v($node_drain)))
  let ds = vecmax(abs(v($node_drain) - v($node_source)))
  let gb = vecmax(abs(v($node_gate) - v($node_bulk)))
  let db = vecmax(abs(v($node_drain) - v($node_bulk)))
  let sb = vecmax(abs(v($node_source) - v($node_bulk)))
  let bulkswing = vecmax(abs(v($node_bulk)))
  let channel = gs
  set pair_channel = gate-source
  if gd > channel
    let channel = gd
    set pair_channel = gate-drain
  end
  if ds > channel
    let channel = ds
    set pair_channel = drain-source
  end
  let bulk = gb
  set pair_bulk = gate-bulk
  if db > bulk
    let bulk = db
    set pair_bulk = drain-bulk
  end
  if sb > bulk
    let bulk = sb
    set pair_bulk = source-bulk
  end
  if channel > stresslocal
    let stresslocal = channel
    set local_device = "$name $pair_channel"
  end
  if bulk > stresslocal
    if bulkswing > 0
      let stresslocal = bulk
      set local_device = "$name $pair_bulk"
    end
  end
  if channel > stressall
    let stressall = channel
    set all_device = "$name $pair_channel"
  end
  if bulk > stressall
    let stressall = bulk
    set all_device = "$name $pair_bulk"
  end
  let high = vecmax(v($node_drain))
  if high > nodehigh
    let nodehigh = high
    set high_node = $node_drain
  end
  let low = vecmin(v($node_drain))
  if low < nodelow
    let nodelow = low
    set low_node = $node_drain
  end
  let high = vecmax(v($node_source))
  if high > nodehigh
    let nodehigh = high
    set high_node = $node_source
  end
  let low = vecmin(v($node_source))
  if low < nodelow
    let nodelow = low
    set low_node = $node_source
  end
  let k = k + 1
end
let overshoot = (nodehigh - vsupply) * 1000
let undershoot = -nodelow * 1000
echo "stress_v = $&stressall"
echo "stress_local_v = $&stresslocal"
echo "node_over_vdd_mv = $&overshoot"
echo "node_under_vss_mv = $&undershoot"
echo "worst pair, $all_device"
echo "worst pair off the substrate, $local_device"
echo "highest node, $high_node"
echo "lowest node, $low_node"
.endc

.include run_cost.spice

.end
