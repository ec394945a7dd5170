# GOUSH macro layout: the drawn core, clock driver and bias placed and joined (make layout)
# The leaves are read from their own GDS, unchanged, and only the joins are drawn here. Coordinates
# are the core's.

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl

set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build/layout"}]
set gds_out [expr {[info exists env(GDS_OUT)] ? $env(GDS_OUT) : "$build/goush.gds"}]
set lef_out [expr {[info exists env(LEF_OUT)] ? $env(LEF_OUT) : "$build/goush.lef"}]

# FLOORPLAN (um)
# The core sits at the origin. The clock driver is left of it with its outputs' right edge 2.5 um
# from the core's left margin, where the core's clock lanes run on Metal4, and 1 um up, so that
# track and track_b meet their lanes straight across. The bias is right of the amplifier, with its
# iref and vcp buses over the ends of the core's vbp and vcp buses.
set clock_x -83.16
set clock_y 1.0
set bias_x 128.0
set top 136.0
set left [expr {$clock_x - 35.1}]
set right [expr {$bias_x + 44.3}]

# Metal3 line from x1 to x2 at y, 0.3 um wide
proc line3 {y x1 x2} {
    hwire metal3 $y $x1 $x2 0.3
}

# Metal4 line from y1 to y2 at x, 0.2 um wide
proc line4 {x y1 y2} {
    vwire metal4 $x $y1 $y2 0.2
}

# A pin on metal at the macro's edge, with the direction that the abstract gives it
proc edge_pin {name layer x y class use} {
    pin $name $layer $x $y
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    select area label
    port class $class
    port use $use
    select clear
}

proc macro {} {
    uplevel #0 {
gds readonly true
foreach leaf {goush_core goush_clock goush_bias} {
    gds read $build/$leaf.gds
}
set draw::via_prefix goush_
begin_cell goush
place goush_core 0 0
place goush_clock $clock_x $clock_y
place goush_bias $bias_x 0

# CLOCK LINES
# The driver's outputs leave its right edge on Metal3 at x = -2.5. track and track_b run straight
# to their lanes side by side; hold runs straight across below the core's lanes and rises on
# Metal4 to the foot of its lane. The bypass pair drops 29 um on two Metal4 lines in the gap
# between the leaves, side by side, and enters its lanes above the core's lane taps.
set edge -2.8
foreach {net y lane} {track 77.6 3.0 track_b 78.2 2.5} {
    line3 $y $edge $lane
    via 3 4 $lane $y
}
line3 18.8 $edge 3.5
via 3 4 3.5 18.8
line4 3.5 18.8 25.2
foreach {net y_from x_drop y_to lane} {bypass 57.6 -0.8 28.2 4.0 bypass_b 58.8 -1.4 28.8 4.5} {
    line3 $y_from $edge $x_drop
    via 3 4 $x_drop $y_from
    line4 $x_drop $y_from $y_to
    via 3 4 $x_drop $y_to
    line3 $y_to $x_drop $lane
    via 3 4 $lane $y_to
}

# SUPPLIES
# vdd: the driver's top vdd bus runs on along its own track to the core's vdd lane, and the
# core's vdd bus under the amplifier runs on to a Metal4 riser that meets the bias's vdd bus.
line3 72.2 [expr {$clock_x + 1.4}] 1.0
via 3 4 1.0 72.2
line3 12.29 121.0 126.9
via 3 4 126.9 12.29
line4 126.9 12.29 27.58
via 3 4 126.9 27.58
line3 27.58 126.9 [expr {$bias_x + 0.5}]
# vss: a Metal3 line along the bottom, 1.8 um below the core, reaches each leaf's substrate-tie
# ring by a Metal2 stub, and runs on to the left edge.
set vss_y -1.5
line3 $vss_y $left [expr {$bias_x + 12.0}]
foreach {x ring_y} [list [expr {$clock_x + 40.0}] [expr {$clock_y + 0.5}] 60.0 0.5 [expr {$bias_x + 12.0}] 0.5] {
    via 2 3 $x $vss_y
    vwire metal2 $x $vss_y $ring_y 0.2
    via 1 2 $x $ring_y
}

# VBP (IREF)
# The reference's gate line, vbp, which the macro takes in as iref, runs from the core's and the
# bias's joined buses down to a Metal3 line along the macro's bottom edge, below the vss line, and
# up the driver's left side into its vbp bus. No clock line runs beside it.
set vbp_y -2.7
set vbp_left [expr {$clock_x - 0.1}]
line3 $vbp_y $vbp_left 127.45
via 3 4 127.45 $vbp_y
line4 127.45 $vbp_y 12.89
via 3 4 127.45 12.89
via 3 4 $vbp_left $vbp_y
line4 $vbp_left $vbp_y [expr {$clock_y + 22.6}]
via 3 4 $vbp_left [expr {$clock_y + 22.6}]

# CLK, VIN AND THE OUTPUTS TO THE EDGES
# clk leaves the driver's top clk bus to the left edge; vin, vdd, out and outb rise to the top.
line3 [expr {$clock_y + 59.6}] $left [expr {$clock_x + 2.0}]
line4 1.5 123.4 $top
line4 1.0 135.0 $top
rect metal6 57.18 134.0 58.82 $top
via 3 4 29.0 134.55
line4 29.0 134.55 $top

# PINS
set pin_top [expr {$top - 0.1}]
edge_pin vin metal4 1.5 $pin_top input signal
edge_pin vdd metal4 1.0 $pin_top inout power
edge_pin outb metal4 29.0 $pin_top output signal
edge_pin out metal6 58.0 $pin_top output signal
edge_pin clk metal3 [expr {$left + 0.1}] [expr {$clock_y + 59.6}] input clock
edge_pin vss metal3 [expr {$left + 0.1}] $vss_y inout ground
edge_pin iref metal3 60.0 [expr {$vbp_y - 0.1}] input analog

file mkdir [file dirname $gds_out]
gds write $gds_out
lef write $lef_out -hide
    }
}

# A Tcl error must stop the batch run with a failure, not leave Magic at its prompt.
if {[catch macro message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
