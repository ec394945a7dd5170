GOUSH gate bootstrap, design bench
.include ../spice/goush_bootstrap.spice

.param level=0.55

* SUPPLY
* Every node starts at 0 V, so the capacitors charge during the first off phase.
Vsupply vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0
Vsense_tg vdd vdd_tg 0
Vsense_bp vdd vdd_bp 0

* CLOCK DRIVER
Vclock clock_in vss pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vclock_b clock_b_in vss pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclock clock_in clock 50
Rclock_b clock_b_in clock_b 50
XMon_b_n on_b clock vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XMon_b_p on_b clock vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4
XMon_n on clock_b vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XMon_p on clock_b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4

* BOTTOM-PLATE RESET
* High from 200 ps after on_b rises to 200 ps before it falls, as the hold phase is in the core.
Vreset reset_in vss pulse({vdd} 0 0.2n 100p 100p 4.5n 10n)
Rreset reset_in reset_drive 50
XMreset_n reset reset_drive vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMreset_p reset reset_drive vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2

* INPUT SWITCH OF THE TRANSMISSION GATE
Vlevel_tg level_tg vss pwl(0 0 100p {level})
Rsource_tg level_tg vin 50
Vsense_vin vin source_tg 0
Xtg source_tg gate_tg on on_b reset vdd_tg vss goush_bootstrap
XMswitch_tg hold gate_tg vin vss sg13_lv_nmos w=40u l=0.13u ng=8
XChold hold vss cap_cmim w=28.28u l=28.28u

* BYPASS SWITCH ACROSS THE AMPLIFIER
Vlevel_bp level_bp vss pwl(0 0 100p {level})
Rsource_bp level_bp z 100
Vsense_z z source_bp 0
Xbp source_bp gate_bp on on_b reset vdd_bp vss goush_bootstrap
XMswitch_bp amp_in gate_bp z vss sg13_lv_nmos w=14u l=0.13u ng=2
XCamp amp_in vss cap_cmim w=14.14u l=14.14u

.control
* Vectors read back with $& carry no underscore, because ngspice ends the
* name there.
set tags = ( 300 550 750 )
set sep = _

* STRESS LIST
* Each device is name, drain, gate, source, bulk. A capacitor is listed as
* plus, plus, minus, minus.
set devices = (
+ xtg.cboost xtg.top xtg.top xtg.bottom xtg.bottom
+ xtg.mcharge xtg.top gate_tg vdd_tg xtg.top
+ xtg.mpass gate_tg xtg.pass_gate xtg.top xtg.top
+ xtg.mrelease xtg.pass_gate on vdd_tg vdd_tg
+ xtg.mstart xtg.pass_gate on xtg.bottom vss
+ xtg.mfollow xtg.pass_gate gate_tg xtg.bottom vss
+ xtg.mtrack source_tg gate_tg xtg.bottom vss
+ xtg.mprecharge vdd_tg on xtg.precharge vss
+ xtg.mkeeper xtg.precharge on_b vdd_tg vdd_tg
+ xtg.mcascode gate_tg vdd_tg xtg.precharge vss
+ xtg.mdischarge xtg.precharge on_b vss vss
+ xtg.mreset xtg.bottom reset vss vss
+ xbp.cboost xbp.top xbp.top xbp.bottom xbp.bottom
+ xbp.mcharge xbp.top gate_bp vdd_bp xbp.top
+ xbp.mpass gate_bp xbp.pass_gate xbp.top xbp.top
+ xbp.mrelease xbp.pass_gate on vdd_bp vdd_bp
+ xbp.mstart xbp.pass_gate on xbp.bottom vss
+ xbp.mfollow xbp.pass_gate gate_bp xbp.bottom vss
+ xbp.mtrack source_bp gate_bp xbp.bottom vss
+ xbp.mprecharge vdd_bp on xbp.precharge vss
+ xbp.mkeeper xbp.precharge on_b vdd_bp vdd_bp
+ xbp.mcascode gate_bp vdd_bp xbp.precharge vss
+ xbp.mdischarge xbp.precharge on_b vss vss
+ xbp.mreset xbp.bottom reset vss vss
+ xmswitch_tg hold gate_tg vin vss
+ xmswitch_bp amp_in gate_bp z vss
+ )
let devicecount = 26

let stressall = 0
let stresslocal = 0
let fracmin = 10
let droopmax = 0
let offmax = 0
let tonmax = 0
let tfallmax = 0
let powermax = 0
let chargemax = 0
let index = 0
foreach level_value 0.30 0.55 0.75
  let index = index + 1
  set tag = $tags[$&index]
  alterparam level = $level_value
  reset
  tran 2p 35.5n

  * EDGES OF THE THIRD PERIOD
  meas tran supply find v(vdd) at=20n
  let half = supply / 2
  meas tran tfirstedge when v(on)=$&half rise=1 td=3n
  meas tran tonedge when v(on)=$&half rise=1 td=23n
  meas tran toffedge when v(on_b)=$&half rise=1 td=28n
  let tfirst = tfirstedge + 1n
  let tsettled = tonedge + 1n
  let tend = toffedge - 50p
  let tquiet = toffedge + 1n
  let tquietend = toffedge + 4.8n
  let tperiod = toffedge - 10n
  let tstart = tonedge - 100p
  let tstop = toffedge - 100p

  let case_index = 0
  foreach case tg bp
    let case_index = case_index + 1
    if case_index eq 1
      let gate = v(gate_tg)
      let vgs = v(gate_tg) - v(vin)
      let i_supply = i(vsense_tg)
      let i_source = i(vsense_vin)
    else
      let gate = v(gate_bp)
      let vgs = v(gate_bp) - v(z)
      let i_supply = i(vsense_bp)
      let i_source = i(vsense_z)
    end

    * GATE-SOURCE IN THE ON PHASE
    meas tran vgsfirst find vgs at=$&tfirst
    meas tran vgson find vgs at=$&tsettled
    meas tran vgsend find vgs at=$&tend
    meas tran gate_on find gate at=$&tsettled
    meas tran gate_end find gate at=$&tend
    let droop = (vgson - vgsend) * 1000
    let frac = vgsend / supply
    if vgson < vgsend
      let frac = vgson / supply
    end
    if vgsfirst / supply < frac
      let frac = vgsfirst / supply
    end

    * GATE IN THE OFF PHASE
    meas tran gate_off_max max gate from=$&tquiet to=$&tquietend
    meas tran gate_off_min min gate from=$&tquiet to=$&tquietend
    let gateoff = 1000 * gate_off_max
    if -gate_off_min > gate_off_max
      let gateoff = -1000 * gate_off_min
    end

    * TURN-ON AND TURN-OFF
    let rise20 = 0.2 * gate_on
    let rise50 = 0.5 * gate_on
    let rise80 = 0.8 * gate_on
    let fall20 = 0.2 * gate_end
    let fall50 = 0.5 * gate_end
    let fall80 = 0.8 * gate_end
    meas tran t_rise_20 when gate=$&rise20 rise=1 td=$&tstart
    meas tran t_rise_50 when gate=$&rise50 rise=1 td=$&tstart
    meas tran t_rise_80 when gate=$&rise80 rise=1 td=$&tstart
    meas tran t_fall_80 when gate=$&fall80 fall=1 td=$&tstop
    meas tran t_fall_50 when gate=$&fall50 fall=1 td=$&tstop
    meas tran t_fall_20 when gate=$&fall20 fall=1 td=$&tstop
    let ton = (t_rise_50 - tonedge) * 1e12
    let trise = (t_rise_80 - t_rise_20) * 1e12
    let toff = (t_fall_50 - toffedge) * 1e12
    let tfall = (t_fall_20 - t_fall_80) * 1e12

    * SUPPLY POWER AND SOURCE CHARGE OVER ONE PERIOD
    meas tran i_avg avg i_supply from=$&tperiod to=$&toffedge
    meas tran q_source integ i_source from=$&tperiod to=$&toffedge
    let power = i_avg * supply * 1e6
    let charge = q_source * 1e15

    echo "vgs_first_$case$sep$tag = $&vgsfirst"
    echo "vgs_on_$case$sep$tag = $&vgson"
    echo "vgs_end_$case$sep$tag = $&vgsend"
    echo "vgs_frac_$case$sep$tag = $&frac"
    echo "droop_mv_$case$sep$tag = $&droop"
    echo "gate_off_mv_$case$sep$tag = $&gateoff"
    echo "ton_ps_$case$sep$tag = $&ton"
    echo "trise_ps_$case$sep$tag = $&trise"
    echo "toff_ps_$case$sep$tag = $&toff"
    echo "tfall_ps_$case$sep$tag = $&tfall"
    echo "power_uw_$case$sep$tag = $&power"
    echo "charge_fc_$case$sep$tag = $&charge"

    if frac < fracmin
      let fracmin = frac
    end
    if droop > droopmax
      let droopmax = droop
    end
    if gateoff > offmax
      let offmax = gateoff
    end
    if ton > tonmax
      let tonmax = ton
    end
    if tfall > tfallmax
      let tfallmax = tfall
    end
    if power > powermax
      let powermax = power
    end
    if charge > chargemax
      let chargemax = charge
    end
  end

  * TERMINAL STRESS OVER THE WHOLE RUN
  * stresslocal leaves out the pairs to the grounded p-substrate (an NMOS
  * bulk on vss), which the boosted gate exceeds by construction.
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
      set local_device = "$name $pair_channel at level $level_value"
    end
    if bulk > stresslocal
      if bulkswing > 0
        let stresslocal = bulk
        set local_device = "$name $pair_bulk at level $level_value"
      end
    end
    if channel > stressall
      let stressall = channel
      set all_device = "$name $pair_channel at level $level_value"
    end
    if bulk > stressall
      let stressall = bulk
      set all_device = "$name $pair_bulk at level $level_value"
    end
    let k = k + 1
  end
end

* CLOCK EDGES OF THE LAST RUN
let on20 = 0.2 * supply
let on80 = 0.8 * supply
meas tran on_rise_start when v(on)=$&on20 rise=1 td=23n
meas tran on_rise_stop when v(on)=$&on80 rise=1 td=23n
meas tran on_b_rise_start when v(on_b)=$&on20 rise=1 td=28n
meas tran on_b_rise_stop when v(on_b)=$&on80 rise=1 td=28n
meas tran on_fall when v(on)=$&half fall=1 td=28n
let edgeon = (on_rise_stop - on_rise_start) * 1e12
let edgeonb = (on_b_rise_stop - on_b_rise_start) * 1e12
let skew = (toffedge - on_fall) * 1e12

echo "vgs_frac_min = $&fracmin"
echo "droop_mv_max = $&droopmax"
echo "gate_off_mv_max = $&offmax"
echo "ton_ps_max = $&tonmax"
echo "tfall_ps_max = $&tfallmax"
echo "power_uw_max = $&powermax"
echo "charge_fc_max = $&chargemax"
echo "clock_on_rise_ps = $&edgeon"
echo "clock_on_b_rise_ps = $&edgeonb"
echo "clock_skew_ps = $&skew"
echo "stress_v = $&stressall"
echo "stress_local_v = $&stresslocal"
echo "worst pair, $all_device"
echo "worst pair off the substrate, $local_device"
.endc

.end
