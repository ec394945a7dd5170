# GOUSH CLOCK DRIVER
# Four rows, each a run of NMOS groups and PMOS wells between a channel below and one above. From
# the bottom: the hold gate, the three ramps with the ramp bias, the bypass gate and drivers, and
# the track chain and drivers. The ramps sit beside the rows they start (hold) and end in (bypass),
# and every output bus runs to the right edge, which faces the core's clock risers.

# DEVICES
# Every stripe and gate drops to a bus of its own row's channels, lo below and hi above. Sizes
# are as in spice/goush_clock.spice; a wide device is drawn with more, narrower fingers.
proc device {cursor_var cell type w l nf y source drain gate} {
    upvar $cursor_var cursor
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    lassign $gate gate_net gate_chan side
    if {$side eq "left"} {
        set cursor [expr {$cursor + 0.75}]
    }
    set x [expr {$cursor + $half}]
    mos $cell $type $w $l $nf $x $y $source $drain $gate
    set cursor [expr {$cursor + $nf * $pitch + 0.45}]
    if {$side eq "right"} {
        set cursor [expr {$cursor + 0.75}]
    }
    set cursor [expr {$cursor + 0.6}]
    return $x
}

# An n-well from the cursor to the end of its PMOS group, tied to vdd at both ends
proc well_open {cursor_var y half chan} {
    upvar $cursor_var cursor
    set cursor [expr {$cursor + 0.9}]
    set ::well_left $cursor
    nwell_tie [expr {$cursor + 0.6}] [expr {$y - $half + 0.3}] [expr {$y + $half - 0.3}] vdd $chan
    set cursor [expr {$cursor + 1.2}]
}

proc well_close {cursor_var y half chan} {
    upvar $cursor_var cursor
    nwell_tie [expr {$cursor + 0.1}] [expr {$y - $half + 0.3}] [expr {$y + $half - 0.3}] vdd $chan
    set right [expr {$cursor + 0.7}]
    rect nwell $::well_left [expr {$y - $half - 0.6}] $right [expr {$y + $half + 0.6}]
    set cursor [expr {$right + 0.9}]
}

# SUBSTRATE TIES
# A vss track of a channel is a p+ tie strip under its metal1, across the whole block between the
# sides of the ring.
proc tie_strip {chan name x1 x2} {
    set y [bus_y $chan $name]
    rect psc [expr {$x1 + 0.5}] [expr {$y - 0.08}] [expr {$x2 - 0.5}] [expr {$y + 0.08}]
    rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    bus_reach $chan $name $x1
    bus_reach $chan $name $x2
}

# A MIM capacitor with its bottom plate on vss. Its top plate is reached by TopMetal1 from a via
# stack at (stack_x, stack_y) on the node's bus, and the plate is centred offset um away from the
# stack along the x or y axis. A metal5 tab at ground_x joins the bottom plate to the ring at
# ring_y.
proc mim {cell size stack_x stack_y bottom axis offset ground_x ring_y} {
    generate $cell cap_cmim [list w $size l $size doports 0]
    if {$axis eq "x"} {
        set x [expr {$stack_x + $offset}]
        set y $stack_y
        rect metal6 [expr {min($stack_x, $x) - 0.5}] [expr {$y - 0.82}] [expr {max($stack_x, $x) + 0.5}] [expr {$y + 0.82}]
    } else {
        set x $stack_x
        set y [expr {$stack_y + $offset}]
        rect metal6 [expr {$x - 0.82}] [expr {min($stack_y, $y) - 0.5}] [expr {$x + 0.82}] [expr {max($stack_y, $y) + 0.5}]
    }
    place $cell $x $y
    via $bottom 6 $stack_x $stack_y
    via 1 5 $ground_x $ring_y
    set edge [expr {$size / 2.0 + 0.3}]
    set plate_y [expr {$ring_y < $y ? $y - $edge : $y + $edge}]
    rect metal5 [expr {$ground_x - 0.35}] [expr {min($ring_y, $plate_y) - 0.35}] [expr {$ground_x + 0.35}] [expr {max($ring_y, $plate_y) + 0.35}]
}

proc clock_driver {} {
    begin_cell goush_clock
    set draw::riser_xs {}
    set left 0.5
    set x0 2.5

    # ROW GEOMETRY
    # Each row's fingers are at most 6 um wide. Channels start 1.3 um beyond the widest finger.
    set half 3.0
    set gap 1.3
    set rows {
        hold {clk vss_c clock_b gap_a hold_enable vss_a hold_stack vss_b} {vss_c hold_off gap_a vdd gap_b hold vss_d clock_b}
        ramp {clk vss_d clock_b track_det vbp track_late2 vss_a ramp_bias vss_b {bypass_ramp_tail track_tail hold_tail} vss_c}
             {vdd vss_a {bypass_ramp track_ramp hold_ramp} vss_b clock_late track_det hold_enable track_reset}
        bypass {clk clock_late vss_a bypass_stack vss_b vdd} {vdd gap_a bypass_off gap_b bypass_pass gap_c bypass_on vss_a bypass gap_d bypass_b vss_b}
        track {clk gap_a bypass_off vss_a track_det_stack vss_b} {vdd track_late1 track_late2 track_late3 track_det vss_c track_pass track_on vss_a track track_b vss_b}
    }
    set base 2.0
    foreach {row lo_nets hi_nets} $rows {
        set lo [string index $row 0]_lo
        set hi [string index $row 0]_hi
        channel $lo $base $lo_nets
        set row_y($row) [expr {$base + 0.6 * ([llength $lo_nets] - 1) + $gap + $half}]
        channel $hi [expr {$row_y($row) + $half + $gap}] $hi_nets
        set base [expr {[lindex [channel_span $hi] 1] + 1.2}]
    }
    foreach chan {h_lo h_hi r_lo r_hi b_lo b_hi t_lo t_hi} {
        foreach track $draw::channel_nets($chan) {
            if {[string match vss_* $track]} {
                lappend draw::metal1 $chan,$track
            }
        }
    }
    foreach net {ramp_bias bypass_ramp_tail track_tail hold_tail} {
        lappend draw::metal1 r_lo,$net
    }
    foreach net {bypass_ramp track_ramp hold_ramp} {
        lappend draw::metal1 r_hi,$net
    }
    set draw::staggered {}

    # RAMP ROW
    # The three ramp nodes share one metal1 track between two vss strips, and so do the three
    # tails and ramp_bias in the channel below.
    set cursor $x0
    set y $row_y(ramp)
    device cursor bias_diode sg13_lv_nmos 0.5 0.3 1 $y {vss_c r_lo} {ramp_bias r_lo} {ramp_bias r_lo right}
    well_open cursor $y $half r_hi
    device cursor bias_copy sg13_lv_pmos 4 1 2 $y {vdd r_hi} {ramp_bias r_lo} {vbp r_lo right}
    well_close cursor $y $half r_hi

    set ramp_x(bypass) $cursor
    device cursor bypass_ramp_switch sg13_lv_nmos 5 0.13 2 $y {vss_c r_lo} {bypass_ramp_tail r_lo} {clk r_lo left}
    device cursor bypass_ramp_source sg13_lv_nmos 3 0.3 3 $y {bypass_ramp_tail r_lo} {bypass_ramp r_hi} {ramp_bias r_lo right}
    set late_x [device cursor late_n sg13_lv_nmos 1 0.13 1 $y {vss_c r_lo} {clock_late r_hi} {bypass_ramp r_hi right}]
    well_open cursor $y $half r_hi
    device cursor late_p sg13_lv_pmos 4 0.13 2 $y {vdd r_hi} {clock_late r_hi} {bypass_ramp r_hi right}
    device cursor bypass_ramp_p sg13_lv_pmos 2 0.13 1 $y {vdd r_hi} {bypass_ramp r_hi} {clk r_lo right}
    well_close cursor $y $half r_hi

    set ramp_x(track) $cursor
    device cursor track_ramp_switch sg13_lv_nmos 4 0.13 4 $y {vss_c r_lo} {track_tail r_lo} {clock_b r_lo left}
    device cursor track_ramp_source sg13_lv_nmos 4 0.3 5 $y {track_tail r_lo} {track_ramp r_hi} {ramp_bias r_lo right}
    device cursor track_det_n sg13_lv_nmos 2 0.13 1 $y {vss_c r_lo} {track_det r_hi} {track_ramp r_hi right}
    well_open cursor $y $half r_hi
    device cursor track_det_p sg13_lv_pmos 4 0.13 6 $y {vdd r_hi} {track_det r_hi} {track_ramp r_hi right}
    device cursor track_reset_late_p sg13_lv_pmos 2.5 0.13 2 $y {track_reset r_hi} {track_ramp r_hi} {track_late2 r_lo right}
    device cursor track_reset_p sg13_lv_pmos 2.5 0.13 2 $y {vdd r_hi} {track_reset r_hi} {clock_b r_lo right}
    well_close cursor $y $half r_hi

    set ramp_x(hold) $cursor
    device cursor hold_ramp_switch sg13_lv_nmos 4 0.13 2 $y {vss_c r_lo} {hold_tail r_lo} {track_det r_lo left}
    device cursor hold_ramp_source sg13_lv_nmos 5 0.3 2 $y {hold_tail r_lo} {hold_ramp r_hi} {ramp_bias r_lo right}
    set enable_x [device cursor hold_enable_n sg13_lv_nmos 4 0.13 2 $y {vss_c r_lo} {hold_enable r_hi} {hold_ramp r_hi right}]
    well_open cursor $y $half r_hi
    device cursor hold_enable_p sg13_lv_pmos 4 0.13 4 $y {vdd r_hi} {hold_enable r_hi} {hold_ramp r_hi right}
    device cursor hold_ramp_p sg13_lv_pmos 2 0.13 1 $y {vdd r_hi} {hold_ramp r_hi} {track_det r_lo right}
    well_close cursor $y $half r_hi
    set ramp_end $cursor

    # HOLD GATE ROW
    # Under the hold ramp, so hold_enable drops straight down to it. The clock inverter sits just
    # left of it, between the hold gate and the track ramp switch, which take clock_b.
    set cursor [expr {$ramp_x(hold) - 12.5}]
    set y $row_y(hold)
    device cursor clock_b_n sg13_lv_nmos 3 0.13 1 $y {vss_b h_lo} {clock_b h_hi} {clk h_lo left}
    well_open cursor $y $half h_hi
    device cursor clock_b_p sg13_lv_pmos 3.5 0.13 4 $y {vdd h_hi} {clock_b h_hi} {clk h_lo right}
    well_close cursor $y $half h_hi
    set clock_b_x [expr {$cursor - 0.4}]
    device cursor hold_off_enable_n sg13_lv_nmos 4 0.13 3 $y {vss_b h_lo} {hold_stack h_lo} {hold_enable h_lo left}
    device cursor hold_stack_clear sg13_lv_nmos 1 0.13 1 $y {vss_b h_lo} {hold_stack h_lo} {clk h_lo right}
    device cursor hold_off_clock_n sg13_lv_nmos 4 0.13 3 $y {hold_stack h_lo} {hold_off h_hi} {clock_b h_lo right}
    device cursor hold_n sg13_lv_nmos 5.5 0.13 2 $y {vss_b h_lo} {hold h_hi} {hold_off h_hi right}
    well_open cursor $y $half h_hi
    device cursor hold_off_enable_p sg13_lv_pmos 1.3 0.13 1 $y {vdd h_hi} {hold_off h_hi} {hold_enable h_lo right}
    device cursor hold_off_clock_p sg13_lv_pmos 5 0.13 2 $y {vdd h_hi} {hold_off h_hi} {clock_b h_lo right}
    device cursor hold_p sg13_lv_pmos 4.4 0.13 5 $y {vdd h_hi} {hold h_hi} {hold_off h_hi right}
    well_close cursor $y $half h_hi
    set hold_end $cursor

    # BYPASS ROW
    set cursor $x0
    set y $row_y(bypass)
    device cursor bypass_off_late_n sg13_lv_nmos 4.8 0.13 3 $y {vss_b b_lo} {bypass_stack b_lo} {clock_late b_lo left}
    device cursor bypass_on_n sg13_lv_nmos 3 0.13 2 $y {vss_b b_lo} {bypass_on b_hi} {bypass_off b_hi right}
    device cursor bypass_pass_n sg13_lv_nmos 3 0.13 2 $y {bypass_pass b_hi} {bypass_off b_hi} {vdd b_hi right}
    device cursor bypass_off_clk_n sg13_lv_nmos 4.8 0.13 3 $y {bypass_stack b_lo} {bypass_off b_hi} {clk b_lo right}
    well_open cursor $y $half b_hi
    set draw::staggered bypass_off_clk_p
    device cursor bypass_off_clk_p sg13_lv_pmos 5 0.15 6 $y {vdd b_lo} {bypass_off b_hi} {clk b_lo right}
    set draw::staggered {}
    device cursor bypass_off_late_p sg13_lv_pmos 4 0.13 1 $y {vdd b_hi} {bypass_off b_hi} {clock_late b_lo right}
    device cursor bypass_pass_p sg13_lv_pmos 3.67 0.13 3 $y {bypass_pass b_hi} {bypass_off b_hi} {vss_b b_lo right}
    device cursor bypass_on_p sg13_lv_pmos 3.9 0.13 4 $y {vdd b_hi} {bypass_on b_hi} {bypass_off b_hi right}
    device cursor bypass_b_p sg13_lv_pmos 4.15 0.13 2 $y {vdd b_hi} {bypass_b b_hi} {bypass_on b_hi right}
    device cursor bypass_p sg13_lv_pmos 4.33 0.13 6 $y {vdd b_hi} {bypass b_hi} {bypass_pass b_hi right}
    well_close cursor $y $half b_hi
    device cursor bypass_n sg13_lv_nmos 3.67 0.13 3 $y {vss_b b_lo} {bypass b_hi} {bypass_pass b_hi right}
    device cursor bypass_b_n sg13_lv_nmos 3.25 0.13 2 $y {vss_b b_lo} {bypass_b b_hi} {bypass_on b_hi right}
    set bypass_end $cursor

    # TRACK ROW
    set cursor $x0
    set y $row_y(track)
    device cursor track_late1_n sg13_lv_nmos 1 0.13 1 $y {vss_b t_lo} {track_late1 t_hi} {bypass_off t_lo left}
    device cursor track_late2_n sg13_lv_nmos 3 0.13 2 $y {vss_b t_lo} {track_late2 t_hi} {track_late1 t_hi right}
    device cursor track_late3_n sg13_lv_nmos 2 0.13 1 $y {vss_b t_lo} {track_late3 t_hi} {track_late2 t_hi right}
    well_open cursor $y $half t_hi
    device cursor track_late1_p sg13_lv_pmos 2 0.13 1 $y {vdd t_hi} {track_late1 t_hi} {bypass_off t_lo right}
    device cursor track_late2_p sg13_lv_pmos 3 0.13 2 $y {vdd t_hi} {track_late2 t_hi} {track_late1 t_hi right}
    device cursor track_late3_p sg13_lv_pmos 4 0.13 1 $y {vdd t_hi} {track_late3 t_hi} {track_late2 t_hi right}
    well_close cursor $y $half t_hi
    device cursor track_det_late_n sg13_lv_nmos 6 0.13 3 $y {vss_b t_lo} {track_det_stack t_lo} {track_late3 t_hi left}
    device cursor track_det_clock_n sg13_lv_nmos 6 0.13 3 $y {track_det_stack t_lo} {track_det t_hi} {clk t_lo right}
    device cursor track_pass_n sg13_lv_nmos 4 0.13 2 $y {track_pass t_hi} {track_det t_hi} {vdd t_hi right}
    device cursor track_on_n sg13_lv_nmos 2.5 0.13 2 $y {vss_b t_lo} {track_on t_hi} {track_det t_hi right}
    well_open cursor $y $half t_hi
    device cursor track_on_p sg13_lv_pmos 4 0.13 4 $y {vdd t_hi} {track_on t_hi} {track_det t_hi right}
    device cursor track_pass_p sg13_lv_pmos 4 0.13 3 $y {track_pass t_hi} {track_det t_hi} {vss_b t_lo right}
    device cursor track_b_p sg13_lv_pmos 4 0.13 6 $y {vdd t_hi} {track_b t_hi} {track_on t_hi right}
    device cursor track_p sg13_lv_pmos 4 0.13 8 $y {vdd t_hi} {track t_hi} {track_pass t_hi right}
    well_close cursor $y $half t_hi
    device cursor track_b_n sg13_lv_nmos 4 0.13 3 $y {vss_b t_lo} {track_b t_hi} {track_on t_hi right}
    device cursor track_n sg13_lv_nmos 4 0.13 4 $y {vss_b t_lo} {track t_hi} {track_pass t_hi right}
    set track_end $cursor

    # OUTLINE
    set right [expr {max($hold_end, $ramp_end, $bypass_end, $track_end) + 1.5}]
    set top [expr {[lindex [channel_span t_hi] 1] + 1.2}]
    set ::clock_size [list $right $top]

    # RISERS BETWEEN ROWS
    riser 1.4 vdd {h_hi r_hi b_lo b_hi t_hi}
    riser 2.0 clk {h_lo r_lo b_lo t_lo}
    riser [expr {$late_x + 0.9}] clock_late {r_hi b_lo}
    riser [expr {$enable_x + 0.9}] hold_enable {r_hi h_lo}
    riser [expr {$ramp_x(hold) - 0.3}] track_det {r_lo r_hi t_hi}
    riser [expr {$ramp_x(track) + 12.0}] track_late2 {r_lo t_hi}
    riser $clock_b_x clock_b {h_lo h_hi r_lo}
    riser [expr {$x0 + 0.3}] bypass_off {b_hi t_lo}

    # CAPACITORS
    # Every bottom plate is vss and lies over the rows, so it shields them from the top plates. Each
    # top plate is reached by TopMetal1 from a via stack on its node's bus, at a place of the
    # channel that no drop or riser uses.
    set bottom 0.5
    set ceiling [expr {$top - 0.5}]
    set stack_bias [free_x r_lo 6.0]
    set stack_bypass [free_x r_hi [expr {$ramp_x(bypass) + 5.0}]]
    set stack_track [free_x r_hi [expr {$ramp_x(track) + 9.0}]]
    set stack_hold [free_x r_hi [expr {$ramp_x(hold) + 6.0}]]
    set stack_bypass_stack [free_x b_lo [expr {$ramp_x(bypass) + 10.0}]]
    set stack_det_stack [free_x t_lo 16.0]
    set mims [list \
        bias_cap 33 r_lo ramp_bias $stack_bias 1 x [expr {-18.0 - $stack_bias}] 0.5 $bottom \
        bypass_ramp_cap 13.5 r_hi bypass_ramp $stack_bypass 1 y -8.4 [expr {$stack_bypass - 3.0}] $bottom \
        track_ramp_cap 1.8 r_hi track_ramp $stack_track 1 y -2.5 $stack_track $bottom \
        hold_ramp_cap 5.8 r_hi hold_ramp $stack_hold 1 y -4.5 $stack_hold $bottom \
        bypass_stack_cap 5.5 b_lo bypass_stack $stack_bypass_stack 3 y 4.4 $stack_bypass_stack $ceiling \
        track_det_stack_cap 8 t_lo track_det_stack $stack_det_stack 3 y 5.6 $stack_det_stack $ceiling]
    foreach {cell size chan net stack_x layer axis offset ground_x ring_y} $mims {
        set stack_y [bus_y $chan $net]
        bus_reach $chan $net $stack_x
        mim $cell $size $stack_x $stack_y $layer $axis $offset $ground_x $ring_y
    }
    # The bias capacitor lies left of the ring, so its tab turns along the ring's corner.
    set plate_edge [expr {[bus_y r_lo ramp_bias] - 33 / 2.0 - 0.3}]
    rect metal5 -2.0 [expr {$plate_edge - 0.35}] 0.85 [expr {$plate_edge + 0.8}]

    # SUBSTRATE TIES AND RING
    foreach chan {h_lo h_hi r_lo r_hi b_lo b_hi t_lo t_hi} {
        foreach track $draw::channel_nets($chan) {
            if {[string match vss_* $track]} {
                tie_strip $chan $track $left [expr {$right - 0.5}]
            }
        }
    }
    substrate_ring $left $left [expr {$right - 0.5}] [expr {$top - 0.5}]

    # OUTPUTS
    # Each pair runs side by side from the drivers to the right edge, both buses the same length.
    foreach {chan first second} {b_hi bypass bypass_b t_hi track track_b} {
        set xs [concat $draw::bus_span($chan,$first) $draw::bus_span($chan,$second)]
        set start [lindex [lsort -real $xs] 0]
        foreach net [list $first $second] {
            bus_reach $chan $net $start
            bus_reach $chan $net $right
        }
    }
    bus_reach h_hi hold $right
    bus_reach r_lo vbp 0.0

    buses_paint

    # PORTS
    foreach {net chan} {bypass b_hi bypass_b b_hi track t_hi track_b t_hi hold h_hi} {
        pin $net metal3 [expr {$right - 0.1}] [bus_y $chan $net]
    }
    pin vbp metal3 0.1 [bus_y r_lo vbp]
    pin clk metal4 2.0 [bus_y t_lo clk]
    pin vdd metal4 1.4 [bus_y t_hi vdd]
    pin vss metal1 [expr {$right / 2.0}] [bus_y t_hi vss_b]
    name_net ramp_bias metal1 [expr {$x0 + 1.0}] [bus_y r_lo ramp_bias]
}

# Lowest and highest bus y of a channel
proc channel_span {chan} {
    set base $draw::channel_base($chan)
    return [list $base [expr {$base + 0.6 * ([llength $draw::channel_nets($chan)] - 1)}]]
}

# First x at or right of x that no drop or riser of the channel comes within 0.8 um of
proc free_x {chan x} {
    set used $draw::riser_xs
    foreach key [array names draw::bus_span $chan,*] {
        set used [concat $used $draw::bus_span($key)]
    }
    set found 0
    while {!$found} {
        set found 1
        foreach other $used {
            if {abs($other - $x) < 0.8} {
                set found 0
                set x [expr {$other + 0.85}]
                break
            }
        }
    }
    return $x
}
