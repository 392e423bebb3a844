# DRAWING HELPERS
# The core works in internal units of 5 nm, like the leaves, and reads every leaf pin from its label.
proc core_units {microns} {
    return [expr {int(round($microns * 200))}]
}

proc core_paint {layer x1 y1 x2 y2} {
    box [core_units [expr {min($x1, $x2)}]] [core_units [expr {min($y1, $y2)}]] \
        [core_units [expr {max($x1, $x2)}]] [core_units [expr {max($y1, $y2)}]]
    paint $layer
}

# square via with both metals around it
proc core_via {type x y} {
    set lower [dict get {m2contact metal1 m3contact metal2} $type]
    set upper [dict get {m2contact metal2 m3contact metal3} $type]
    core_paint $lower [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    core_paint $upper [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    core_paint $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# vertical and horizontal wires of a given half width about a centre line
proc core_vertical {layer x y1 y2 {half 0.15}} {
    core_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc core_horizontal {layer y x1 x2 {half 0.2}} {
    core_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# bounding box of a placed leaf, in um
proc core_bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

# size of a leaf, and the centre of one of its pin labels in its own coordinates, in um
proc core_size {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return [list [expr {([lindex $values 2] - [lindex $values 0]) / 200.0}] \
                 [expr {([lindex $values 3] - [lindex $values 1]) / 200.0}] \
                 [expr {[lindex $values 0] / 200.0}]]
}

proc core_local_pin {cell name} {
    load $cell
    findlabel $name
    set values [box values]
    return [expr {([lindex $values 0] + [lindex $values 2]) / 400.0}]
}

# centre of a leaf's pin label, in um
proc core_pin {instance name} {
    findlabel $instance/$name
    set values [box values]
    return [list [expr {([lindex $values 0] + [lindex $values 2]) / 400.0}] \
                 [expr {([lindex $values 1] + [lindex $values 3]) / 400.0}]]
}

proc core_place {cell instance x y {orientation ""}} {
    box [core_units $x] [core_units $y] [core_units $x] [core_units $y]
    if {$orientation eq ""} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
    identify $instance
    select clear
}

proc core_port {name index layer x1 y1 x2 y2 class use} {
    core_paint $layer $x1 $y1 $x2 $y2
    box [core_units $x1] [core_units $y1] [core_units $x2] [core_units $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# CLOCK LINES
# One metal3 track a line between the clock generator and the loop filter, true line beside its
# complement, on a 1 um pitch from just under the loop filter. Each line leaves both leaves on a
# metal2 riser, so the generator is shifted until no riser of one leaf sits near a riser of the
# other.
proc core_lines {} {
    return {P1B P1B_N P1A P1A_N P2 P2_N P1 P1_N P1E}
}

proc core_clock_offset {filter_x generator_x low high} {
    set best $low
    set best_gap -1
    for {set step 0} {$low + $step * 0.05 <= $high} {incr step} {
        set offset [expr {$low + $step * 0.05}]
        set gap 1e9
        foreach generator $generator_x {
            foreach filter $filter_x {
                set gap [expr {min($gap, abs($generator + $offset - $filter))}]
            }
        }
        if {$gap > $best_gap} {
            set best_gap $gap
            set best $offset
        }
    }
    if {$best_gap < 0.6} {
        error "psdm_core: clock risers come within $best_gap um of each other"
    }
    return $best
}

# CELL
proc draw_psdm_core {} {
    set previous_snap [snap]
    snap internal
    lassign [core_size psdm_comparator] comparator_width comparator_height
    lassign [core_size psdm_clkgen] generator_width generator_height generator_origin
    set generator_local {}
    foreach line [core_lines] {
        lappend generator_local [expr {[core_local_pin psdm_clkgen $line] - $generator_origin}]
    }
    load psdm_core
    box 0 0 0 0

    # LOOP FILTER
    core_place psdm_loopfilter xlf 0 0
    lassign [core_bounds xlf] filter_left filter_bottom filter_right filter_top

    # COMPARATOR
    # Turned over, so that P1B faces the clock tracks, V2 and FB face the loop filter's right edge,
    # and DOUT and DOUTB face the clock generator.
    set comparator_top [expr {$filter_bottom - 2.0}]
    set comparator_left [expr {$filter_right - $comparator_width}]
    core_place psdm_comparator xcmp $comparator_left [expr {$comparator_top - $comparator_height}] 180

    # CLOCK GENERATOR
    # Left of the comparator, below nine tracks.
    set tracks [core_lines]
    set lowest_track [expr {$filter_bottom - 1.0 - ([llength $tracks] - 1)}]
    set generator_top [expr {$lowest_track - 1.5}]
    set filter_x {}
    foreach line $tracks {
        lappend filter_x [lindex [core_pin xlf $line] 0]
    }
    lassign [core_pin xlf VSS] filter_vss_x
    lassign [core_pin xlf VDD] filter_vdd_x
    lappend filter_x $filter_vss_x $filter_vdd_x
    set room [expr {$comparator_left - 3.0 - $generator_width}]
    set lowest [expr {$filter_vdd_x + 1.5 - [tcl::mathfunc::min {*}$generator_local]}]
    set offset [core_clock_offset $filter_x $generator_local $lowest $room]
    core_place psdm_clkgen xclk $offset [expr {$generator_top - $generator_height}]

    # TRACKS
    set index 0
    foreach line $tracks {
        set y [expr {$filter_bottom - 1.0 - $index}]
        lassign [core_pin xlf $line] filter_x_now filter_y
        lassign [core_pin xclk $line] generator_x_now generator_y
        core_vertical metal2 $filter_x_now $y $filter_bottom
        core_paint metal2 [expr {$filter_x_now - 0.26}] [expr {$filter_bottom - 0.1}] \
            [expr {$filter_x_now + 0.26}] [expr {$filter_bottom + 0.4}]
        core_via m2contact $filter_x_now [expr {$filter_bottom + 0.2}]
        core_via m3contact $filter_x_now $y
        core_vertical metal2 $generator_x_now $generator_y $y
        core_via m3contact $generator_x_now $y
        set east [expr {max($filter_x_now, $generator_x_now)}]
        if {$line eq "P1B"} {
            lassign [core_pin xcmp P1B] comparator_x comparator_y
            set east $comparator_x
            core_vertical metal3 $comparator_x $comparator_y $y 0.21
        }
        core_horizontal metal3 $y [expr {min($filter_x_now, $generator_x_now) - 0.26}] [expr {$east + 0.26}] 0.26
        incr index
    }

    # V2 AND FB
    # V2 runs down the loop filter's right edge on metal3 between two VSS shields, and FB on metal2
    # beside the inner shield, so that the held FB level cannot couple into V2.
    lassign [core_pin xlf V2] filter_v2_x filter_v2_y
    lassign [core_pin xcmp V2] comparator_v2_x comparator_v2_y
    lassign [core_pin xlf FB] filter_fb_x filter_fb_y
    lassign [core_pin xcmp FB] comparator_fb_x comparator_fb_y
    set fb_x [expr {$filter_right + 0.6}]
    set inner_shield_x [expr {$filter_right + 1.5}]
    set v2_x [expr {$filter_right + 2.6}]
    set outer_shield_x [expr {$filter_right + 3.7}]
    set shield_bottom [expr {$comparator_v2_y + 0.8}]
    set shield_top [expr {$filter_v2_y + 1.5}]
    core_horizontal metal3 $filter_v2_y [expr {$filter_v2_x - 0.2}] [expr {$v2_x + 0.25}] 0.25
    core_vertical metal3 $v2_x $comparator_v2_y $filter_v2_y 0.25
    core_via m3contact $v2_x $comparator_v2_y
    core_horizontal metal2 $comparator_v2_y [expr {$comparator_v2_x - 0.1}] $v2_x 0.15
    core_horizontal metal2 $filter_fb_y [expr {$filter_fb_x - 0.2}] [expr {$fb_x + 0.15}] 0.15
    core_vertical metal2 $fb_x $comparator_fb_y $filter_fb_y
    core_horizontal metal2 $comparator_fb_y [expr {$comparator_fb_x - 0.1}] [expr {$fb_x + 0.15}] 0.15
    core_vertical metal3 $inner_shield_x [expr {$comparator_v2_y + 0.9}] [expr {$filter_v2_y - 0.9}] 0.2
    core_vertical metal3 $outer_shield_x [expr {$comparator_v2_y - 0.9}] $shield_top 0.2
    core_horizontal metal3 $shield_top [expr {$filter_right - 0.2}] [expr {$outer_shield_x + 0.2}] 0.2

    # POWER
    # VSS and VDD of the loop filter join the clock generator's rails at its left end, and the
    # comparator's rails join them at its right end. The shields take VSS from the loop filter's
    # right edge.
    lassign [core_bounds xclk] generator_left generator_bottom generator_right generator_top
    lassign [core_pin xclk VSS] generator_vss_x generator_vss_y
    lassign [core_pin xclk VDD] generator_vdd_x generator_vdd_y
    set vss_x [expr {$generator_left - 1.5}]
    set vdd_x [expr {$generator_left - 3.0}]
    core_horizontal metal1 $generator_vss_y [expr {$vss_x - 0.26}] [expr {$generator_left + 0.5}] 0.24
    core_via m2contact $vss_x $generator_vss_y
    core_vertical metal2 $vss_x $generator_vss_y [expr {$filter_bottom - 0.5}] 0.2
    core_horizontal metal2 [expr {$filter_bottom - 0.5}] [expr {$vss_x - 0.2}] [expr {$filter_vss_x + 0.4}] 0.3
    core_paint metal2 [expr {$filter_vss_x - 0.4}] [expr {$filter_bottom - 0.8}] [expr {$filter_vss_x + 0.4}] [expr {$filter_bottom + 0.4}]
    core_horizontal metal1 $generator_vdd_y [expr {$vdd_x - 0.26}] [expr {$generator_left + 0.5}] 0.24
    core_via m2contact $vdd_x $generator_vdd_y
    core_vertical metal2 $vdd_x $generator_vdd_y [expr {$filter_bottom - 1.6}] 0.2
    core_via m3contact $vdd_x [expr {$filter_bottom - 1.6}]
    core_horizontal metal3 [expr {$filter_bottom - 1.6}] [expr {$vdd_x - 0.26}] [expr {$filter_vdd_x + 0.26}] 0.26
    core_via m3contact $filter_vdd_x [expr {$filter_bottom - 1.6}]
    core_vertical metal2 $filter_vdd_x [expr {$filter_bottom - 1.6}] [expr {$filter_bottom + 0.4}] 0.4

    lassign [core_pin xcmp VSS] comparator_vss_x comparator_vss_y
    lassign [core_pin xcmp VDD] comparator_vdd_x comparator_vdd_y
    set east_vss_x [expr {$generator_right + 1.2}]
    set east_vdd_x [expr {$generator_right + 2.4}]
    core_horizontal metal1 $generator_vss_y [expr {$generator_right - 0.5}] [expr {$east_vss_x + 0.26}] 0.24
    core_via m2contact $east_vss_x $generator_vss_y
    core_vertical metal2 $east_vss_x $generator_vss_y $comparator_vss_y 0.2
    core_horizontal metal2 $comparator_vss_y [expr {$east_vss_x - 0.2}] [expr {$comparator_left + 0.5}] 0.3
    core_horizontal metal1 $generator_vdd_y [expr {$generator_right - 0.5}] [expr {$east_vdd_x + 0.26}] 0.24
    core_via m2contact $east_vdd_x $generator_vdd_y
    core_vertical metal2 $east_vdd_x $comparator_vdd_y $generator_vdd_y 0.2
    core_horizontal metal2 $comparator_vdd_y [expr {$east_vdd_x - 0.2}] [expr {$comparator_left + 0.5}] 0.3

    lassign [core_pin xlf VSS] - -
    core_horizontal metal3 [expr {$shield_bottom - 1.7}] [expr {$inner_shield_x - 0.2}] [expr {$outer_shield_x + 0.2}] 0.2

    # PORTS
    lassign [core_pin xlf VIN] x y
    core_port VIN 1 metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] input signal
    lassign [core_pin xcmp VREF] x y
    core_port VREF 2 metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$outer_shield_x + 0.5}] [expr {$y + 0.15}] input signal

    # The other ports escape straight down to the core's bottom edge, which the comparator sets, so
    # that a router reaches every pin from outside. Each label sits on its strap at the edge, and the
    # LEF takes the whole strap as the pin. DOUT and DOUTB leave at the comparator's left end, away
    # from V2, and VSS rises to metal4 because metal3 under its rail is taken.
    set edge [lindex [core_bounds xcmp] 1]
    lassign [core_pin xclk CLK] x y
    core_vertical metal2 $x $edge [expr {$y + 0.1}] 0.14
    core_port CLK 3 metal2 [expr {$x - 0.14}] $edge [expr {$x + 0.14}] [expr {$edge + 0.5}] input signal

    lassign [core_pin xcmp DOUT] x y
    set strap [expr {$x + 2.85}]
    core_via m3contact $strap $y
    core_vertical metal3 $strap $edge $y
    core_port DOUT 4 metal3 [expr {$strap - 0.15}] $edge [expr {$strap + 0.15}] [expr {$edge + 0.5}] output signal
    lassign [core_pin xcmp DOUTB] x y
    set strap [expr {$x + 1.65}]
    core_via m3contact $strap $y
    core_vertical metal3 $strap $edge $y
    core_port DOUTB 5 metal3 [expr {$strap - 0.15}] $edge [expr {$strap + 0.15}] [expr {$edge + 0.5}] output signal

    set y [expr {$filter_bottom - 1.6}]
    core_vertical metal3 $vdd_x $edge [expr {$y + 0.26}] 0.26
    core_port VDD 6 metal3 [expr {$vdd_x - 0.26}] $edge [expr {$vdd_x + 0.26}] [expr {$edge + 0.5}] bidirectional power

    set strap [expr {$vss_x + 9.65}]
    set y [expr {$filter_bottom - 0.5}]
    core_via m3contact $strap $y
    core_paint metal4 [expr {$strap - 0.26}] [expr {$y - 0.26}] [expr {$strap + 0.26}] [expr {$y + 0.26}]
    core_paint via3 [expr {$strap - 0.2}] [expr {$y - 0.2}] [expr {$strap + 0.2}] [expr {$y + 0.2}]
    core_vertical metal4 $strap $edge [expr {$y + 0.26}] 0.3
    core_port VSS 7 metal4 [expr {$strap - 0.3}] $edge [expr {$strap + 0.3}] [expr {$edge + 0.5}] bidirectional ground

    # INNER NETS THAT BENCHES NAME
    foreach {net instance pin} {v2 xlf V2 fb xlf FB p1b xlf P1B} {
        lassign [core_pin $instance $pin] x y
        box [core_units [expr {$x - 0.05}]] [core_units [expr {$y - 0.05}]] [core_units [expr {$x + 0.05}]] [core_units [expr {$y + 0.05}]]
    }
    snap $previous_snap
}
