# DRAWING HELPERS
# Coordinates are in um. Routing follows one pattern everywhere: metal2 runs vertically from a
# device stripe to a metal3 bus in a channel, metal4 runs vertically between channels, and the
# capacitors use Metal5 and TopMetal1 (metal6 in Magic).

namespace eval draw {
    variable made {}
    variable current {}
    variable channel_base
    variable channel_nets
    variable bus_span
    variable placed
    array set placed {}
    array set channel_base {}
    array set channel_nets {}
    array set bus_span {}
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc begin_cell {name} {
    set draw::current $name
    load $name -silent
}

# A kit generator into a cell of its own, made once
proc generate {cell type params} {
    if {[lsearch $draw::made $cell] >= 0} {return}
    lappend draw::made $cell
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    load $draw::current -silent
}

# A second via of one net on the same spot (rows that share a channel) is left out.
proc place {cell x y} {
    set key "$draw::current $cell [format %.3f $x] [format %.3f $y]"
    if {[info exists draw::placed($key)]} {return}
    set draw::placed($key) 1
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Via stacks from the kit's via generator, named by their end layers (v12, v34, v36 ...). A cell
# that reads the leaves' GDS, where these names are taken, sets draw::via_prefix.
namespace eval draw {variable via_prefix {}}

proc via {bottom top x y {cuts 1}} {
    set cell ${draw::via_prefix}v${bottom}${top}_$cuts
    generate $cell via [list metalbot metal$bottom metaltop metal$top nxcuts $cuts nycuts $cuts]
    place $cell $x $y
}

# CHANNELS AND BUSES
# A channel is a stack of horizontal metal3 buses, 0.6 um apart from the base up. A track may hold
# several nets whose buses do not overlap, given as one list. A net listed in draw::metal1 as
# channel,net has its bus on metal1 instead, reached from metal2 by via1.
namespace eval draw {variable metal1 {}}

proc channel {name base nets} {
    set draw::channel_base($name) $base
    set draw::channel_nets($name) $nets
}

proc bus_y {chan net} {
    set index 0
    foreach track $draw::channel_nets($chan) {
        if {[lsearch -exact $track $net] >= 0} {
            return [expr {$draw::channel_base($chan) + 0.6 * $index}]
        }
        incr index
    }
    error "net $net has no bus in channel $chan"
}

proc bus_layer {chan net} {
    return [expr {[lsearch -exact $draw::metal1 $chan,$net] >= 0 ? "metal1" : "metal3"}]
}

proc bus_reach {chan net x} {
    lappend draw::bus_span($chan,$net) $x
}

proc buses_paint {} {
    foreach key [array names draw::bus_span] {
        lassign [split $key ,] chan net
        set xs [lsort -real $draw::bus_span($key)]
        set y [bus_y $chan $net]
        rect [bus_layer $chan $net] [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
    array unset draw::bus_span
}

# Metal2 from (x, y) to the net's bus, with a via2 on the bus
proc drop {x y net chan} {
    set bus [bus_y $chan $net]
    set low [expr {min($y, $bus) - 0.145}]
    set high [expr {max($y, $bus) + 0.145}]
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    if {[bus_layer $chan $net] eq "metal1"} {
        via 1 2 $x $bus
    } else {
        via 2 3 $x $bus
    }
    bus_reach $chan $net $x
}

# Metal4 between the buses of one net in two channels
proc trunk {x net chan1 chan2} {
    set y1 [bus_y $chan1 $net]
    set y2 [bus_y $chan2 $net]
    rect metal4 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]
    via 3 4 $x $y1
    via 3 4 $x $y2
    bus_reach $chan1 $net $x
    bus_reach $chan2 $net $x
}

# Metal4 through the buses of one net in several channels, with a via on each. Each riser's x is
# kept in draw::riser_xs, so that a later via stack can keep clear of it.
namespace eval draw {variable riser_xs {}}

proc riser {x net chans} {
    lappend draw::riser_xs $x
    set ys {}
    foreach chan $chans {
        lappend ys [bus_y $chan $net]
        via 3 4 $x [bus_y $chan $net]
        bus_reach $chan $net $x
    }
    set ys [lsort -real $ys]
    vwire metal4 $x [lindex $ys 0] [lindex $ys end] 0.2
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# MOS DEVICES
# The generator draws the fingers at a pitch of l + 0.38 um with metal1 on every source and drain
# stripe, and joins the gates on metal1 above and below. Each stripe leaves by one via1 at the end
# that faces its bus, so no metal2 runs over the fingers, where it would double the coupling
# between source and drain. even and odd are {net channel} for the stripes counted from the left
# from 0; gate is {net channel side ?offset?}, the gate leaving on side left or right, offset
# (0.6 um) beyond the outer stripe.
proc mos {cell type w l nf x y even odd gate} {
    lassign $gate gate_net gate_chan side offset
    if {$offset eq ""} {set offset 0.6}
    set up [expr {[bus_y $gate_chan $gate_net] > $y}]

    # A single finger keeps only the gate contact that is used, since the other is below M1.d.
    set params [list w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set staggered [expr {[lsearch $draw::staggered $cell] >= 0}]
    if {$staggered} {
        lappend params diffcov 0
    }
    if {$nf == 1} {
        lappend params topc $up botc [expr {!$up}]
    }
    generate $cell $type $params
    place $cell $x $y
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set stripe [expr {$x + ($k - $nf / 2.0) * $pitch}]
        lassign [expr {$k % 2 ? $odd : $even}] net chan
        if {[bus_y $chan $net] > $y} {
            set end [expr {$y + $w / 2.0 - 0.3}]
        } else {
            set end [expr {$y - $w / 2.0 + 0.3}]
        }
        if {$staggered} {
            contact_half $type $stripe $y $w [expr {$end > $y}]
        }
        via 1 2 $stripe $end
        drop $stripe $end $net $chan
    }

    # A single finger has its gate contact closer to the diffusion than a joined gate bar.
    set reach [expr {$nf == 1 ? 0.125 : 0.22}]
    if {$up} {
        set bar [expr {$y + $w / 2.0 + $reach}]
    } else {
        set bar [expr {$y - $w / 2.0 - $reach}]
    }
    set edge [expr {$nf / 2.0 * $pitch}]
    if {$side eq "left"} {
        set riser [expr {$x - $edge - $offset}]
        rect metal1 [expr {$riser - 0.145}] [expr {$bar - 0.105}] $x [expr {$bar + 0.105}]
    } else {
        set riser [expr {$x + $edge + $offset}]
        rect metal1 $x [expr {$bar - 0.105}] [expr {$riser + 0.145}] [expr {$bar + 0.105}]
    }
    via 1 2 $riser $bar
    drop $riser $bar $gate_net $gate_chan
}

# STAGGERED CONTACTS
# A switch whose feedthrough matters has its drain contacts on the half of each finger that faces
# the drain's bus and its source contacts on the other half, so that drain and source metal1 face
# each other only at the middle. Each side is contacted over half the finger width.
namespace eval draw {variable staggered {}}

proc contact_half {type x y w up} {
    if {$type eq "sg13_lv_pmos"} {
        lassign {pdiff pdc} diffusion contact
    } else {
        lassign {ndiff ndc} diffusion contact
    }
    # The generator leaves one contact at the middle of each stripe; the half joins it on metal1.
    set inner 0.3
    set outer [expr {$w / 2.0 - 0.07}]
    set height [expr {$outer - $inner}]
    set sign [expr {$up ? 1 : -1}]
    set middle [expr {$y + $sign * ($inner + $outer) / 2.0}]
    box values [um $x] [um $middle] [um $x] [um $middle]
    sg13g2::draw_contact 0.16 $height 0.07 0.05 0.16 $diffusion $contact m1 horz
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $y + $sign * $inner)}] [expr {$x + 0.13}] [expr {max($y, $y + $sign * $inner)}]
}

# TIES
# An n-well tie: a vertical strip of n+ contacts at x from y1 to y2, dropped to the net's bus
proc nwell_tie {x y1 y2 net chan} {
    rect nsc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect nsd [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
    set end [expr {[bus_y $chan $net] > $y2 ? $y2 - 0.1 : $y1 + 0.1}]
    via 1 2 $x $end
    drop $x $end $net $chan
}

# A substrate-tie ring on the outline x1 y1 x2 y2, by the kit's guard ring generator
proc substrate_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_guard_draw
}

# LABELS
proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}

proc name_net {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}
