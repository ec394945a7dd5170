# GOUSH BOOTSTRAP
# One row of devices between two channels, with the boost capacitor above. The left edge carries
# the clocks and supplies. The bus order keeps on apart from on_b, and the gate beside the plate that
# rises with it rather than beside pass_gate, which falls as the gate rises. The source bus leaves
# on the right alone, toward out for the TG and z for the bypass, which keeps it short and off the
# clock buses. The gate bus ends right of the capacitor, where the core takes it up or across on
# metal4.

proc bootstrap {cell} {
    begin_cell $cell
    set width 44.0
    set row 10.5
    set ::boot_gate_x [set gate_x 38.5]

    channel low 1.5 {source vss reset on vdd on_b precharge}
    channel high 15.6 {pass_gate bottom top gate}

    # NMOS
    mos boot_reset sg13_lv_nmos 8 0.13 2 3.4 $row {bottom high} {vss low} {reset low left}
    mos boot_start sg13_lv_nmos 2.8 0.13 1 6.1 $row {pass_gate high} {bottom high} {on low right}
    mos boot_follow sg13_lv_nmos 1.4 0.25 1 8.6 $row {pass_gate high} {bottom high} {gate high right}
    mos boot_precharge sg13_lv_nmos 8 0.13 5 12.15 $row {vdd low} {precharge low} {on low right}
    mos boot_cascode sg13_lv_nmos 7.33 0.25 6 17.3 $row {gate high} {precharge low} {vdd low right}
    mos boot_discharge sg13_lv_nmos 6.67 0.13 3 21.9 $row {precharge low} {vss low} {on_b low right}
    mos boot_track sg13_lv_nmos 8 0.13 2 24.98 $row {bottom high} {source low} {gate high right}

    # PMOS ON VDD
    rect nwell 27.4 [expr {$row - 4.8}] 33.0 [expr {$row + 4.8}]
    nwell_tie 28.0 [expr {$row - 3.0}] [expr {$row + 3.0}] vdd low
    mos boot_keeper sg13_lv_pmos 2.8 0.13 1 29.0 $row {precharge low} {vdd low} {on_b low right}
    mos boot_release sg13_lv_pmos 3.2 0.13 1 31.5 $row {pass_gate high} {vdd low} {on low right}

    # PMOS ON THE BOOSTED PLATE
    # Their well sits on top, which rises above vdd in the on phase.
    rect nwell 35.5 [expr {$row - 4.8}] 42.1 [expr {$row + 4.8}]
    nwell_tie 36.1 [expr {$row - 3.0}] [expr {$row + 3.0}] top high
    mos boot_charge sg13_lv_pmos 4 0.13 1 37.1 $row {top high} {vdd low} {gate high right}
    mos boot_pass sg13_lv_pmos 8 0.13 3 40.1 $row {gate high} {top high} {pass_gate high right}

    # BOOST CAPACITOR
    generate boost_cap cap_cmim {w 28 l 28 doports 0}
    place boost_cap 21.75 33.0
    set bottom_x 12.0
    via 3 4 $bottom_x [bus_y high bottom]
    vwire metal4 $bottom_x [bus_y high bottom] 17.6
    via 4 5 $bottom_x 17.6
    rect metal5 [expr {$bottom_x - 0.5}] 17.45 [expr {$bottom_x + 0.5}] 18.6
    bus_reach high bottom $bottom_x
    set top_x 33.0
    via 3 6 $top_x [bus_y high top]
    rect metal6 [expr {$top_x - 0.82}] [bus_y high top] [expr {$top_x + 0.82}] 20.0
    bus_reach high top $top_x

    # RING AND PORTS
    substrate_ring 0.5 0.5 [expr {$width - 0.5}] 48.4
    via 1 3 0.5 [bus_y low vss]
    foreach net {vss reset on on_b vdd} {
        bus_reach low $net 0.0
    }
    foreach net {vdd vss} {
        bus_reach low $net $width
    }
    bus_reach low source $width
    bus_reach high gate $gate_x
    foreach net {vss reset on on_b vdd} {
        pin $net metal3 0.2 [bus_y low $net]
    }
    pin source metal3 [expr {$width - 0.2}] [bus_y low source]
    pin gate metal3 $gate_x [bus_y high gate]
    buses_paint
}
