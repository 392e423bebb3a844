# LOOP FILTER DRAWING HELPERS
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
        MN_IN1 nfet_01v8_lvt 2 0.2 93.77
        MP_IN1 pfet_01v8_lvt 1.2 0.35 98.10
        MN_IN2 nfet_01v8_lvt 5 0.3 102.63
        MP_IN2 pfet_01v8_lvt 4 1 106.96
        MN_R21 nfet_01v8_lvt 2 0.3 111.99
        MP_R21 pfet_01v8_lvt 1 1 116.32
        MP_R22 pfet_01v8_lvt 1 1 121.35
        MN_R22 nfet_01v8_lvt 2 0.3 126.38
        MP_FB2 pfet_01v8_lvt 4 1 130.71
        MN_FB2 nfet_01v8_lvt 5 0.3 135.74
        MP_FB1 pfet_01v8 4 0.35 140.07
        MN_FB1 nfet_01v8_lvt 3 0.3 144.45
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

# COMPARATOR DRAWING HELPERS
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
    # Ten lvt fingers of 1.8/1.8: a dummy, A A B B B B A A, and a dummy. A is V2 and B is
    # VREF, so both halves share one centroid. The dummies tie drain and source to the tail
    # and their gates to VSS.
    comparator_device xpair nfet_01v8_lvt 1.8 1.8 10 0 $pair_y 1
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
    comparator_device xm4 nfet_01v8 2 0.5 1 -4.18 $nmos_y 0
    comparator_device xm5 nfet_01v8 2 0.5 1 4.18 $nmos_y 0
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
    comparator_device xm6 pfet_01v8 3 0.5 2 -2.6 $pmos_y 0
    comparator_device xm7 pfet_01v8 3 0.5 2 2.6 $pmos_y 0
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
        {xm22 xm20 0.15 0.15 set_n}
        {xm23 xm21 0.15 0.15 qb}
        {xm26 xm24 0.15 0.15 clear_n}
        {xm27 xm25 0.15 0.15 q}
        {xm29 xm28 0.15 0.15 qb}
        {xm31 xm30 0.15 0.15 q}
        {xm33 xm32 0.15 0.15 q}
    }
    set gate_track [dict create sense_in $sense_in_y sense_ref $sense_ref_y buffer_in $clock_y \
        buffer_ref $track_a set_n $track_b clear_n $track_c q $q_y qb $clock_y]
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
        comparator_paint metal1 [expr {$x - 0.115}] $gate_low [expr {$x + 0.115}] $gate_high
        comparator_via1 $x [dict get $gate_track $gate_net]
        comparator_touch $gate_net [dict get $gate_track $gate_net] $x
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
    comparator_label q metal2 [expr {15.5 + 3.4 * 7}] $q_y
    comparator_label qb metal2 [expr {15.5 + 3.4 * 5}] $clock_y
    select clear
}

# CLOCK GENERATOR DRAWING HELPERS
proc clkgen_um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc clkgen_paint {layer x1 y1 x2 y2} {
    box [clkgen_um [expr {min($x1, $x2)}]] [clkgen_um [expr {min($y1, $y2)}]] \
        [clkgen_um [expr {max($x1, $x2)}]] [clkgen_um [expr {max($y1, $y2)}]]
    paint $layer
}

proc clkgen_via1 {x y} {
    clkgen_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    clkgen_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    clkgen_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

proc clkgen_via2 {x y} {
    clkgen_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    clkgen_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    clkgen_paint metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc clkgen_label {name layer x1 y1 x2 y2} {
    box [clkgen_um $x1] [clkgen_um $y1] [clkgen_um $x2] [clkgen_um $y2]
    label $name c $layer
}

proc clkgen_port {name index layer x1 y1 x2 y2} {
    clkgen_label $name $layer $x1 $y1 $x2 $y2
    port make $index
    port class [expr {$name in {VDD VSS} ? "bidirectional" : ($name eq "CLK" ? "input" : "output")}]
    port use [expr {$name eq "VDD" ? "power" : ($name eq "VSS" ? "ground" : "signal")}]
}

# ROW GEOMETRY
# NMOS diffusion sits at 1.1 to 1.52 um and PMOS diffusion at 3.385 to 3.805 um. Between
# them the gate links carry two levels: chain jogs at 2.1 um and track vias at 2.65 um.
proc clkgen_rows {} {
    return [dict create n_y 1.465 p_y 3.415 n_low 1.1 n_high 1.52 p_low 3.385 p_high 3.805 \
        n_pad 1.68 p_pad 3.18 jog 2.1 tap 2.65 under 0.835 over 4.065 vss 0.48 vdd 4.32 \
        track 3.45 pitch 1.0]
}

# Gencell places a device by its lower-left corner, so the centre is shifted by half the
# drawn size: 0.29 um of diffusion end beyond the gate, plus 0.18 um of well on a PMOS.
proc clkgen_device {name type length x} {
    set row [clkgen_rows]
    if {$type eq "p"} {
        set left [expr {$x - $length / 2.0 - 0.47}]
        set bottom [expr {[dict get $row p_y] - 0.53}]
        set contacts "topc 0 botc 1"
    } else {
        set left [expr {$x - $length / 2.0 - 0.29}]
        set bottom [expr {[dict get $row n_y] - 0.495}]
        set contacts "topc 1 botc 0"
    }
    box [clkgen_um $left] [clkgen_um $bottom] [clkgen_um $left] [clkgen_um $bottom]
    magic::gencell sky130::sky130_fd_pr__[expr {$type eq "p" ? "pfet" : "nfet"}]_01v8 $name \
        w 0.42 l $length nf 1 guard 0 {*}$contacts
    select cell $name
    identify $name
    select clear
}

# centre of the left or right source/drain stripe
proc clkgen_stripe {x length side} {
    return [expr {$x + $side * ($length / 2.0 + 0.145)}]
}

# stripe of one device stretched in y, to a rail or a bar
proc clkgen_stretch {x length side y1 y2} {
    set centre [clkgen_stripe $x $length $side]
    clkgen_paint metal1 [expr {$centre - 0.115}] $y1 [expr {$centre + 0.115}] $y2
}

proc clkgen_gate_link {x} {
    set row [clkgen_rows]
    clkgen_paint metal1 [expr {$x - 0.145}] [dict get $row n_pad] [expr {$x + 0.145}] [dict get $row p_pad]
}

# drain bars from both stripes to an output line at x_out
proc clkgen_drains {x_n length_n x_p length_p x_out} {
    set row [clkgen_rows]
    set n_drain [clkgen_stripe $x_n $length_n 1]
    set p_drain [clkgen_stripe $x_p $length_p 1]
    clkgen_paint metal1 [expr {$n_drain - 0.115}] [expr {[dict get $row n_high] - 0.23}] \
        [expr {$x_out + 0.115}] [dict get $row n_high]
    clkgen_paint metal1 [expr {$p_drain - 0.115}] [dict get $row p_low] \
        [expr {$x_out + 0.115}] [expr {[dict get $row p_low] + 0.23}]
    clkgen_paint metal1 [expr {$x_out - 0.115}] [expr {[dict get $row n_high] - 0.23}] \
        [expr {$x_out + 0.115}] [expr {[dict get $row p_low] + 0.23}]
}

proc clkgen_to_rails {x length side_n side_p} {
    set row [clkgen_rows]
    if {$side_n != 0} {
        clkgen_stretch $x $length $side_n [dict get $row vss] [dict get $row n_low]
    }
    if {$side_p != 0} {
        clkgen_stretch $x $length $side_p [dict get $row p_high] [dict get $row vdd]
    }
}

# GATES
# Each returns a dict with its width, output x and the x of each gate link by input net.
proc clkgen_inverter {x name_p name_n length} {
    set half [expr {$length / 2.0 + 0.29}]
    set centre [expr {$x + $half}]
    clkgen_device $name_p p $length $centre
    clkgen_device $name_n n $length $centre
    clkgen_gate_link $centre
    clkgen_to_rails $centre $length -1 -1
    set out [expr {$centre + $length / 2.0 + 0.51}]
    clkgen_drains $centre $length $centre $length $out
    return [dict create right [expr {$out + 0.13}] out $out links [list $centre]]
}

# The left column takes the inner PMOS of the series pair, the right column the outer one.
# Both NMOS drains meet the output in the middle, and the series node crosses above the PMOS.
proc clkgen_nor {x p_inner n_left p_outer n_right} {
    set row [clkgen_rows]
    set left [expr {$x + 0.365}]
    set right [expr {$left + 1.3}]
    set middle [expr {($left + $right) / 2.0}]
    foreach {name_p name_n centre} [list $p_inner $n_left $left $p_outer $n_right $right] {
        clkgen_device $name_p p 0.15 $centre
        clkgen_device $name_n n 0.15 $centre
        clkgen_gate_link $centre
    }
    clkgen_to_rails $left 0.15 -1 0
    clkgen_to_rails $right 0.15 1 1
    clkgen_stretch $left 0.15 -1 [dict get $row p_high] [expr {[dict get $row over] + 0.115}]
    clkgen_stretch $right 0.15 -1 [dict get $row p_high] [expr {[dict get $row over] + 0.115}]
    clkgen_paint metal1 [expr {[clkgen_stripe $left 0.15 -1] - 0.115}] [expr {[dict get $row over] - 0.115}] \
        [expr {[clkgen_stripe $right 0.15 -1] + 0.115}] [expr {[dict get $row over] + 0.115}]
    clkgen_paint metal1 [expr {[clkgen_stripe $left 0.15 1] - 0.115}] [expr {[dict get $row n_high] - 0.23}] \
        [expr {[clkgen_stripe $right 0.15 -1] + 0.115}] [dict get $row n_high]
    clkgen_paint metal1 [expr {[clkgen_stripe $left 0.15 1] - 0.115}] [dict get $row p_low] \
        [expr {$middle + 0.115}] [expr {[dict get $row p_low] + 0.23}]
    clkgen_paint metal1 [expr {$middle - 0.115}] [expr {[dict get $row n_high] - 0.23}] \
        [expr {$middle + 0.115}] [expr {[dict get $row p_low] + 0.23}]
    return [dict create right [expr {$right + 0.365}] out $middle links [list $left $right] middle 1]
}

# The left column takes the bottom NMOS of the series pair, the right column the top one.
# The series node crosses below the NMOS.
proc clkgen_nand {x p_left n_bottom p_right n_top} {
    set row [clkgen_rows]
    set left [expr {$x + 0.365}]
    set right [expr {$left + 1.3}]
    set middle [expr {($left + $right) / 2.0}]
    foreach {name_p name_n centre} [list $p_left $n_bottom $left $p_right $n_top $right] {
        clkgen_device $name_p p 0.15 $centre
        clkgen_device $name_n n 0.15 $centre
        clkgen_gate_link $centre
    }
    clkgen_to_rails $left 0.15 -1 -1
    clkgen_to_rails $right 0.15 0 1
    clkgen_stretch $left 0.15 1 [expr {[dict get $row under] - 0.115}] [dict get $row n_low]
    clkgen_stretch $right 0.15 1 [expr {[dict get $row under] - 0.115}] [dict get $row n_low]
    clkgen_paint metal1 [expr {[clkgen_stripe $left 0.15 1] - 0.115}] [expr {[dict get $row under] - 0.115}] \
        [expr {[clkgen_stripe $right 0.15 1] + 0.115}] [expr {[dict get $row under] + 0.115}]
    clkgen_paint metal1 [expr {[clkgen_stripe $left 0.15 1] - 0.115}] [dict get $row p_low] \
        [expr {[clkgen_stripe $right 0.15 -1] + 0.115}] [expr {[dict get $row p_low] + 0.23}]
    clkgen_paint metal1 [expr {$middle - 0.115}] [expr {[dict get $row n_high] - 0.23}] \
        [expr {[clkgen_stripe $right 0.15 -1] + 0.115}] [dict get $row n_high]
    clkgen_paint metal1 [expr {$middle - 0.115}] [expr {[dict get $row n_high] - 0.23}] \
        [expr {$middle + 0.115}] [expr {[dict get $row p_low] + 0.23}]
    return [dict create right [expr {$right + 0.365}] out $middle links [list $left $right] middle 1]
}

# Three PMOS in series charge the ramp, and the two long ones have their gates at VSS. The
# NMOS that clears the ramp sits under the output end, which keeps the ramp node short.
proc clkgen_ramp {x} {
    set row [clkgen_rows]
    set long 12.25
    set half [expr {$long / 2.0 + 0.29}]
    set switch [expr {$x + 0.365}]
    set first [expr {$switch + 0.365 + 0.3 + $half}]
    set second [expr {$first + 2 * $half + 0.3}]
    set out [expr {$second + $long / 2.0 + 0.51}]
    set clear [expr {$out - 0.585}]
    clkgen_device xm29 p 0.15 $switch
    clkgen_device xm30 p $long $first
    clkgen_device xm31 p $long $second
    clkgen_device xm32 n 0.15 $clear
    clkgen_paint metal1 [expr {$switch - 0.145}] [expr {[dict get $row tap] - 0.16}] \
        [expr {$switch + 0.145}] [dict get $row p_pad]
    clkgen_paint metal1 [expr {$clear - 0.145}] [dict get $row n_pad] \
        [expr {$clear + 0.145}] [expr {[dict get $row tap] + 0.16}]
    clkgen_to_rails $switch 0.15 0 -1
    clkgen_to_rails $clear 0.15 -1 0
    foreach {from length_from to} [list $switch 0.15 $first $first $long $second] {
        clkgen_paint metal1 [expr {[clkgen_stripe $from $length_from 1] - 0.115}] [dict get $row p_low] \
            [expr {[clkgen_stripe $to $long -1] + 0.115}] [expr {[dict get $row p_low] + 0.23}]
    }
    foreach centre [list $first $second] {
        clkgen_paint metal1 [expr {$centre - 0.145}] [dict get $row vss] [expr {$centre + 0.145}] [dict get $row p_pad]
    }
    clkgen_drains $clear 0.15 $second $long $out
    clkgen_label ramp metal1 [expr {$out - 0.115}] 2.3 [expr {$out + 0.115}] 2.4
    return [dict create right [expr {$out + 0.13}] out $out links [list $switch $clear]]
}

# PLACEMENT TABLE
# kind, devices, input nets (left column first), output net
proc clkgen_columns {} {
    return {
        {nor {xm18 xm20 xm17 xm19} {p1_any clk_buf} p2_nor}
        {inv {xm22 xm21 2.5} {p2_nor} p2_delay_n}
        {inv {xm24 xm23 2.5} {p2_delay_n} p2_delay}
        {inv {xm26 xm25 0.15} {p2_delay} p2_int_n}
        {inv {xm28 xm27 0.15} {p2_int_n} p2_int}
        {inv {xm76 xm75 0.15} {p2_int} P2_N}
        {inv {xm74 xm73 0.15} {p2_int_n} P2}
        {nand {xm78 xm80 xm77 xm79} {p2_delay_n clk_b} P1E}
        {inv {xm2 xm1 0.15} {CLK} clk_b}
        {inv {xm4 xm3 0.15} {clk_b} clk_buf}
        {nor {xm6 xm8 xm5 xm7} {p2_int clk_b} p1_nor}
        {inv {xm10 xm9 2.5} {p1_nor} p1_delay_n}
        {inv {xm12 xm11 2.5} {p1_delay_n} p1_delay}
        {inv {xm14 xm13 0.15} {p1_delay} p1_int_n}
        {inv {xm16 xm15 0.15} {p1_int_n} p1_int}
        {inv {xm64 xm63 0.15} {p1_int} P1_N}
        {inv {xm62 xm61 0.15} {p1_int_n} P1}
        {ramp {} {p1_int_n p1_int_n} ramp}
        {inv {xm34 xm33 2} {ramp} ramp_out_n}
        {inv {xm36 xm35 0.15} {ramp_out_n} ramp_out}
        {inv {xm38 xm37 0.15} {ramp_out} split_n}
        {nand {xm46 xm48 xm45 xm47} {split_n p1_int} p1a_int_n}
        {inv {xm50 xm49 0.15} {p1a_int_n} p1a_int}
        {inv {xm68 xm67 0.15} {p1a_int} P1A_N}
        {inv {xm66 xm65 0.15} {p1a_int_n} P1A}
        {inv {xm40 xm39 2} {ramp_out_n} split_gap}
        {inv {xm42 xm41 2} {split_gap} split_gap_n}
        {inv {xm44 xm43 0.15} {split_gap_n} split}
        {nand {xm52 xm54 xm51 xm53} {split p1_int} p1b_int_n}
        {inv {xm56 xm55 0.15} {p1b_int_n} p1b_int}
        {inv {xm72 xm71 0.15} {p1b_int} P1B_N}
        {inv {xm70 xm69 0.15} {p1b_int_n} P1B}
        {nand {xm58 xm60 xm57 xm59} {p1b_int_n p1_int_n} p1_any}
    }
}

# CELL
proc draw_psdm_clkgen {} {
    load psdm_clkgen
    set previous_snap [snap]
    snap internal
    set row [clkgen_rows]
    set outputs {P1 P1_N P1A P1A_N P1B P1B_N P2 P2_N P1E}

    # devices and local wiring
    set x 0.6
    set placed {}
    foreach column [clkgen_columns] {
        lassign $column kind devices inputs output
        switch $kind {
            inv {
                lassign $devices name_p name_n length
                set gate [clkgen_inverter $x $name_p $name_n $length]
            }
            nor { set gate [clkgen_nor $x {*}$devices] }
            nand { set gate [clkgen_nand $x {*}$devices] }
            ramp { set gate [clkgen_ramp $x] }
        }
        dict set gate inputs $inputs
        dict set gate output $output
        dict set gate kind $kind
        lappend placed $gate
        set x [expr {[dict get $gate right] + 0.35}]
    }
    set width [expr {$x + 0.25}]

    # chain jogs into the next left input
    set access [dict create]
    set previous {}
    foreach gate $placed {
        set inputs [dict get $gate inputs]
        set links [dict get $gate links]
        set chained 0
        if {$previous ne {} && [dict get $previous output] eq [lindex $inputs 0]} {
            set from [dict get $previous out]
            set to [lindex $links 0]
            set y [dict get $row jog]
            if {[dict exists $previous middle]} {
                clkgen_via1 $from $y
                clkgen_via1 $to $y
                clkgen_paint metal2 $from [expr {$y - 0.14}] $to [expr {$y + 0.14}]
            } else {
                clkgen_paint metal1 [expr {$from - 0.115}] [dict get $row n_pad] [expr {$to + 0.145}] [expr {$y + 0.115}]
            }
            set chained 1
        }
        foreach net $inputs link $links {
            if {$chained && $link == [lindex $links 0]} {
                continue
            }
            dict lappend access $net $link
        }
        set previous $gate
    }
    foreach gate $placed {
        set net [dict get $gate output]
        if {[dict exists $access $net] || $net in $outputs} {
            dict lappend access $net [dict get $gate out]
        }
    }

    # vias up from the gate links and outputs
    foreach net [dict keys $access] {
        foreach point [dict get $access $net] {
            clkgen_via1 $point [dict get $row tap]
        }
    }

    # tracks on metal3, assigned from the left
    set spans {}
    foreach net [dict keys $access] {
        if {$net eq "CLK" || $net in $outputs} {
            continue
        }
        set points [lsort -real [dict get $access $net]]
        lappend spans [list $net [lindex $points 0] [lindex $points end]]
    }
    set track_end {}
    set track_of [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net start end
        set track 0
        while {$track < [llength $track_end] && [lindex $track_end $track] > $start - 1.0} {
            incr track
        }
        if {$track == [llength $track_end]} {
            lappend track_end $end
        } else {
            lset track_end $track $end
        }
        dict set track_of $net $track
    }
    set top [expr {[dict get $row track] + [dict get $row pitch] * ([llength $track_end] - 1) + 0.6}]
    set top [expr {max($top, 5.4)}]
    dict for {net track} $track_of {
        set y [expr {[dict get $row track] + [dict get $row pitch] * $track}]
        set points [lsort -real [dict get $access $net]]
        foreach point $points {
            clkgen_paint metal2 [expr {$point - 0.14}] [dict get $row tap] [expr {$point + 0.14}] $y
            clkgen_via2 $point $y
        }
        clkgen_paint metal3 [expr {[lindex $points 0] - 0.165}] [expr {$y - 0.15}] \
            [expr {[lindex $points end] + 0.165}] [expr {$y + 0.15}]
    }

    # taps and rails
    # Tap diffusion stays 0.2 um inside the cell so that its implant does not cross the edge.
    clkgen_paint psd 0.2 0.135 [expr {$width - 0.2}] 0.465
    clkgen_paint psc 0.35 0.215 [expr {$width - 0.35}] 0.385
    clkgen_paint locali 0.2 0.13 [expr {$width - 0.2}] 0.47
    clkgen_paint mcon 0.35 0.215 [expr {$width - 0.35}] 0.385
    clkgen_paint metal1 0 0 $width [dict get $row vss]
    clkgen_paint nwell 0 2.8 $width 4.98
    clkgen_paint nsd 0.2 4.39 [expr {$width - 0.2}] 4.73
    clkgen_paint nsc 0.35 4.475 [expr {$width - 0.35}] 4.645
    clkgen_paint locali 0.1 4.39 [expr {$width - 0.1}] 4.73
    clkgen_paint mcon 0.3 4.475 [expr {$width - 0.3}] 4.645
    clkgen_paint metal1 0 [dict get $row vdd] $width 4.8

    # ports
    # CLK leaves through the bottom edge, where no other metal2 runs
    set clk [lindex [dict get $access CLK] 0]
    clkgen_paint metal2 [expr {$clk - 0.14}] 0 [expr {$clk + 0.14}] [dict get $row tap]
    clkgen_port CLK 1 metal2 [expr {$clk - 0.14}] 0 [expr {$clk + 0.14}] 0.28
    foreach net $outputs index {2 3 4 5 6 7 8 9 10} {
        set point [lindex [dict get $access $net] 0]
        clkgen_paint metal2 [expr {$point - 0.14}] [dict get $row tap] [expr {$point + 0.14}] $top
        clkgen_port $net $index metal2 [expr {$point - 0.14}] [expr {$top - 0.28}] [expr {$point + 0.14}] $top
    }
    clkgen_port VDD 11 metal1 0 [dict get $row vdd] 0.5 4.8
    clkgen_port VSS 12 metal1 0 0 0.5 [dict get $row vss]
    select clear
    snap $previous_snap
    return [list $width $top]
}

# CORE DRAWING HELPERS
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
    lassign [core_pin xclk CLK] x y
    core_port CLK 3 metal2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.1}] input signal
    lassign [core_pin xcmp DOUT] x y
    core_port DOUT 4 metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] output signal
    lassign [core_pin xcmp DOUTB] x y
    core_port DOUTB 5 metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] output signal
    core_port VDD 6 metal3 [expr {$vdd_x - 0.26}] [expr {$filter_bottom - 1.86}] [expr {$vdd_x + 0.26}] [expr {$filter_bottom - 1.34}] bidirectional power
    core_port VSS 7 metal2 [expr {$vss_x - 0.2}] [expr {$filter_bottom - 0.8}] [expr {$vss_x + 0.2}] [expr {$filter_bottom - 0.2}] bidirectional ground

    # INNER NETS THAT BENCHES NAME
    foreach {net instance pin} {v2 xlf V2 fb xlf FB p1b xlf P1B} {
        lassign [core_pin $instance $pin] x y
        box [core_units [expr {$x - 0.05}]] [core_units [expr {$y - 0.05}]] [core_units [expr {$x + 0.05}]] [core_units [expr {$y + 0.05}]]
    }
    snap $previous_snap
}

# WRITE THE CELLS
# Magic runs in build/layout. Each leaf is saved with its generated devices before the core reads it.
foreach cell {psdm_loopfilter psdm_comparator psdm_clkgen psdm_core} {
    draw_$cell
    save $cell
    writeall force
}
foreach cell {psdm_loopfilter psdm_comparator psdm_clkgen psdm_core} {
    load $cell
    gds write $cell
}
quit -noprompt
