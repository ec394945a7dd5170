# GOUSH core layout, drawn in Magic from the kit's device generators (make layout)

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/bootstrap.tcl
source $here/amplifier.tcl
source $here/network.tcl

if {[info exists env(GDS_OUT)]} {
    set gds_out $env(GDS_OUT)
} else {
    set gds_out build/layout/goush_core.gds
}

# FLOORPLAN (um)
# Left column: bypass bootstrap, TG bootstrap, then the TG and hold switch, raised by boot_y so
# that the bypass bootstrap's z and gate meet the amplifier's channels on short risers. Right
# column: the amplifier, then the capacitor array. The clocks, vin and the supplies run up the
# left margin, so the island at the lower right of the array sees none of them.
set margin 5.5
set boot_width 44.0
set amp_x 51.0
set amp_width 76.0
set array_y 65.0
set boot_y [expr {$array_y - 42.5}]
set tg_boot_y [expr {$boot_y + 50.0}]
set switch_y [expr {$boot_y + 100.0}]

proc core {} {
    uplevel #0 {
bootstrap goush_bootstrap_bypass
bootstrap goush_bootstrap_tg
begin_cell goush_core

place goush_bootstrap_bypass $margin $boot_y
place goush_bootstrap_tg $margin $tg_boot_y
set amp_top [amplifier $amp_x 0.0 $amp_width]
if {$amp_top > $array_y - 1.0} {
    error "the amplifier reaches the capacitor array; raise array_y"
}
capacitor_array $amp_x $array_y
switches $margin $switch_y

# LEFT MARGIN
# Bootstrap ports are at local y 1.5 (source), 2.1 (vss), 2.7 (reset), 3.3 (on), 3.9 (vdd),
# 4.5 (on_b) and 17.4 (gate).
array set lane {vss 0.5 vdd 1.0 vin 1.5 track_b 2.5 track 3.0 hold 3.5 bypass 4.0 bypass_b 4.5}

proc lane_tap {net y} {
    set x $::lane($net)
    hwire metal3 $y $x [expr {$::margin + 0.3}]
    via 3 4 $x $y
}

foreach {net local} {vss 2.1 hold 2.7 bypass 3.3 bypass_b 4.5 vdd 3.9} {
    lane_tap $net [expr {$boot_y + $local}]
}
foreach {net local} {vss 2.1 hold 2.7 track 3.3 track_b 4.5 vdd 3.9} {
    lane_tap $net [expr {$tg_boot_y + $local}]
}
foreach net {vin track_b hold} {
    via 3 4 $lane($net) [bus_y sl $net]
    bus_reach sl $net $lane($net)
}
via 3 4 $lane(vdd) [bus_y sh vdd]
bus_reach sh vdd $lane(vdd)

vwire metal4 $lane(vss) [expr {$boot_y + 2.1}] [expr {$tg_boot_y + 2.1}]
vwire metal4 $lane(vdd) [expr {$boot_y + 3.9}] [bus_y sh vdd]
vwire metal4 $lane(vin) [expr {$tg_boot_y + 1.5}] [bus_y sl vin]

# The TG bootstrap follows out. Its source leaves on the right and rises in the gap beside the
# array to the switch row's out bus.
set tg_source_x [expr {$margin + $boot_width + 0.7}]
hwire metal3 [expr {$tg_boot_y + 1.5}] [expr {$margin + $boot_width - 0.3}] $tg_source_x
via 3 4 $tg_source_x [expr {$tg_boot_y + 1.5}]
vwire metal4 $tg_source_x [expr {$tg_boot_y + 1.5}] [bus_y sh out]
via 3 4 $tg_source_x [bus_y sh out]

vwire metal4 $lane(track_b) [expr {$tg_boot_y + 4.5}] [bus_y sl track_b]
vwire metal4 $lane(track) [expr {$tg_boot_y + 3.3}] [expr {$tg_boot_y + 8.0}]
vwire metal4 $lane(hold) [expr {$boot_y + 2.7}] [bus_y sl hold]
vwire metal4 $lane(bypass) [expr {$boot_y + 3.3}] [expr {$boot_y + 8.0}]
vwire metal4 $lane(bypass_b) [expr {$boot_y + 4.5}] [expr {$boot_y + 8.0}]

# The TG's gate rises right of the TG bootstrap's capacitor, well away from the array.
set gate_tg_x [expr {$margin + $boot_gate_x}]
via 3 4 $gate_tg_x [expr {$tg_boot_y + 17.4}]
vwire metal4 $gate_tg_x [expr {$tg_boot_y + 17.4}] [bus_y sl gate_tg]
via 3 4 $gate_tg_x [bus_y sl gate_tg]
bus_reach sl gate_tg $gate_tg_x

# The switch row's vss lands on the TG bootstrap's ring below it.
set ring_y [expr {$tg_boot_y + 48.4}]
via 1 2 [expr {$margin + 24.0}] $ring_y
drop [expr {$margin + 24.0}] $ring_y vss sl

# BYPASS BOOTSTRAP TO THE AMPLIFIER
set boot_edge [expr {$margin + $boot_width - 0.3}]
foreach {net local x chan} {z 1.5 50.5 c vdd 3.9 51.1 b gate_bypass 17.4 49.9 d} {
    set y [expr {$boot_y + $local}]
    hwire metal3 $y [expr {$net eq "gate_bypass" ? $margin + $boot_gate_x : $boot_edge}] $x
    via 3 4 $x $y
    vwire metal4 $x $y [bus_y $chan $net]
    via 3 4 $x [bus_y $chan $net]
    bus_reach $chan $net $x
}
hwire metal3 [expr {$boot_y + 2.1}] $boot_edge [expr {$amp_x + 0.5}]
via 1 3 [expr {$amp_x + 0.5}] [expr {$boot_y + 2.1}]

# ISLAND TO C2
lassign $island_stack stack_x stack_y
lassign [unit_center $amp_x $array_y 0 0] unit_x unit_y
rect metal6 [expr {$stack_x - 0.82}] $stack_y [expr {$stack_x + 0.82}] [expr {$unit_y - 4.5}]

# Z AND VSS TO THE ARRAY
set right [expr {$amp_x + $amp_width}]
foreach {net row offset} {z 2 0.5 vss 3 1.3} {
    lassign [unit_center $amp_x $array_y 4 $row] unit_x net_y
    set net_x [expr {$right + $offset}]
    rect metal5 [expr {$unit_x + 5.0}] [expr {$net_y - 1.0}] [expr {$net_x + 0.35}] [expr {$net_y + 1.0}]
    via 4 5 $net_x $net_y
    vwire metal4 $net_x [bus_y c $net] $net_y
    via 3 4 $net_x [bus_y c $net]
    bus_reach c $net $net_x
    set ${net}_x $net_x
}

foreach net {vbp vcp} {
    bus_reach b $net [expr {$right + 2.0}]
}

# OUT TO C1
lassign [unit_center $amp_x $array_y 0 3] unit_x unit_y
bus_reach sh out $unit_x
via 3 6 $unit_x [bus_y sh out]
rect metal6 [expr {$unit_x - 1.0}] [expr {$unit_y + 4.5}] [expr {$unit_x + 1.0}] [bus_y sh out]
bus_reach sh outb [expr {$margin + 20.0}]

buses_paint

# PORTS
foreach {net height} {vss 20.0 vdd 20.0 vin 80.0 track_b 80.0 track 56.0 hold 20.0 bypass 6.0 bypass_b 6.0} {
    pin $net metal4 $lane($net) [expr {$boot_y + $height}]
}
pin vbp metal3 [expr {$right + 1.9}] [bus_y b vbp]
pin vcp metal3 [expr {$right + 1.9}] [bus_y b vcp]
pin out metal6 $unit_x [expr {$boot_y + 104.0}]
pin outb metal3 [expr {$margin + 20.0}] [bus_y sh outb]

# Inner nets that the testbenches probe
foreach {net layer x y} [list y metal3 $stack_x [bus_y d y] z metal4 $z_x [expr {$boot_y + 50.0}] \
        gate_tg metal4 $gate_tg_x [expr {$boot_y + 90.0}] gate_bypass metal4 49.9 [expr {$boot_y + 30.0}]] {
    name_net $net $layer $x $y
}

file mkdir [file dirname $gds_out]
gds write $gds_out
    }
}

# A Tcl error must stop the batch run with a failure, not leave Magic at its prompt.
if {[catch core message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
