# GOUSH bias layout, drawn in Magic from the kit's device generators (make layout)

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl

if {[info exists env(GDS_OUT)]} {
    set gds_out $env(GDS_OUT)
} else {
    set gds_out build/layout/goush_bias.gds
}

# FLOORPLAN (um)
# The devices sit in one ring at the lower left, the NMOS row under the PMOS row, with the
# channel of sink, iref and vcp between them. iref and vcp leave on Metal3 at the left edge, which
# faces the core, at the heights of the core's vbp and vcp ports when both cells sit on one base
# line. The iref capacitor sits right of the ring and the vcp capacitor above both. Their bottom
# plates are vdd and are joined on Metal5.
set ring_right 21.0
set ring_top 28.6
set iref_cap_x 33.7
set iref_cap_y 12.0
set vcp_cap_x 25.7
set vcp_cap_y 48.0

# MATCHING
# Both mirrors are common-centroid rows, each in one orientation, since a gradient across a pair
# moves its ratio. The PMOS pair is xmr, xmc, xmr in equal 8 um units (2:1), which sets the 25 uA
# copy. The NMOS pair is xmn2 in two halves of two 8 um fingers with xmn1 between them, which sets
# the current of the vcp diode. xmn1 keeps its 4 um finger: eight 4 um units of xmn2 give 10 %
# less current with vcp only 0.2 V above vss, which takes the PMOS source out of saturation at
# ss_hot. The reference diode xmr is matched to the amplifier's m4 only by its finger width,
# since m4 is in the core.

proc bias {} {
    uplevel #0 {
begin_cell goush_bias

channel low 2.2 {vss}
channel middle 12.29 {sink iref vcp}
channel high 27.58 {vdd}
set row_n 7.32
set row_p 20.61

# NMOS ROW
# The row is placed so that no drop from it meets a drop from the PMOS row on one x.
mos bias_mn2 sg13_lv_nmos 8 1 2 5.38 $row_n {vss low} {vcp middle} {sink middle right}
mos bias_mn1 sg13_lv_nmos 4 1 1 9.25 $row_n {vss low} {sink middle} {sink middle right}
mos bias_mn2 sg13_lv_nmos 8 1 2 13.12 $row_n {vss low} {vcp middle} {sink middle right}

# PMOS ROW
rect nwell 1.5 [expr {$row_p - 6.87}] 18.6 [expr {$row_p + 6.87}]
nwell_tie 2.0 [expr {$row_p - 3.0}] [expr {$row_p + 3.0}] vdd high
foreach {cell x drain} {bias_mr 3.49 iref bias_mc 6.67 sink bias_mr 9.85 iref} {
    mos $cell sg13_lv_pmos 8 1 1 $x $row_p {vdd high} [list $drain middle] {iref middle right}
}
nwell_tie 13.0 [expr {$row_p - 3.0}] [expr {$row_p + 3.0}] vdd high
mos bias_mcp sg13_lv_pmos 12 0.5 1 16.0 $row_p {vdd high} {vcp middle} {vcp middle right}
nwell_tie 17.9 [expr {$row_p - 3.0}] [expr {$row_p + 3.0}] vdd high

# RING
substrate_ring 0.5 0.5 $ring_right $ring_top
foreach x [list 0.5 $ring_right] {
    via 1 3 $x [bus_y low vss]
    bus_reach low vss $x
}

# DECOUPLING CAPACITORS
generate bias_cap_iref cap_cmim {w 20 l 20 doports 0}
generate bias_cap_vcp cap_cmim {w 36 l 36 doports 0}
place bias_cap_iref $iref_cap_x $iref_cap_y
place bias_cap_vcp $vcp_cap_x $vcp_cap_y

# Bottom plates to each other and to the vdd bus
rect metal5 24.0 [expr {$iref_cap_y + 10.0}] [expr {$iref_cap_x + 10.6}] [expr {$vcp_cap_y - 18.0}]
set vdd_x 24.6
via 3 4 $vdd_x [bus_y high vdd]
via 4 5 $vdd_x [bus_y high vdd]
rect metal4 [expr {$vdd_x - 0.4}] [expr {[bus_y high vdd] - 0.4}] [expr {$vdd_x + 0.4}] [expr {[bus_y high vdd] + 0.4}]
bus_reach high vdd $vdd_x

# iref's top plate, from the end of its bus right of the ring
set iref_x 22.3
via 3 6 $iref_x [bus_y middle iref]
bus_reach middle iref $iref_x
rect metal6 [expr {$iref_x - 0.82}] [expr {[bus_y middle iref] - 0.82}] $iref_cap_x [expr {[bus_y middle iref] + 0.82}]

# vcp rises on Metal4 left of the vcp capacitor and meets its top plate on TopMetal1.
set vcp_x 3.0
set vcp_y 32.0
via 3 4 $vcp_x [bus_y middle vcp]
bus_reach middle vcp $vcp_x
vwire metal4 $vcp_x [bus_y middle vcp] $vcp_y
via 4 6 $vcp_x $vcp_y
rect metal6 [expr {$vcp_x - 0.82}] [expr {$vcp_y - 0.82}] [expr {$vcp_cap_x - 10.0}] [expr {$vcp_y + 0.82}]

# PORTS
foreach {net chan} {vss low iref middle vcp middle vdd high} {
    bus_reach $chan $net 0.0
    pin $net metal3 0.2 [bus_y $chan $net]
}
name_net sink metal3 8.5 [bus_y middle sink]
buses_paint

file mkdir [file dirname $gds_out]
gds write $gds_out
    }
}

# A Tcl error must stop the batch run with a failure, not leave Magic at its prompt.
if {[catch bias message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
