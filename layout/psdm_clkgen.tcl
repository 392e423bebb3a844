# DRAWING HELPERS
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
# A delay inverter has its long device only on the side of the edge that it delays, so the
# NMOS may be given its own length.
proc clkgen_inverter {x name_p name_n length_p {length_n ""}} {
    if {$length_n eq ""} {
        set length_n $length_p
    }
    set length [expr {max($length_p, $length_n)}]
    set half [expr {$length / 2.0 + 0.29}]
    set centre [expr {$x + $half}]
    clkgen_device $name_p p $length_p $centre
    clkgen_device $name_n n $length_n $centre
    clkgen_gate_link $centre
    set row [clkgen_rows]
    clkgen_stretch $centre $length_n -1 [dict get $row vss] [dict get $row n_low]
    clkgen_stretch $centre $length_p -1 [dict get $row p_high] [dict get $row vdd]
    set out [expr {$centre + $length / 2.0 + 0.51}]
    clkgen_drains $centre $length_n $centre $length_p $out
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
    set long 12.2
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
# An inverter lists its PMOS and NMOS, the PMOS length, and the NMOS length where it differs.
proc clkgen_columns {} {
    return {
        {nor {xm18 xm20 xm17 xm19} {p1_any clk_buf} p2_nor}
        {inv {xm22 xm21 0.15 2.2} {p2_nor} p2_delay_n}
        {inv {xm24 xm23 2.2 0.15} {p2_delay_n} p2_delay}
        {inv {xm26 xm25 0.15} {p2_delay} p2_int_n}
        {inv {xm28 xm27 0.15} {p2_int_n} p2_int}
        {inv {xm76 xm75 0.15} {p2_int} P2_N}
        {inv {xm74 xm73 0.15} {p2_int_n} P2}
        {nand {xm78 xm80 xm77 xm79} {p2_delay_n clk_b} P1E}
        {inv {xm2 xm1 0.15} {CLK} clk_b}
        {inv {xm4 xm3 0.15} {clk_b} clk_buf}
        {nand {xm58 xm60 xm57 xm59} {p1b_int_n p1_int_n} p1_any}
        {nor {xm6 xm8 xm5 xm7} {p2_int clk_b} p1_nor}
        {inv {xm10 xm9 2 3} {p1_nor} p1_delay_n}
        {inv {xm12 xm11 2.5 0.15} {p1_delay_n} p1_delay}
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
        {inv {xm42 xm41 0.15 1.5} {split_gap} split_gap_n}
        {inv {xm44 xm43 0.15} {split_gap_n} split}
        {nand {xm52 xm54 xm51 xm53} {split p1_int} p1b_int_n}
        {inv {xm56 xm55 0.15} {p1b_int_n} p1b_int}
        {inv {xm72 xm71 0.15} {p1b_int} P1B_N}
        {inv {xm70 xm69 0.15} {p1b_int_n} P1B}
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
    # The row starts 3.6 um in. psdm_core places the cell by its risers and puts its own VSS strap
    # 8.15 um right of the cell's left edge, which must land on the loop filter's VSS feed.
    set x 3.6
    set placed {}
    foreach column [clkgen_columns] {
        lassign $column kind devices inputs output
        switch $kind {
            inv {
                set gate [clkgen_inverter $x {*}$devices]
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
