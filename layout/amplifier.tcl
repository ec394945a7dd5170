# GOUSH AMPLIFIER
# Drawn into the core at (x0, y0) with its own substrate ring: two PMOS rows in one well, then the
# NMOS row and the channel of the island y next to the capacitor array above. The bypass switch
# sits in the NMOS row beside the input device, so that y stays a few um long.

# SIZES: total width (um), length (um) and fingers, as in spice/goush_amplifier.spice
array set amplifier_size {
    m1  {120 0.3 12}
    m2  {120 0.2 12}
    mb  {24 1 3}
    mbl {8 1 1}
    m3  {312 0.5 39}
    m4  {384 1 48}
}
set bypass_size {14 0.13 2}

proc finger {name} {
    lassign $::amplifier_size($name) w l nf
    return [expr {double($w) / $nf}]
}

# Places a device at the cursor, leaving room for its gate riser, and moves the cursor on
proc row_device {cursor_var cell type w l nf y even odd gate} {
    upvar $cursor_var cursor
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    if {[lindex $gate 2] eq "left"} {
        set cursor [expr {$cursor + 0.75}]
    }
    set x [expr {$cursor + $half}]
    mos $cell $type $w $l $nf $x $y $even $odd $gate
    set cursor [expr {$x + $half + 0.45}]
    if {[lindex $gate 2] eq "right"} {
        set offset [expr {[llength $gate] > 3 ? [lindex $gate 3] : 0.6}]
        set cursor [expr {$cursor + $offset + 0.15}]
    }
    set cursor [expr {$cursor + 0.6}]
}

proc amplifier {x0 y0 width} {
    global amplifier_size bypass_size

    set p_half [expr {max([finger m3], [finger m4], [finger mbl]) / 2.0 + 0.37}]
    set n_half [expr {max([finger m1], [finger m2], [finger mb]) / 2.0 + 0.37}]
    set row_p1 [expr {$y0 + 2.2 + $p_half}]
    set base_b [expr {$row_p1 + $p_half + 0.6}]
    set row_p2 [expr {$base_b + 2.4 + 0.75 + $p_half}]
    set well_top [expr {$row_p2 + $p_half + 0.5}]
    set base_c [expr {$well_top + 1.0}]
    set row_n [expr {$base_c + 1.2 + 0.75 + $n_half}]
    set base_d [expr {$row_n + $n_half + 0.6}]
    set ring_top [expr {$base_d + 1.8 + 0.8}]

    channel b $base_b {vdd vbp vcp source z}
    channel c $base_c {vss z boost}
    channel d $base_d {gate_bypass cascode y vss}

    # PMOS ROWS
    # m4 and m3 are split in two instances each, one per row, with their fingers side by side.
    lassign $amplifier_size(m4) w l nf
    set m4_half [expr {$nf / 2}]
    lassign $amplifier_size(m3) w l nf
    set m3_first [expr {($nf + 1) / 2}]
    set xl [expr {$x0 + 2.0}]
    rect nwell [expr {$x0 + 1.5}] [expr {$y0 + 1.6}] [expr {$x0 + $width - 1.5}] $well_top

    # The second half of m3 has one finger less. Its gate leaves one pitch further out, on the
    # first half's gate riser, to stay clear of the first half's last stripe.
    set m3_pitch [expr {$l + 0.38}]
    foreach {row m4_cell m3_cell m3_nf m3_offset} [list $row_p1 amp_m4a amp_m3a $m3_first 0.6 \
            $row_p2 amp_m4b amp_m3b [expr {$nf - $m3_first}] [expr {0.6 + $m3_pitch * (2 * $m3_first - $nf)}]] {
        set cursor $xl
        nwell_tie $cursor [expr {$row - 3.0}] [expr {$row + 3.0}] vdd b
        set cursor [expr {$cursor + 0.8}]
        lassign $amplifier_size(m4) w l nf
        row_device cursor $m4_cell sg13_lv_pmos [finger m4] $l $m4_half $row {source b} {vdd b} {vbp b right}
        nwell_tie $cursor [expr {$row - 3.0}] [expr {$row + 3.0}] vdd b
        set cursor [expr {$cursor + 0.8}]
        lassign $amplifier_size(m3) w l nf
        row_device cursor $m3_cell sg13_lv_pmos [finger m3] $l $m3_nf $row {z b} {source b} [list vcp b right $m3_offset]
        if {$m3_cell eq "amp_m3b"} {
            lassign $amplifier_size(mbl) w l nf
            row_device cursor amp_mbl sg13_lv_pmos [finger mbl] $l $nf $row {boost c} {vdd b} {vbp b right}
        }
        nwell_tie $cursor [expr {$row - 3.0}] [expr {$row + 3.0}] vdd b
        if {$cursor > $x0 + $width - 8.0} {
            error "the PMOS row runs into the z riser; widen the amplifier"
        }
    }

    # NMOS ROW
    set cursor [expr {$x0 + 1.8}]
    lassign $bypass_size w l nf
    row_device cursor amp_bypass sg13_lv_nmos [expr {double($w) / $nf}] $l $nf $row_n {y d} {z c} {gate_bypass d left}
    set stack_x [expr {$cursor - 0.3}]
    lassign $amplifier_size(m1) w l nf
    row_device cursor amp_m1 sg13_lv_nmos [finger m1] $l $nf $row_n {vss c} {cascode d} {y d left}
    lassign $amplifier_size(m2) w l nf
    row_device cursor amp_m2 sg13_lv_nmos [finger m2] $l $nf $row_n {z c} {cascode d} {boost c right}
    lassign $amplifier_size(mb) w l nf
    row_device cursor amp_mb sg13_lv_nmos [finger mb] $l $nf $row_n {vss c} {boost c} {cascode d right}

    # ISLAND
    # y rises to the C2 plates on TopMetal1 straight from its bus, between the bypass and m1.
    via 3 6 $stack_x [bus_y d y]
    bus_reach d y $stack_x
    set ::island_stack [list $stack_x [bus_y d y]]

    # Z BETWEEN CHANNELS
    trunk [expr {$x0 + $width - 6.5}] z b c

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
