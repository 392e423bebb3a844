# DRAWING HELPERS
proc loopfilter_units {microns} {
    return [format %.3fum $microns]
}

proc loopfilter_paint {layer x1 y1 x2 y2} {
    box [loopfilter_units [expr {min($x1, $x2)}]] [loopfilter_units [expr {min($y1, $y2)}]] \
        [loopfilter_units [expr {max($x1, $x2)}]] [loopfilter_units [expr {max($y1, $y2)}]]
    paint $layer
}

# A square contact of the given size with both metals around it
proc loopfilter_via {type x y {size 0.4}} {
    set lower [dict get {m2contact metal1 m3contact metal2 via3 metal3} $type]
    set upper [dict get {m2contact metal2 m3contact metal3 via3 metal4} $type]
    set half [expr {$size / 2.0}]
    set metal [expr {$half + 0.06}]
    loopfilter_paint $lower [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    loopfilter_paint $upper [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    loopfilter_paint $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc loopfilter_label {name layer x1 y1 x2 y2} {
    box [loopfilter_units $x1] [loopfilter_units $y1] [loopfilter_units $x2] [loopfilter_units $y2]
    label $name c $layer
}

proc loopfilter_pin {name index layer x1 y1 x2 y2} {
    loopfilter_label $name $layer $x1 $y1 $x2 $y2
    port make $index
    if {$name in {VDD VSS}} {
        port class bidirectional
        port use [expr {$name eq "VDD" ? "power" : "ground"}]
    } else {
        port class [expr {$name eq "V2" ? "bidirectional" : "input"}]
        port use signal
    }
}

# DEVICES
# Each transistor gets its own guard ring with metal1 on the left bar, and its gate contact on the
# bottom edge only, so source and drain leave upwards and the phase lines stay below the row.
proc loopfilter_device {name model w l x y} {
    global loopfilter_dev
    box [loopfilter_units $x] [loopfilter_units $y] [loopfilter_units $x] [loopfilter_units $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 topc 0 botc 1 viagl 100
    set pmos [string match pfet* $model]
    set width [expr {$l + 1.43}]
    set strip_y [expr {$y + ($pmos ? 0.835 : 0.785)}]
    set gate_y [expr {$y + ($pmos ? 0.4 : 0.395)}]
    set loopfilter_dev($name) [dict create x $x y $y width $width pmos $pmos \
        left [expr {$x + 0.57}] right [expr {$x + $width - 0.57}] \
        strip_top [expr {$strip_y + $w}] gate_x [expr {$x + $width / 2.0}] gate_y [expr {$gate_y + 0.115}]]
}

proc loopfilter_get {name key} {
    global loopfilter_dev
    return [dict get $loopfilter_dev($name) $key]
}

# source or drain strap from the top of a strip up to a horizontal metal2 level
proc loopfilter_strap {name side level} {
    set x [loopfilter_get $name $side]
    loopfilter_paint metal1 [expr {$x - 0.115}] [loopfilter_get $name strip_top] [expr {$x + 0.115}] [expr {$level + 0.2}]
    loopfilter_via m2contact $x $level 0.32
}

# gate strap from the bottom contact down to a phase bus or to the cell edge
proc loopfilter_gate {name bottom {bus ""}} {
    set x [loopfilter_get $name gate_x]
    loopfilter_paint metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [loopfilter_get $name gate_y]
    if {$bus ne ""} {
        loopfilter_via m2contact $x $bus 0.32
    }
}

# guard ring to its rail
proc loopfilter_ring {name rail} {
    set x [loopfilter_get $name x]
    loopfilter_paint metal1 [expr {$x - 0.115}] [expr {$rail - 0.2}] [expr {$x + 0.115}] [expr {[loopfilter_get $name y] + 0.3}]
    loopfilter_via m2contact $x $rail 0.32
}

# UNIT CAPACITORS
# Units are 6.84 um cap_mim_m3_1 cells of 8.7 x 7.24 um (metal3 bottom plate over the whole cell,
# metal4 top plate inset by 0.395 um, bottom-plate metal4 strip on the right).
proc loopfilter_unit {name x y} {
    box [loopfilter_units $x] [loopfilter_units $y] [loopfilter_units $x] [loopfilter_units $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 6.84 l 6.84
}

# Top plate down to a metal3 island in the channel below, and onto one of the two metal2 tracks
# that the island spans. Islands keep 1.2 um from every unit, because the kit wants 1.34 um from
# a MIM to any other metal3.
proc loopfilter_top_tap {x y island_low island_high track} {
    loopfilter_paint metal4 [expr {$x + 3.2}] [expr {$island_low + 0.05}] [expr {$x + 4.0}] [expr {$y + 1.0}]
    loopfilter_paint metal3 [expr {$x + 3.0}] $island_low [expr {$x + 5.4}] $island_high
    loopfilter_via via3 [expr {$x + 3.6}] [expr {$island_low + 0.7}]
    loopfilter_via m3contact [expr {$x + 4.85}] $track
}

# bottom plate onto a metal2 track under the unit, beside the MIM
proc loopfilter_bottom_tap {x track} {
    loopfilter_via m3contact [expr {$x + 7.5}] $track
}

# LOOP CAPACITORS
# Nine 23.4 um units from the generator's own 3 x 3 array, 78.18 x 75 um. Its top-plate stubs
# reach both edges, and the bottom plates are joined by filling metal3 between the units.
proc loopfilter_loop_cap {name x y} {
    box [loopfilter_units [expr {$x + 52.92}]] [loopfilter_units [expr {$y + 50.6}]] \
        [loopfilter_units [expr {$x + 52.92}]] [loopfilter_units [expr {$y + 50.6}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 23.4 l 23.4 nx 3 ny 3 bconnect 1 tconnect 1
    loopfilter_paint metal3 $x [expr {$y + 0.6}] [expr {$x + 78.18}] [expr {$y + 74.4}]
}

# metal4 bar across the top-plate stubs at the bottom (edge "bottom") or top edge
proc loopfilter_loop_bar {x y edge x1 x2} {
    if {$edge eq "bottom"} {
        set low [expr {$y - 1.4}]
        set high [expr {$y - 0.35}]
        set stub_low $low
        set stub_high [expr {$y + 0.3}]
    } else {
        set low [expr {$y + 75.8}]
        set high [expr {$y + 76.8}]
        set stub_low [expr {$y + 74.7}]
        set stub_high $high
    }
    foreach stub {11.64 38.10 64.56} {
        loopfilter_paint metal4 [expr {$x + $stub}] $stub_low [expr {$x + $stub + 0.52}] $stub_high
    }
    loopfilter_paint metal4 $x1 $low $x2 $high
    return [expr {($low + $high) / 2.0}]
}

# CELL
proc draw_psdm_loopfilter {} {
    load psdm_loopfilter
    box 0 0 0 0

    # floorplan
    set array_x 86.0
    set array_y 17.0
    set pitch_x 9.9
    set array_right [expr {$array_x + 6 * $pitch_x + 8.7}]
    set c1_x 0.5
    set c2_x [expr {$array_right + 7.0}]
    set right_edge [expr {$c2_x + 78.6}]
    set cap_y 1.6
    set v1_column 79.6
    set bottom_trunk 81.2
    set input_trunk 82.8
    set left_vss_trunk 84.4
    set right_vss_trunk [expr {$array_right + 1.6}]
    set feedback_trunk [expr {$array_right + 3.2}]
    set v2_column [expr {$array_right + 4.8}]

    # rails, buses and levels (centre y)
    set p2_bus 1.15
    set p2n_bus 2.05
    set vdd_rail 2.95
    set vss_rail 4.0
    set row_y 5.2
    set level {12.65 13.55 14.45 15.35 16.25}

    # GATE ROW
    # The row is mirrored about the array centre. Phase lines enter from below only.
    set devices {
        MN_BOT nfet_01v8 1 0.15 89.59
        MN_IN1 nfet_01v8_lvt 2.3 0.2 93.77
        MP_IN1 pfet_01v8_lvt 1.35 0.45 98.10
        MN_IN2 nfet_01v8_lvt 4 0.3 102.63
        MP_IN2 pfet_01v8_lvt 4 1 106.96
        MN_R21 nfet_01v8_lvt 0.42 0.3 111.99
        MP_R21 pfet_01v8_lvt 0.42 1 116.32
        MP_R22 pfet_01v8_lvt 0.42 1 121.35
        MN_R22 nfet_01v8_lvt 0.42 0.3 126.38
        MP_FB2 pfet_01v8_lvt 4 1 130.71
        MN_FB2 nfet_01v8_lvt 4 0.3 135.74
        MP_FB1 pfet_01v8 2 0.35 140.07
        MN_FB1 nfet_01v8_lvt 1.5 0.3 144.45
    }
    foreach {name model w l x} $devices {
        loopfilter_device $name $model $w $l $x $row_y
        loopfilter_ring $name [expr {[loopfilter_get $name pmos] ? $vdd_rail : $vss_rail}]
    }

    # source and drain straps: device side level
    set straps {
        MN_BOT right 3
        MN_IN1 left 0  MN_IN1 right 1  MP_IN1 left 0  MP_IN1 right 1
        MN_IN2 left 1  MN_IN2 right 2  MP_IN2 left 1  MP_IN2 right 2
        MN_R21 left 2  MN_R21 right 3  MP_R21 left 2  MP_R21 right 3
        MP_R22 left 3  MP_R22 right 4  MN_R22 left 3  MN_R22 right 4
        MP_FB2 left 2  MP_FB2 right 1  MN_FB2 left 2  MN_FB2 right 1
        MP_FB1 left 1  MP_FB1 right 0  MN_FB1 left 1  MN_FB1 right 0
    }
    foreach {name side index} $straps {
        loopfilter_strap $name $side [lindex $level $index]
    }

    # bottom-plate switch source to its own ring
    set x [loopfilter_get MN_BOT x]
    loopfilter_paint metal1 [expr {$x - 0.115}] [expr {[loopfilter_get MN_BOT strip_top] - 0.25}] \
        [expr {[loopfilter_get MN_BOT left] + 0.115}] [loopfilter_get MN_BOT strip_top]

    # gates: the single-gate phases run straight to the edge, P2 and P2_N through their buses
    foreach name {MN_BOT MN_IN1 MP_IN1 MP_R22 MN_R22 MP_FB1 MN_FB1 MN_R21 MP_R21} {
        loopfilter_gate $name 0
    }
    loopfilter_via m2contact [loopfilter_get MN_R21 gate_x] $p2_bus 0.32
    loopfilter_via m2contact [loopfilter_get MP_R21 gate_x] $p2n_bus 0.32
    foreach name {MN_IN2 MN_FB2} {
        loopfilter_gate $name [expr {$p2_bus - 0.2}] $p2_bus
    }
    foreach name {MP_IN2 MP_FB2} {
        loopfilter_gate $name [expr {$p2n_bus - 0.2}] $p2n_bus
    }
    loopfilter_paint metal2 [expr {[loopfilter_get MN_IN2 gate_x] - 0.3}] [expr {$p2_bus - 0.25}] \
        [expr {[loopfilter_get MN_FB2 gate_x] + 0.3}] [expr {$p2_bus + 0.25}]
    loopfilter_paint metal2 [expr {[loopfilter_get MP_IN2 gate_x] - 0.3}] [expr {$p2n_bus - 0.25}] \
        [expr {[loopfilter_get MP_FB2 gate_x] + 0.3}] [expr {$p2n_bus + 0.25}]

    # RAILS
    loopfilter_paint metal2 [expr {$array_x - 0.2}] [expr {$vdd_rail - 0.25}] $array_right [expr {$vdd_rail + 0.25}]
    loopfilter_paint metal2 $c1_x [expr {$vss_rail - 0.4}] [expr {$right_edge - 0.4}] [expr {$vss_rail + 0.4}]
    loopfilter_paint metal2 [expr {$array_x - 0.2}] 0 [expr {$array_x + 0.6}] [expr {$vdd_rail + 0.25}]
    loopfilter_paint metal2 [expr {$left_vss_trunk - 0.4}] 0 [expr {$left_vss_trunk + 0.4}] [expr {$vss_rail + 0.4}]

    # LEVELS
    # v1 and V2 leave through metal3 columns beside the loop capacitors.
    set spans [list \
        0 0 [expr {[loopfilter_get MP_IN1 left] + 0.3}] \
        0 [expr {[loopfilter_get MP_FB1 right] - 0.3}] $right_edge \
        1 [expr {$input_trunk - 0.4}] [expr {[loopfilter_get MP_IN2 left] + 0.3}] \
        1 [expr {[loopfilter_get MP_FB2 right] - 0.3}] [expr {$feedback_trunk + 0.4}] \
        2 [expr {$v1_column - 0.4}] [expr {[loopfilter_get MN_FB2 left] + 0.3}] \
        3 [expr {$bottom_trunk - 0.4}] [expr {[loopfilter_get MN_BOT right] + 0.3}] \
        3 [expr {[loopfilter_get MN_R21 right] - 0.3}] [expr {[loopfilter_get MN_R22 left] + 0.3}] \
        4 [expr {[loopfilter_get MP_R22 right] - 0.3}] [expr {$v2_column + 0.4}]]
    foreach {index x1 x2} $spans {
        set y [lindex $level $index]
        loopfilter_paint metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }

    # LOOP CAPACITORS
    loopfilter_loop_cap C1 $c1_x $cap_y
    loopfilter_loop_cap C2 $c2_x $cap_y
    set bar [loopfilter_loop_bar $c1_x $cap_y bottom [expr {$c1_x + 11.5}] [expr {$v1_column + 0.4}]]
    loopfilter_paint metal3 [expr {$v1_column - 0.8}] [expr {$bar - 0.5}] [expr {$v1_column + 0.4}] [expr {$bar + 0.5}]
    loopfilter_via via3 [expr {$v1_column - 0.2}] $bar
    loopfilter_paint metal3 [expr {$v1_column - 0.4}] [expr {$bar - 0.5}] [expr {$v1_column + 0.4}] [expr {[lindex $level 2] + 0.3}]
    loopfilter_via m3contact $v1_column [lindex $level 2]
    set bar [loopfilter_loop_bar $c2_x $cap_y bottom [expr {$v2_column - 0.4}] [expr {$c2_x + 65.2}]]
    loopfilter_paint metal3 [expr {$v2_column - 0.4}] [expr {$bar - 0.5}] [expr {$v2_column + 0.8}] [expr {$bar + 0.5}]
    loopfilter_via via3 [expr {$v2_column + 0.2}] $bar
    loopfilter_paint metal3 [expr {$v2_column - 0.4}] [expr {$bar - 0.5}] [expr {$v2_column + 0.4}] [expr {[lindex $level 4] + 0.3}]
    loopfilter_via m3contact $v2_column [lindex $level 4]
    set v2_bar [loopfilter_loop_bar $c2_x $cap_y top [expr {$c2_x + 11.5}] $right_edge]
    loopfilter_paint metal3 [expr {$right_edge - 1.2}] [expr {$v2_bar - 0.5}] $right_edge [expr {$v2_bar + 0.5}]
    loopfilter_via via3 [expr {$right_edge - 0.6}] $v2_bar
    foreach x {25.13 51.59} {
        loopfilter_via m3contact [expr {$c1_x + $x}] $vss_rail
        loopfilter_via m3contact [expr {$c2_x + $x}] $vss_rail
    }
    loopfilter_paint metal3 [expr {$c2_x + 78.0}] 38.0 $right_edge 40.0

    # UNIT ARRAY
    # Rows from the bottom: dummy ring, then the five rows of the map (last row first), then the
    # ring again. Each row of the map has a channel below it for the top-plate tracks.
    set map {
        {D A B A D}
        {B A B A B}
        {A B C B A}
        {B A B A B}
        {D A B A D}
    }
    set rows {}
    set y $array_y
    lappend rows [list ring $y 0]
    set y [expr {$y + 7.24}]
    for {set r 4} {$r >= 0} {incr r -1} {
        set channel [expr {$r == 2 ? 5.2 : 3.8}]
        set channel_y $y
        set y [expr {$y + $channel}]
        lappend rows [list $r $y $channel_y]
        set y [expr {$y + 7.24 + ($r == 0 ? 1.2 : 0)}]
    }
    lappend rows [list ring $y 0]
    set array_top [expr {$y + 7.24}]

    set count [dict create A 0 B 0 D 0]
    set prefix [dict create A C_IN B C_FB C C_R2 D C_DUM]
    set top_track {}
    foreach row $rows {
        lassign $row r y channel_y
        # tracks under the row: VSS low, bottom_in high
        set vss_track [expr {$y + 1.05}]
        set bottom_track [expr {$y + 6.15}]
        loopfilter_paint metal2 [expr {$left_vss_trunk - 0.4}] [expr {$vss_track - 0.25}] [expr {$right_vss_trunk + 0.4}] [expr {$vss_track + 0.25}]
        loopfilter_via m3contact $left_vss_trunk $vss_track
        loopfilter_via m3contact $right_vss_trunk $vss_track
        if {$r ne "ring"} {
            loopfilter_paint metal2 [expr {$bottom_trunk - 0.4}] [expr {$bottom_track - 0.25}] $array_right [expr {$bottom_track + 0.25}]
            loopfilter_via m3contact $bottom_trunk $bottom_track
            set fb_track [expr {$channel_y + 1.5}]
            set in_track [expr {$channel_y + 2.3}]
            loopfilter_paint metal2 [expr {$input_trunk - 0.4}] [expr {$in_track - 0.25}] $array_right [expr {$in_track + 0.25}]
            loopfilter_paint metal2 $array_x [expr {$fb_track - 0.25}] [expr {$feedback_trunk + 0.4}] [expr {$fb_track + 0.25}]
            loopfilter_via m3contact $input_trunk $in_track
            loopfilter_via m3contact $feedback_trunk $fb_track
            set top_track $in_track
            set top_bottom_track $bottom_track
            set units [concat D [lindex $map $r] D]
        } else {
            set units {D D D D D D D}
        }
        for {set c 0} {$c < 7} {incr c} {
            set kind [lindex $units $c]
            set x [expr {$array_x + $c * $pitch_x}]
            if {$kind eq "C"} {
                set name C_R20
            } else {
                set name [dict get $prefix $kind][dict get $count $kind]
                dict incr count $kind
            }
            loopfilter_unit $name $x $y
            switch $kind {
                A {
                    loopfilter_top_tap $x $y [expr {$channel_y + 1.2}] [expr {$channel_y + 2.6}] $in_track
                    loopfilter_bottom_tap $x $bottom_track
                }
                B {
                    loopfilter_top_tap $x $y [expr {$channel_y + 1.2}] [expr {$channel_y + 2.6}] $fb_track
                    loopfilter_bottom_tap $x $vss_track
                }
                C {
                    set r2_x $x
                    set r2_y $y
                    set r2_island [expr {$channel_y + 1.2}]
                    loopfilter_bottom_tap $x $vss_track
                }
                D {
                    loopfilter_paint metal4 [expr {$x + 6.5}] [expr {$y + 3.0}] [expr {$x + 8.5}] [expr {$y + 4.2}]
                    loopfilter_bottom_tap $x $vss_track
                }
            }
        }
    }

    # trunks
    loopfilter_paint metal3 [expr {$left_vss_trunk - 0.4}] [expr {$vss_rail - 0.4}] [expr {$left_vss_trunk + 0.4}] [expr {$array_top - 5.8}]
    loopfilter_paint metal3 [expr {$right_vss_trunk - 0.4}] [expr {$vss_rail - 0.4}] [expr {$right_vss_trunk + 0.4}] [expr {$array_top - 5.8}]
    loopfilter_via m3contact $left_vss_trunk $vss_rail
    loopfilter_via m3contact $right_vss_trunk $vss_rail
    loopfilter_paint metal3 [expr {$input_trunk - 0.4}] [expr {[lindex $level 1] - 0.3}] [expr {$input_trunk + 0.4}] [expr {$top_track + 0.3}]
    loopfilter_via m3contact $input_trunk [lindex $level 1]
    loopfilter_paint metal3 [expr {$feedback_trunk - 0.4}] [expr {[lindex $level 1] - 0.3}] [expr {$feedback_trunk + 0.4}] [expr {$top_track - 0.5}]
    loopfilter_via m3contact $feedback_trunk [lindex $level 1]
    loopfilter_paint metal3 [expr {$bottom_trunk - 0.4}] [expr {[lindex $level 3] - 0.3}] [expr {$bottom_trunk + 0.4}] [expr {$top_bottom_track + 0.3}]
    loopfilter_via m3contact $bottom_trunk [lindex $level 3]

    # R2 PLATE
    # The centre unit taps its top plate above the channel tracks, so that its island overlaps no
    # plate track, and runs down on metal1 under the B column to the R21 drain, between two
    # metal1 lines at VSS.
    set strap_x [loopfilter_get MP_R21 right]
    set pad_y [expr {$r2_island + 2.2}]
    loopfilter_paint metal4 [expr {$r2_x + 3.2}] [expr {$pad_y - 0.25}] [expr {$r2_x + 4.0}] [expr {$r2_y + 1.0}]
    loopfilter_paint metal3 [expr {$r2_x + 3.0}] [expr {$pad_y - 0.3}] [expr {$r2_x + 5.4}] [expr {$pad_y + 0.3}]
    loopfilter_via via3 [expr {$r2_x + 3.6}] $pad_y
    loopfilter_via m3contact [expr {$r2_x + 4.85}] $pad_y
    loopfilter_paint metal2 [expr {$r2_x + 4.4}] [expr {$pad_y - 0.25}] [expr {$r2_x + 6.4}] [expr {$pad_y + 0.25}]
    loopfilter_via m2contact [expr {$r2_x + 5.95}] $pad_y 0.32
    loopfilter_paint metal1 [expr {$strap_x - 0.115}] [expr {$pad_y - 0.2}] [expr {$r2_x + 6.15}] [expr {$pad_y + 0.2}]
    loopfilter_paint metal1 [expr {$strap_x - 0.115}] [lindex $level 3] [expr {$strap_x + 0.115}] [expr {$pad_y + 0.2}]
    foreach offset {-0.6 0.6} {
        set x [expr {$strap_x + $offset}]
        loopfilter_paint metal1 [expr {$x - 0.115}] [expr {$array_y + 0.5}] [expr {$x + 0.115}] [expr {$r2_island - 0.3}]
    }
    foreach row $rows {
        set y [lindex $row 1]
        if {$y < $r2_island} {
            loopfilter_via m2contact [expr {$strap_x - 0.6}] [expr {$y + 1.05}] 0.32
            loopfilter_via m2contact [expr {$strap_x + 0.6}] [expr {$y + 1.05}] 0.32
        }
    }

    # PINS AND NET LABELS
    set y [lindex $level 0]
    loopfilter_pin VIN 1 metal2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    loopfilter_pin FB 2 metal2 [expr {$right_edge - 0.5}] [expr {$y - 0.25}] $right_edge [expr {$y + 0.25}]
    loopfilter_pin V2 3 metal3 [expr {$right_edge - 0.5}] [expr {$v2_bar - 0.5}] $right_edge [expr {$v2_bar + 0.5}]
    set index 4
    foreach {name device} {P1 MN_IN1 P1_N MP_IN1 P1A MN_R22 P1A_N MP_R22 P1B MN_FB1 P1B_N MP_FB1 P2 MN_R21 P2_N MP_R21 P1E MN_BOT} {
        set x [loopfilter_get $device gate_x]
        loopfilter_pin $name $index metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.4
        incr index
    }
    loopfilter_pin VDD 13 metal2 [expr {$array_x - 0.2}] 0 [expr {$array_x + 0.6}] 0.4
    loopfilter_pin VSS 14 metal2 [expr {$left_vss_trunk - 0.4}] 0 [expr {$left_vss_trunk + 0.4}] 0.4
    loopfilter_label VSS metal3 [expr {$right_edge - 0.5}] 38.0 $right_edge 40.0

    loopfilter_label v1 metal2 [expr {$v1_column + 1.0}] [expr {[lindex $level 2] - 0.25}] [expr {$v1_column + 2.0}] [expr {[lindex $level 2] + 0.25}]
    loopfilter_label plate_in metal2 [expr {$input_trunk + 1.0}] [expr {[lindex $level 1] - 0.25}] [expr {$input_trunk + 2.0}] [expr {[lindex $level 1] + 0.25}]
    loopfilter_label plate_fb metal2 [expr {$feedback_trunk - 2.0}] [expr {[lindex $level 1] - 0.25}] [expr {$feedback_trunk - 1.0}] [expr {[lindex $level 1] + 0.25}]
    loopfilter_label bottom_in metal2 [expr {$bottom_trunk + 1.0}] [expr {[lindex $level 3] - 0.25}] [expr {$bottom_trunk + 2.0}] [expr {[lindex $level 3] + 0.25}]
    loopfilter_label plate_r2 metal1 [expr {$strap_x - 0.115}] 20.0 [expr {$strap_x + 0.115}] 21.0
}
