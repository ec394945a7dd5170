# GOUSH clock driver layout, drawn in Magic from the kit's device generators (make layout)

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/clock.tcl

if {[info exists env(GDS_OUT)]} {
    set gds_out $env(GDS_OUT)
} else {
    set gds_out build/layout/goush_clock.gds
}

proc top {} {
    clock_driver
    file mkdir [file dirname $::gds_out]
    gds write $::gds_out
}

# A Tcl error must stop the batch run with a failure, not leave Magic at its prompt.
if {[catch top message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
