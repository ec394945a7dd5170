# GOUSH NETWORK
# The capacitor array above the amplifier and the input and hold switches beside the TG
# bootstrap. Every unit is a 10 um x 10 um cap_cmim on a 14 um pitch. The rows are, from the
# amplifier up: C2 x5; C2 x2 and C1 x3; C1 x5; C1 x2 and Cz x3. C2 thus lies next to the island's
# stack, its Metal5 bottom plates (out) lie under the island's TopMetal1, and the island's plates
# face only plates of out. Cz, whose top plates are z, sits in the far corner.

set unit_pitch 14.0

proc unit_center {x0 y0 column row} {
    set pitch $::unit_pitch
    return [list [expr {$x0 + 7.0 + $pitch * $column}] [expr {$y0 + 7.0 + $pitch * $row}]]
}

proc unit_kind {column row} {
    if {$row == 0} {return c2}
    if {$row == 1} {return [expr {$column < 2 ? "c2" : "c1"}]}
    if {$row == 2} {return c1}
    return [expr {$column < 2 ? "c1" : "cz"}]
}

# Straps between neighbouring units of one kind: TopMetal1 (top plates) along the middle of the
# units and Metal5 (bottom plates) along their edge, so that the two never overlap
proc strap {x0 y0 column row dcolumn drow} {
    lassign [unit_center $x0 $y0 $column $row] xa ya
    lassign [unit_center $x0 $y0 [expr {$column + $dcolumn}] [expr {$row + $drow}]] xb yb
    if {$drow == 0} {
        rect metal6 $xa [expr {$ya - 1.0}] $xb [expr {$ya + 1.0}]
        rect metal5 $xa [expr {$ya - 5.6}] $xb [expr {$ya - 4.6}]
    } else {
        rect metal6 [expr {$xa - 1.0}] $ya [expr {$xa + 1.0}] $yb
        rect metal5 [expr {$xa + 4.6}] $ya [expr {$xa + 5.6}] $yb
    }
}

proc capacitor_array {x0 y0} {
    generate mim_unit cap_cmim {w 10 l 10 doports 0}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            lassign [unit_center $x0 $y0 $column $row] x y
            place mim_unit $x $y
            set kind [unit_kind $column $row]
            # C1 of row 1 joins row 2 only, to keep its Metal5 straps (z) off the edge of the
            # island's plates below.
            set across [expr {!($kind eq "c1" && $row == 1)}]
            if {$across && $column < 4 && [unit_kind [expr {$column + 1}] $row] eq $kind} {
                strap $x0 $y0 $column $row 1 0
            }
            if {$row < 3 && [unit_kind $column [expr {$row + 1}]] eq $kind} {
                strap $x0 $y0 $column $row 0 1
            }
        }
    }

    # C2 bottom plates (out) to C1 top plates, in the gap above column 0 of row 1
    lassign [unit_center $x0 $y0 0 1] x y
    set gap [expr {$y + 7.5}]
    rect metal5 [expr {$x - 0.31}] [expr {$y + 5.0}] [expr {$x + 0.31}] $gap
    via 5 6 $x $gap
    rect metal6 [expr {$x - 0.82}] $gap [expr {$x + 0.82}] [expr {$y + 10.0}]

    # C1 bottom plates (z) to Cz top plates, in the gap above column 4 of row 2
    lassign [unit_center $x0 $y0 4 2] x y
    set gap [expr {$y + 7.5}]
    rect metal5 [expr {$x - 0.31}] [expr {$y + 5.0}] [expr {$x + 0.31}] $gap
    via 5 6 $x $gap
    rect metal6 [expr {$x - 0.82}] $gap [expr {$x + 0.82}] [expr {$y + 10.0}]
}

# INPUT TG AND HOLD SWITCH
# One row above the TG bootstrap. Its lower channel takes the inputs and the clocks from the
# left, its upper one the outputs. The TG sits at the right end, over the bootstrap's gate riser and
# next to C1.
proc switches {x0 y0} {
    # The TG's drain and source metal would pass input steps in hold straight to out.
    set draw::staggered {sw_tgn sw_tgp}
    channel sl [expr {$y0 + 0.3}] {vss vin gate_tg track_b hold}
    channel sh [expr {$y0 + 11.45}] {out outb vdd}
    set row [expr {$y0 + 7.15}]

    mos sw_hold sg13_lv_nmos 6 0.13 1 [expr {$x0 + 27.0}] $row {outb sh} {vss sl} {hold sl left}
    rect nwell [expr {$x0 + 30.3}] [expr {$row - 3.9}] [expr {$x0 + 36.0}] [expr {$row + 3.9}]
    nwell_tie [expr {$x0 + 31.0}] [expr {$row - 2.5}] [expr {$row + 2.5}] vdd sh
    mos sw_tgp sg13_lv_pmos 6 0.13 2 [expr {$x0 + 33.5}] $row {out sh} {vin sl} {track_b sl left}
    mos sw_tgn sg13_lv_nmos 5 0.13 8 [expr {$x0 + 41.1}] $row {out sh} {vin sl} {gate_tg sl left}
    set draw::staggered {}
}
