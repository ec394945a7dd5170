# GOUSH AMPLIFIER
# Drawn into the core at (x0, y0) with its own substrate ring: four PMOS rows in one well, then the
# NMOS row and the channel of the island y next to the capacitor array above. The bypass switch
# sits in the NMOS row beside the input device, so that y stays a few um long.

# SIZES: total width (um), length (um) and fingers, as in spice/goush_amplifier.spice
array set amplifier_size {
    m1  {320 0.13 32}
    m2  {480 0.13 48}
    mb  {192 0.5 24}
    mbl {32 1 4}
    m3  {624 0.5 78}
    m4  {560 1.5 70}
}
set bypass_size {14 0.13 2}

proc finger {name} {
    lassign $::amplifier_size($name) w l nf
    return [expr {double($w) / $nf}]
}

# Fingers of one device shared out over the PMOS rows, the larger parts first
proc row_share {name rows} {
    lassign $::amplifier_size($name) w l nf
    set parts {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend parts [expr {($nf + $rows - 1 - $k) / $rows}]
    }
    return $parts
}

# Places a device at the cursor, leaving room for its gate riser, and moves the cursor on. A
# device drawn with fewer fingers than span still moves the cursor by span, so that the rows that
# face one channel keep their stripes on the same x.
proc row_device {cursor_var cell type w l nf y even odd gate {span 0}} {
    upvar $cursor_var cursor
    set pitch [expr {$l + 0.38}]
    set span [expr {max($span, $nf)}]
    set half [expr {$nf * $pitch / 2.0}]
    if {[lindex $gate 2] eq "left"} {
        set cursor [expr {$cursor + 0.75}]
    }
    set x [expr {$cursor + $half}]
    mos $cell $type $w $l $nf $x $y $even $odd $gate
    set cursor [expr {$cursor + $span * $pitch + 0.45}]
    if {[lindex $gate 2] eq "right"} {
        set offset [expr {[llength $gate] > 3 ? [lindex $gate 3] : 0.6}]
        set cursor [expr {$cursor + $offset + 0.15}]
    }
    set cursor [expr {$cursor + 0.6}]
}

proc amplifier {x0 y0 width} {
    global amplifier_size bypass_size

    # ROWS AND CHANNELS
    # From the bottom: z (a), row 1, the PMOS supplies (b), row 2, z (b2), row 3, the supplies
    # again (b3), row 4, then the PMOS side (cp) and the NMOS side (c) of the channel below the
    # NMOS row. cp and c are apart so that drops from above and below never meet on one x.
    set p_half [expr {max([finger m3], [finger m4], [finger mbl]) / 2.0 + 0.37}]
    set n_half [expr {max([finger m1], [finger m2], [finger mb]) / 2.0 + 0.37}]
    set base_a [expr {$y0 + 2.2}]
    set row_p1 [expr {$base_a + 0.75 + $p_half}]
    set base_b [expr {$row_p1 + $p_half + 0.6}]
    set row_p2 [expr {$base_b + 1.8 + 0.75 + $p_half}]
    set base_b2 [expr {$row_p2 + $p_half + 0.6}]
    set row_p3 [expr {$base_b2 + 0.75 + $p_half}]
    set base_b3 [expr {$row_p3 + $p_half + 0.6}]
    set row_p4 [expr {$base_b3 + 1.8 + 0.75 + $p_half}]
    set well_top [expr {$row_p4 + $p_half + 0.5}]
    set base_cp [expr {$row_p4 + $p_half + 0.6}]
    set base_c [expr {$base_cp + 1.2}]
    set row_n [expr {$base_c + 1.2 + 0.75 + $n_half}]
    set base_d [expr {$row_n + $n_half + 0.6}]
    set ring_top [expr {$base_d + 2.4 + 0.8}]

    channel a $base_a {z}
    channel b $base_b {vdd vbp vcp source}
    channel b2 $base_b2 {z}
    channel b3 $base_b3 {vdd vbp vcp source}
    channel cp $base_cp {boost z}
    channel c $base_c {z vss cascode}
    channel d $base_d {gate_bypass cascode y vss boost}

    # PMOS ROWS
    # m4 and m3 are split over the four rows, their fingers side by side. Each part of m3 is
    # contacted on the half that faces its bus, drain (z) and source apart, which keeps the metal
    # of z's stripes off the source's.
    set m4_parts [row_share m4 4]
    set m3_parts [row_share m3 4]
    set m4_span [lindex $m4_parts 0]
    set m3_span [lindex $m3_parts 0]
    set xl [expr {$x0 + 2.0}]
    rect nwell [expr {$x0 + 1.5}] [expr {$y0 + 1.6}] [expr {$x0 + $width - 1.5}] $well_top

    set draw::staggered {}
    foreach {row index supply z_chan} [list $row_p1 0 b a $row_p2 1 b b2 $row_p3 2 b3 b2 $row_p4 3 b3 cp] {
        set m4_nf [lindex $m4_parts $index]
        set m3_nf [lindex $m3_parts $index]
        set m3_cell amp_m3_$m3_nf
        lappend draw::staggered $m3_cell

        set cursor $xl
        nwell_tie $cursor [expr {$row - 3.0}] [expr {$row + 3.0}] vdd $supply
        set cursor [expr {$cursor + 0.8}]
        lassign $amplifier_size(m4) w l nf
        row_device cursor amp_m4_$m4_nf sg13_lv_pmos [finger m4] $l $m4_nf $row \
            [list source $supply] [list vdd $supply] [list vbp $supply right] $m4_span
        nwell_tie $cursor [expr {$row - 3.0}] [expr {$row + 3.0}] vdd $supply
        set cursor [expr {$cursor + 0.8}]
        lassign $amplifier_size(m3) w l nf
        row_device cursor $m3_cell sg13_lv_pmos [finger m3] $l $m3_nf $row \
            [list source $supply] [list z $z_chan] [list vcp $supply right] $m3_span
        if {$index == 3} {
            lassign $amplifier_size(mbl) w l nf
            row_device cursor amp_mbl sg13_lv_pmos [finger mbl] $l $nf $row {boost cp} [list vdd $supply] [list vbp $supply right]
        }
        nwell_tie $cursor [expr {$row - 3.0}] [expr {$row + 3.0}] vdd $supply
        if {$cursor > $x0 + $width - 8.5} {
            error "the PMOS row runs into the z riser; widen the amplifier"
        }
    }

    # NMOS ROW
    # The bypass, m1, m2 and mb are contacted like m3, each stripe on the half that faces its bus.
    # The gates of m2 and mb leave on the side away from their drains.
    set cursor [expr {$x0 + 1.8}]
    set draw::staggered {amp_bypass amp_m1 amp_m2 amp_mb}
    lassign $bypass_size w l nf
    row_device cursor amp_bypass sg13_lv_nmos [expr {double($w) / $nf}] $l $nf $row_n {y d} {z c} {gate_bypass d left}
    set stack_x [expr {$cursor - 0.3}]
    lassign $amplifier_size(m1) w l nf
    row_device cursor amp_m1 sg13_lv_nmos [finger m1] $l $nf $row_n {vss c} {cascode d} {y d left}
    lassign $amplifier_size(m2) w l nf
    row_device cursor amp_m2 sg13_lv_nmos [finger m2] $l $nf $row_n {cascode d} {z c} {boost d right}
    lassign $amplifier_size(mb) w l nf
    row_device cursor amp_mb sg13_lv_nmos [finger mb] $l $nf $row_n {vss c} {boost d} {cascode c right}
    set draw::staggered {}
    if {$cursor > $x0 + $width - 1.5} {
        error "the NMOS row runs into the ring; widen the amplifier"
    }

    # ISLAND
    # y rises to the C2 plates on TopMetal1 straight from its bus, between the bypass and m1.
    via 3 6 $stack_x [bus_y d y]
    bus_reach d y $stack_x
    set ::island_stack [list $stack_x [bus_y d y]]

    # RISERS BETWEEN CHANNELS
    # z sits next to vdd, and the bias lines keep clear of it.
    set right [expr {$x0 + $width}]
    riser [expr {$right - 7.0}] z {a b2 cp c}
    riser [expr {$right - 6.0}] vdd {b b3}
    riser [expr {$right - 5.0}] vcp {b b3}
    riser [expr {$right - 4.0}] vbp {b b3}
    riser [expr {$right - 3.0}] source {b b3}
    riser [expr {$right - 8.0}] boost {cp d}
    riser [expr {$right - 9.0}] cascode {c d}

    # RING
    set left [expr {$x0 + 0.5}]
    set right [expr {$x0 + $width - 0.5}]
    substrate_ring $left [expr {$y0 + 0.5}] $right $ring_top
    foreach chan {c d} {
        foreach x [list $left $right] {
            via 1 3 $x [bus_y $chan vss]
            bus_reach $chan vss $x
        }
    }
    return $ring_top
}
