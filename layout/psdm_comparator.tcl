# DRAWING HELPERS
proc comparator_units {microns} {
    return [expr {int(round($microns * 200))}]
}

proc comparator_paint {layer x1 y1 x2 y2} {
    box [comparator_units [expr {min($x1, $x2)}]] [comparator_units [expr {min($y1, $y2)}]] \
        [comparator_units [expr {max($x1, $x2)}]] [comparator_units [expr {max($y1, $y2)}]]
    paint $layer
}

# Every device carries its own guard ring with metal1 on both sides. Gate contacts are on
# the top edge only, so source and drain straps can leave through the bottom edge.
proc comparator_device {name model w l nf x y flip} {
    global comparator_dev
    box [comparator_units $x] [comparator_units $y] [comparator_units $x] [comparator_units $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 topc 1 botc 0 \
        viagl 100 viagr 100 viagt 0 viagb 0
    select cell $name
    set bounds [box values]
    set center_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set center_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move e [expr {[comparator_units $x] - $center_x}]
    move n [expr {[comparator_units $y] - $center_y}]
    if {$flip} {
        upsidedown
    }
    set half_x [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 400.0}]
    set half_y [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 400.0}]
    select clear
    if {[string match pfet* $model]} {
        set offset -0.18
        set gate_gap 0.205
    } else {
        set offset -0.155
        set gate_gap 0.16
    }
    set comparator_dev($name) [dict create x $x y $y w $w l $l nf $nf flip $flip \
        offset $offset gate_gap $gate_gap half_x $half_x half_y $half_y]
}

# device span in y, from offsets relative to the device origin
proc comparator_span {name low high} {
    global comparator_dev
    set device $comparator_dev($name)
    set y [dict get $device y]
    if {[dict get $device flip]} {
        return [list [expr {$y - $high}] [expr {$y - $low}]]
    }
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

proc comparator_strip_x {name index} {
    global comparator_dev
    set device $comparator_dev($name)
    set pitch [expr {[dict get $device l] + 0.29}]
    return [expr {[dict get $device x] + ($index - [dict get $device nf] / 2.0) * $pitch}]
}

proc comparator_gate_x {name index} {
    return [expr {([comparator_strip_x $name $index] + [comparator_strip_x $name [expr {$index + 1}]]) / 2}]
}

proc comparator_strip_span {name} {
    global comparator_dev
    set device $comparator_dev($name)
    set offset [dict get $device offset]
    set half [expr {[dict get $device w] / 2.0}]
    return [comparator_span $name [expr {$offset - $half}] [expr {$offset + $half}]]
}

proc comparator_gate_span {name} {
    global comparator_dev
    set device $comparator_dev($name)
    set top [expr {[dict get $device offset] + [dict get $device w] / 2.0 + [dict get $device gate_gap]}]
    return [comparator_span $name $top [expr {$top + 0.23}]]
}

proc comparator_ring_x {name side} {
    global comparator_dev
    set device $comparator_dev($name)
    return [expr {[dict get $device x] + $side * ([dict get $device half_x] - 0.265)}]
}

proc comparator_ring_span {name} {
    global comparator_dev
    set device $comparator_dev($name)
    set half [expr {[dict get $device half_y] - 0.29}]
    return [comparator_span $name [expr {-$half}] $half]
}

# ROUTING HELPERS
# Tracks are metal2 and run along x, risers are metal3 and run along y. A track is drawn
# from the touches recorded on it, so every strap, riser and pin extends it.
proc comparator_touch {net y x} {
    global comparator_tracks
    dict lappend comparator_tracks "$net $y" $x
}

proc comparator_via1 {x y} {
    comparator_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    comparator_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    comparator_paint metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
}

proc comparator_via2 {x y} {
    comparator_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    comparator_paint metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    comparator_paint metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

# metal1 strap from a device edge at y_edge to a track at y_track
proc comparator_strap {net x y_edge y_track} {
    comparator_paint metal1 [expr {$x - 0.115}] $y_edge [expr {$x + 0.115}] $y_track
    comparator_via1 $x $y_track
    comparator_touch $net $y_track $x
}

# source or drain strip to a track, leaving through the end nearer the track
proc comparator_sd {name index net y_track} {
    lassign [comparator_strip_span $name] low high
    set edge [expr {$y_track < $low ? $low : $high}]
    comparator_strap $net [comparator_strip_x $name $index] $edge $y_track
}

proc comparator_gate {name index net y_track} {
    lassign [comparator_gate_span $name] low high
    set edge [expr {$y_track < $low ? $low : $high}]
    comparator_strap $net [comparator_gate_x $name $index] $edge $y_track
}

# guard ring to a supply track, from both sides of the ring
proc comparator_ring {name net y_track} {
    lassign [comparator_ring_span $name] low high
    set edge [expr {$y_track < $low ? $low : $high}]
    foreach side {-1 1} {
        comparator_strap $net [comparator_ring_x $name $side] $edge $y_track
    }
}

proc comparator_riser {net x ys} {
    set ys [lsort -real $ys]
    comparator_paint metal3 [expr {$x - 0.21}] [expr {[lindex $ys 0] - 0.21}] \
        [expr {$x + 0.21}] [expr {[lindex $ys end] + 0.21}]
    foreach y $ys {
        comparator_via2 $x $y
        comparator_touch $net $y $x
    }
}

proc comparator_draw_tracks {} {
    global comparator_tracks
    dict for {key xs} $comparator_tracks {
        lassign $key net y
        set xs [lsort -real $xs]
        comparator_paint metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }
}

proc comparator_pin {name layer x1 y1 x2 y2 index class} {
    comparator_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
}

proc comparator_label {name layer x y} {
    box [comparator_units [expr {$x - 0.1}]] [comparator_units [expr {$y - 0.1}]] \
        [comparator_units [expr {$x + 0.1}]] [comparator_units [expr {$y + 0.1}]]
    label $name c $layer
}

# CELL
proc draw_psdm_comparator {} {
    global comparator_tracks comparator_dev
    set comparator_tracks [dict create]
    array unset comparator_dev

    load psdm_comparator -silent
    snap internal
    box 0 0 0 0

    # Floor plan. The pair sits on the axis x = 0 with the latch mirrored about it, and the
    # logic runs to the right in columns of one NMOS and one PMOS. Channels of metal2 tracks
    # lie between the rows, C0 at the bottom holding V2 between VSS lines.
    set left -13.0
    set right 51.5
    set bottom 0.0
    set top 28.75
    set rail_y 28.35
    set pair_y 6.4
    set nmos_y 14.1
    set pmos_y 22.85

    # C0: gates of the pair array
    set fb_y 0.6
    set v2_y 2.5
    set shield_y 3.2
    set vref_y 3.9
    set dummy_y 4.6
    # C1: pair and NMOS sources and drains
    set ground_low_y 8.2
    set drain_in_y 8.9
    set tail_y 9.6
    set drain_ref_y 10.3
    set ground_y 11.0
    set stack_y 11.7
    set output_low_y 12.4
    # C2: NMOS gates and core PMOS sources and drains
    set clock_y 16.5
    set shield_low_y 17.2
    set sense_in_y 17.9
    set sense_ref_y 18.6
    set shield_high_y 19.3
    set drain_top_y 20.0
    set supply_y 20.7
    # logic tracks at the same heights, on spans of x of their own
    set track_a 18.6
    set track_b 19.3
    set track_c 20.0
    set q_y 20.7
    # C3: core PMOS gates and logic PMOS drains
    set output_high_y 24.1
    set clock_top_y 25.3
    set shield_top_y 26.0
    set sense_in_top_y 26.7
    set sense_ref_top_y 27.4

    # SUPPLY RAILS
    comparator_paint metal2 $left 1.1 $right 1.9
    comparator_paint metal2 $left 27.95 $right $top

    # INPUT PAIR
    # Ten lvt fingers of 1.8/0.9: a dummy, A A B B B B A A, and a dummy. A is V2 and B is
    # VREF, so both halves share one centroid. The dummies tie drain and source to the tail
    # and their gates to VSS.
    comparator_device xpair nfet_01v8_lvt 1.8 0.9 10 0 $pair_y 1
    set strip_nets {tail tail drain_in tail drain_ref tail drain_ref tail drain_in tail tail}
    set strip_tracks [dict create tail $tail_y drain_in $drain_in_y drain_ref $drain_ref_y]
    for {set index 0} {$index <= 10} {incr index} {
        set net [lindex $strip_nets $index]
        comparator_sd xpair $index $net [dict get $strip_tracks $net]
    }
    set gate_nets {VSS V2 V2 VREF VREF VREF VREF V2 V2 VSS}
    set gate_tracks [dict create VSS $dummy_y V2 $v2_y VREF $vref_y]
    for {set index 0} {$index < 10} {incr index} {
        set net [lindex $gate_nets $index]
        comparator_gate xpair $index $net [dict get $gate_tracks $net]
    }
    foreach side {-1 1} {
        set x [comparator_ring_x xpair $side]
        lassign [comparator_ring_span xpair] low high
        comparator_paint metal1 [expr {$x - 0.115}] 1.5 [expr {$x + 0.115}] $low
        comparator_via1 $x 1.5
        foreach y [list $shield_y $dummy_y] {
            comparator_via1 $x $y
            comparator_touch VSS $y $x
        }
    }
    comparator_touch VSS $shield_y [expr {$left + 0.2}]
    comparator_touch VSS $dummy_y [expr {$left + 0.2}]

    # FOOT AND LATCH NMOS
    comparator_device xm1 nfet_01v8 1 0.15 1 0 $nmos_y 0
    comparator_device xm4 nfet_01v8 1 0.5 1 -3.175 $nmos_y 0
    comparator_device xm5 nfet_01v8 1 0.5 1 3.175 $nmos_y 0
    comparator_sd xm1 0 VSS $ground_y
    comparator_sd xm1 1 tail $tail_y
    comparator_gate xm1 0 P1B $clock_y
    comparator_sd xm4 0 drain_in $drain_in_y
    comparator_sd xm4 1 sense_in $stack_y
    comparator_gate xm4 0 sense_ref $sense_ref_y
    comparator_sd xm5 0 sense_ref $stack_y
    comparator_sd xm5 1 drain_ref $drain_ref_y
    comparator_gate xm5 0 sense_in $sense_in_y
    foreach name {xm1 xm4 xm5} {
        comparator_ring $name VSS $ground_y
    }

    # LATCH PMOS AND RESETS
    comparator_device xm10 pfet_01v8 0.42 0.15 1 -7.39 $pmos_y 0
    comparator_device xm8 pfet_01v8 0.42 0.15 1 -5.28 $pmos_y 0
    comparator_device xm6 pfet_01v8 1 0.5 2 -2.6 $pmos_y 0
    comparator_device xm7 pfet_01v8 1 0.5 2 2.6 $pmos_y 0
    comparator_device xm9 pfet_01v8 0.42 0.15 1 5.28 $pmos_y 0
    comparator_device xm11 pfet_01v8 0.42 0.15 1 7.39 $pmos_y 0
    comparator_sd xm10 0 VDD $supply_y
    comparator_sd xm10 1 drain_in $drain_top_y
    comparator_sd xm8 0 VDD $supply_y
    comparator_sd xm8 1 sense_in $sense_in_y
    comparator_sd xm6 0 VDD $supply_y
    comparator_sd xm6 1 sense_in $sense_in_y
    comparator_sd xm6 2 VDD $supply_y
    comparator_sd xm7 0 VDD $supply_y
    comparator_sd xm7 1 sense_ref $sense_ref_y
    comparator_sd xm7 2 VDD $supply_y
    comparator_sd xm9 0 sense_ref $sense_ref_y
    comparator_sd xm9 1 VDD $supply_y
    comparator_sd xm11 0 drain_ref $drain_top_y
    comparator_sd xm11 1 VDD $supply_y
    foreach name {xm10 xm8 xm9 xm11} {
        comparator_gate $name 0 P1B $clock_top_y
    }
    foreach index {0 1} {
        comparator_gate xm6 $index sense_ref $sense_ref_top_y
        comparator_gate xm7 $index sense_in $sense_in_top_y
    }
    foreach name {xm10 xm8 xm6 xm7 xm9 xm11} {
        comparator_ring $name VDD $supply_y
    }
    comparator_paint nwell -8.5 20.4 49.5 25.3

    # CORE RISERS
    # The two halves of every latch net are routed as mirror images, with equal track
    # lengths and the same neighbours, because a femtofarad of imbalance on the sense
    # nodes or the pair drains moves the trip point by millivolts.
    comparator_riser sense_in -0.9 [list $stack_y $sense_in_y $sense_in_top_y]
    comparator_riser sense_ref 0.9 [list $stack_y $sense_ref_y $sense_ref_top_y]
    comparator_riser drain_in -6.9 [list $drain_in_y $drain_top_y]
    comparator_riser drain_ref 6.9 [list $drain_ref_y $drain_top_y]
    comparator_touch drain_in $drain_in_y 6.9
    comparator_touch drain_ref $drain_ref_y -6.9
    comparator_touch sense_in $sense_in_y 18.9
    comparator_touch sense_ref $sense_ref_y -5.06
    foreach y [list $shield_low_y $shield_high_y] {
        comparator_touch VDD $y 18.9
    }
    comparator_riser P1B 12.5 [list $clock_y $clock_top_y]
    comparator_paint metal3 12.29 $bottom 12.71 $clock_y
    comparator_touch P1B $clock_y -7.2
    foreach x {-9.2 9.2} {
        comparator_riser VDD $x [list $shield_low_y $shield_high_y $supply_y $shield_top_y $rail_y]
    }
    comparator_riser VSS -12.2 [list 1.5 $ground_low_y $ground_y]
    comparator_riser VSS 13.5 [list 1.5 $ground_low_y $ground_y]

    # LOGIC COLUMNS
    # column: NMOS, PMOS, NMOS length, PMOS length, gate net and its track
    set columns {
        {xm13 xm12 0.15 1    sense_in}
        {xm15 xm14 0.15 1    sense_ref}
        {xm17 xm16 1    0.15 buffer_in}
        {xm19 xm18 1    0.15 buffer_ref}
        {xm33 xm32 0.15 0.15 buffer_in}
        {xm22 xm20 0.15 0.15 set_n}
        {xm23 xm21 0.15 0.15 qb}
        {xm26 xm24 0.15 0.15 clear_n}
        {xm27 xm25 0.15 0.15 q}
        {xm29 xm28 0.15 0.15 qb}
        {xm31 xm30 0.15 0.15 q}
    }
    set gate_track [dict create sense_in $sense_in_y sense_ref $sense_ref_y buffer_in $clock_y \
        buffer_ref $track_a set_n $track_b clear_n $track_c q $q_y qb $clock_y]
    # buffer_in reaches the FB gate on the track above its first one
    set fb_gate_y $sense_in_y
    set column 0
    foreach entry $columns {
        lassign $entry nmos pmos nmos_l pmos_l gate_net
        set x [expr {15.5 + 3.4 * $column}]
        set nmos_w [expr {$nmos eq "xm33" ? 0.5 : 0.42}]
        set pmos_w [expr {$pmos eq "xm32" ? 1 : 0.42}]
        comparator_device $nmos nfet_01v8 $nmos_w $nmos_l 1 $x $nmos_y 0
        comparator_device $pmos pfet_01v8 $pmos_w $pmos_l 1 $x $pmos_y 1
        set gate_low [lindex [comparator_gate_span $nmos] 1]
        set gate_high [lindex [comparator_gate_span $pmos] 0]
        if {$nmos eq "xm33"} {
            # The FB driver turns on only with a decision, so its gates take separate nets.
            comparator_strap buffer_in $x $gate_low $fb_gate_y
            comparator_strap clear_n $x $gate_high $track_c
        } else {
            comparator_paint metal1 [expr {$x - 0.115}] $gate_low [expr {$x + 0.115}] $gate_high
            comparator_via1 $x [dict get $gate_track $gate_net]
            comparator_touch $gate_net [dict get $gate_track $gate_net] $x
        }
        if {$nmos eq "xm17"} {
            comparator_via1 $x $fb_gate_y
            comparator_touch buffer_in $fb_gate_y $x
        }
        comparator_ring $nmos VSS $ground_y
        comparator_ring $pmos VDD $rail_y
        dict set logic_x $nmos $x
        incr column
    }

    # inverters: source on the left strip, drain on the right
    foreach {nmos pmos net riser_tracks} [list \
        xm13 xm12 buffer_in [list $clock_y] \
        xm15 xm14 buffer_ref [list $track_a] \
        xm17 xm16 set_n [list $track_b] \
        xm19 xm18 clear_n [list $track_c] \
        xm29 xm28 DOUT [list $track_b] \
        xm31 xm30 DOUTB [list $track_a] \
        xm33 xm32 FB [list $fb_y]] {
        comparator_sd $nmos 0 VSS $ground_y
        comparator_sd $nmos 1 $net $output_low_y
        comparator_sd $pmos 0 VDD $rail_y
        comparator_sd $pmos 1 $net $output_high_y
        set x [expr {[dict get $logic_x $nmos] + 1.1}]
        comparator_riser $net $x [concat [list $output_low_y $output_high_y] $riser_tracks]
    }

    # NAND latch
    foreach {first second output stack other_riser} [list xm22 xm23 q q_stack $q_y xm26 xm27 qb qb_stack $clock_y] {
        comparator_sd $first 0 $output $output_low_y
        comparator_sd $first 1 $stack $stack_y
        comparator_sd $second 0 $stack $stack_y
        comparator_sd $second 1 VSS $ground_y
        set x [expr {[dict get $logic_x $first] + 1.1}]
        comparator_riser $output $x [list $output_low_y $output_high_y $other_riser]
    }
    foreach {first second output} {xm20 xm21 q xm24 xm25 qb} {
        comparator_sd $first 0 VDD $rail_y
        comparator_sd $first 1 $output $output_high_y
        comparator_sd $second 0 $output $output_high_y
        comparator_sd $second 1 VDD $rail_y
    }

    # PINS AND TRACKS
    foreach {net y} [list FB $fb_y V2 $v2_y VREF $vref_y] {
        comparator_touch $net $y [expr {$left + 0.2}]
    }
    comparator_touch DOUT $track_b [expr {$right - 0.2}]
    comparator_touch DOUTB $track_a [expr {$right - 0.2}]
    # psdm_core drops its DOUTB strap onto this track 1.9 um in from the edge.
    comparator_touch DOUTB $track_a [expr {$right - 2.4}]
    comparator_draw_tracks

    comparator_pin V2 metal2 $left [expr {$v2_y - 0.15}] [expr {$left + 0.5}] [expr {$v2_y + 0.15}] 1 input
    comparator_pin VREF metal2 $left [expr {$vref_y - 0.15}] [expr {$left + 0.5}] [expr {$vref_y + 0.15}] 2 input
    comparator_pin P1B metal3 12.29 $bottom 12.71 0.5 3 input
    comparator_pin DOUT metal2 [expr {$right - 0.5}] [expr {$track_b - 0.15}] $right [expr {$track_b + 0.15}] 4 output
    comparator_pin DOUTB metal2 [expr {$right - 0.5}] [expr {$track_a - 0.15}] $right [expr {$track_a + 0.15}] 5 output
    comparator_pin FB metal2 $left [expr {$fb_y - 0.15}] [expr {$left + 0.5}] [expr {$fb_y + 0.15}] 6 output
    comparator_pin VDD metal2 $left 27.95 [expr {$left + 0.5}] $top 7 inout
    comparator_pin VSS metal2 $left 1.1 [expr {$left + 0.5}] 1.9 8 inout

    # inner nets named by the benches
    comparator_label q metal2 [dict get $logic_x xm27] $q_y
    comparator_label qb metal2 [dict get $logic_x xm23] $clock_y
    select clear
}
