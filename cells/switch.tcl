namespace eval gledac::switch {
    namespace export draw

    # heights in um
    variable height 12.2
    variable rails [dict create \
        vss     {0.00 0.50} \
        ptap    {0.10 0.40} \
        vdd     {11.45 11.95} \
        ntap    {11.55 11.85} \
        nwell   4.50 \
    ]

    # finger rows: active, gate bus (poly) and its metal1 strap, contact
    # rows of the source and drain columns, the via from each drain column
    # to the BOT sheet, the height the source columns run to, the gate net
    variable rows [dict create \
        vss {type n active {1.00 2.00} bus {2.18 2.48} strap {2.20 2.46} \
             contacts {1.07 1.41 1.75} drain {1.07 1.41} via 1.70 source_to 0.00 gate GNV} \
        tgn {type n active {3.14 4.14} bus {2.66 2.96} strap {2.68 2.94} \
             contacts {3.21 3.55 3.89} drain {3.55 3.89} via 3.20 source_to 4.58 gate GNT} \
        tgp {type p active {4.85 5.85} bus {6.03 6.33} strap {6.05 6.31} \
             contacts {4.92 5.26 5.60} drain {5.26 5.60} via 4.90 source_to 4.28 gate GPT} \
        ref {type p active {6.99 7.99} bus {6.51 6.81} strap {6.53 6.79} \
             contacts {7.06 7.40 7.74} drain {7.06 7.40} via 7.04 source_to 8.43 gate GPR} \
    ]
    variable vcm_rail {4.28 4.58}
    variable ref_rail {8.13 8.43}
    variable bot_sheet {1.65 7.29}
    variable finger_pitch 0.51

    # decoder: n and p rows, and one metal2 track per net
    variable decoder [dict create \
        n_active {1.00 2.00} n_contacts {1.07 1.41 1.75} \
        p_active {9.60 11.10} p_contacts {9.67 10.01 10.35 10.69} \
        slot 0.4 \
    ]
    variable tracks [dict create \
        GNV 2.33 GNT 2.81 S 3.29 D 3.77 SB 4.25 DB 4.73 R1 5.21 R2 5.69 \
        GPT 6.18 GPR 6.66 V1 7.14 GNVB 7.62 T1 8.10 \
    ]
}

proc gledac::switch::rect {type x0 y0 x1 y1} {
    gledac::cells::rect $type $x0 $y0 $x1 $y1
}

# a horizontal band from x0 to x1 over the heights y0 y1 of span
proc gledac::switch::band {type x0 x1 span} {
    lassign $span y0 y1
    rect $type $x0 $y0 $x1 $y1
}

proc gledac::switch::band_port {name type x0 x1 span} {
    lassign $span y0 y1
    gledac::cells::port_label $name $type [list $x0 $y0 $x1 $y1]
}

proc gledac::switch::square {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 at x y, with its metal1 and metal2 landings
proc gledac::switch::via1 {x y} {
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.145}] [expr {$x + 0.11}] [expr {$y + 0.145}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    square v1 $x $y 0.10
}

# a row of diffusion contacts in one column, bottom edges given
proc gledac::switch::contacts {type x bottoms} {
    foreach y $bottoms {
        rect $type [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
    }
}

# diffusion of a row of transistors, from the first contact column to
# the last
proc gledac::switch::strip {type columns active} {
    lassign $active y0 y1
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    rect $diff [expr {[lindex $columns 0] - 0.15}] $y0 [expr {[lindex $columns end] + 0.15}] $y1
}

proc gledac::switch::gate {fet x y0 y1 poly0 poly1} {
    rect poly [expr {$x - 0.065}] $poly0 [expr {$x + 0.065}] $poly1
    rect $fet [expr {$x - 0.065}] $y0 [expr {$x + 0.065}] $y1
}

# poly contact just above the via that joins a gate to its metal2 track at y
proc gledac::switch::gate_pin {x y} {
    set pc [expr {$y + 0.26}]
    rect poly [expr {$x - 0.15}] [expr {$pc - 0.15}] [expr {$x + 0.15}] [expr {$pc + 0.15}]
    square pc $x $pc 0.08
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.145}] [expr {$x + 0.11}] [expr {$pc + 0.13}]
    via1 $x $y
}

# supply rails and substrate and well ties over the width of the cell
proc gledac::switch::rails {x0 x1} {
    variable rails
    variable height
    dict with rails {}
    band m1 $x0 $x1 $vss
    band m1 $x0 $x1 $vdd
    rect nwell $x0 $nwell $x1 $height
    rect psd [expr {$x0 + 0.3}] [lindex $ptap 0] [expr {$x1 - 0.3}] [lindex $ptap 1]
    rect nsd [expr {$x0 + 0.3}] [lindex $ntap 0] [expr {$x1 - 0.3}] [lindex $ntap 1]
    for {set x [expr {$x0 + 0.45}]} {$x + 0.45 <= $x1} {set x [expr {$x + 0.5}]} {
        rect psc [expr {$x - 0.08}] [expr {[lindex $ptap 0] + 0.07}] [expr {$x + 0.08}] [expr {[lindex $ptap 0] + 0.23}]
        rect nsc [expr {$x - 0.08}] [expr {[lindex $ntap 0] + 0.07}] [expr {$x + 0.08}] [expr {[lindex $ntap 0] + 0.23}]
    }
}

# Decoder gates as lists of slots, one slot pitch apart: c for a
# contact column {c n_net p_net}, g for a gate {g input}, b for a break.
# A net of "-" has no contact there (inside a series stack).
proc gledac::switch::inverter {in out fingers} {
    set slots [list [list c VSS VDD]]
    for {set i 0} {$i < $fingers} {incr i} {
        set net [expr {$i % 2 ? "VSS VDD" : "$out $out"}]
        lappend slots [list g $in] [list c {*}$net]
    }
    return $slots
}

proc gledac::switch::nand3 {a b c out} {
    list [list c $out $out] [list g $a] [list c - VDD] [list g $b] \
        [list c - $out] [list g $c] [list c VSS VDD]
}

proc gledac::switch::decoder_slots {} {
    set gates [list \
        [inverter S SB 1] \
        [inverter D DB 1] \
        [nand3 S DB GPT R1] \
        [inverter R1 R2 1] \
        [inverter R2 GPR 4] \
        [nand3 S D GPT V1] \
        [inverter V1 GNV 4] \
        [inverter GNV GNVB 1] \
        [nand3 SB GPR GNVB T1] \
        [inverter T1 GNT 4] \
        [inverter GNT GPT 4] \
    ]
    # Neighbouring gates share a rail column where they can: a gate
    # after a rail column starts with its own rail column, and any
    # other gate ends with one if it can.
    set rail {c VSS VDD}
    set slots {}
    foreach gate $gates {
        set reversed [lreverse $gate]
        if {[llength $slots] && [lindex $slots end] eq $rail} {
            if {[lindex $gate 0] ne $rail && [lindex $reversed 0] eq $rail} {
                set gate $reversed
            }
            if {[lindex $gate 0] eq $rail} {
                lappend slots {*}[lrange $gate 1 end]
                continue
            }
        } elseif {[lindex $gate end] ne $rail && [lindex $reversed end] eq $rail} {
            set gate $reversed
        }
        if {[llength $slots]} {
            lappend slots b
        }
        lappend slots {*}$gate
    }
    return $slots
}

# decoder from x0: diffusion runs first, then contacts, gates and
# metal; returns the x after its last slot and the pins of each track
proc gledac::switch::decoder {x0} {
    variable decoder
    variable tracks
    variable rails
    dict with decoder {}
    set vss_top [lindex [dict get $rails vss] 1]
    set vdd_bottom [lindex [dict get $rails vdd] 0]
    lassign $n_active ny0 ny1
    lassign $p_active py0 py1

    # positions
    set x $x0
    set placed {}
    set runs {}
    set run {}
    foreach item [concat [decoder_slots] b] {
        if {$item eq "b"} {
            lappend runs $run
            set run {}
        } else {
            lappend run $x
            lappend placed [list $x {*}$item]
        }
        set x [expr {$x + $slot}]
    }

    foreach run $runs {
        set left [expr {[lindex $run 0] - 0.15}]
        set right [expr {[lindex $run end] + 0.15}]
        rect ndiff $left $ny0 $right $ny1
        rect pdiff $left $py0 $right $py1
    }

    set pins [dict create]
    set n_top [expr {[lindex $n_contacts end] + 0.21}]
    set n_bottom [expr {[lindex $n_contacts 0] - 0.05}]
    set p_top [expr {[lindex $p_contacts end] + 0.21}]
    set p_bottom [expr {[lindex $p_contacts 0] - 0.05}]
    foreach item $placed {
        lassign $item x kind first second
        if {$kind eq "g"} {
            gate nfet $x $ny0 $ny1 [expr {$ny0 - 0.18}] [expr {$py1 + 0.18}]
            rect pfet [expr {$x - 0.065}] $py0 [expr {$x + 0.065}] $py1
            gate_pin $x [dict get $tracks $first]
            dict lappend pins $first $x
            continue
        }
        set n_net $first
        set p_net $second
        if {$n_net ne "-"} {
            contacts ndc $x $n_contacts
        }
        contacts pdc $x $p_contacts
        if {$n_net eq "VSS"} {
            rect m1 [expr {$x - 0.11}] $vss_top [expr {$x + 0.11}] $n_top
        }
        if {$p_net eq "VDD"} {
            rect m1 [expr {$x - 0.11}] $p_bottom [expr {$x + 0.11}] $vdd_bottom
        }
        if {$n_net ne "-" && $n_net eq $p_net} {
            rect m1 [expr {$x - 0.11}] $n_bottom [expr {$x + 0.11}] $p_top
            via1 $x [dict get $tracks $n_net]
            dict lappend pins $n_net $x
        } elseif {$n_net eq "-" && $p_net ne "VDD"} {
            set y [dict get $tracks $p_net]
            rect m1 [expr {$x - 0.11}] [expr {$y - 0.145}] [expr {$x + 0.11}] $p_top
            via1 $x $y
            dict lappend pins $p_net $x
        }
    }
    return [list $x $pins]
}

# the fingers from x0: contact column k at x0 + k pitch, even columns
# on the row's source, odd columns on BOT
proc gledac::switch::fingers {x0 count} {
    variable rows
    variable finger_pitch
    variable vcm_rail
    variable ref_rail
    variable bot_sheet
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend columns [expr {$x0 + $k * $finger_pitch}]
    }
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lappend gates [expr {[lindex $columns $k] + $finger_pitch / 2.0}]
    }
    set left [lindex $columns 0]
    set right [lindex $columns end]

    dict for {name row} $rows {
        dict with row {}
        lassign $active y0 y1
        strip $type $columns $active
    }
    dict for {name row} $rows {
        dict with row {}
        lassign $active y0 y1
        lassign $bus b0 b1
        set diff_contact [expr {$type eq "n" ? "ndc" : "pdc"}]
        set fet [expr {$type eq "n" ? "nfet" : "pfet"}]
        set top [expr {[lindex $contacts end] + 0.21}]
        set bottom [expr {[lindex $contacts 0] - 0.05}]

        # gates and their bus, contacted at every gate
        foreach x $gates {
            if {$b0 > $y1} {
                gate $fet $x $y0 $y1 [expr {$y0 - 0.18}] $b1
            } else {
                gate $fet $x $y0 $y1 $b0 [expr {$y1 + 0.18}]
            }
            square pc $x [expr {($b0 + $b1) / 2.0}] 0.08
        }
        rect poly [expr {[lindex $gates 0] - 0.15}] $b0 [expr {[lindex $gates end] + 0.15}] $b1

        # source columns run to their rail, drain columns reach the BOT sheet
        for {set k 0} {$k <= $count} {incr k} {
            set x [lindex $columns $k]
            if {$k % 2 == 0} {
                contacts $diff_contact $x $contacts
                set y_a [expr {min($bottom, $source_to)}]
                set y_b [expr {max($top, $source_to)}]
                rect m1 [expr {$x - 0.13}] $y_a [expr {$x + 0.13}] $y_b
            } else {
                contacts $diff_contact $x $drain
                set low [expr {min($via, [lindex $drain 0]) - 0.05}]
                set high [expr {max($via + 0.20, [lindex $drain end] + 0.16) + 0.05}]
                rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
                square v1 $x [expr {$via + 0.10}] 0.10
            }
        }
    }

    band m1 [expr {$left - 0.13}] [expr {$right + 0.13}] $vcm_rail
    band m1 [expr {$left - 0.13}] [expr {$right + 0.13}] $ref_rail
    band m2 [expr {$left - 0.15}] [expr {$right + 0.15}] $bot_sheet
    return [list $left $right [lindex $gates end]]
}

# the switch cell with its finger count
proc gledac::switch::draw {count} {
    variable rows
    variable tracks
    variable vcm_rail
    variable ref_rail
    variable bot_sheet
    variable rails
    if {![string is integer -strict $count] || $count < 1} {
        error "finger count \"$count\" is not a whole number of at least 1"
    }

    lassign [decoder 1.0] decoder_end pins
    set joint [expr {$decoder_end + 0.5}]
    set first [expr {$joint + 1.0}]
    lassign [fingers $first $count] left right last_gate

    # metal2 tracks of the decoder, the outputs run on to the joint
    dict for {net xs} $pins {
        set xs [lsort -real $xs]
        set x0 [lindex $xs 0]
        set x1 [lindex $xs end]
        if {$net in {GNV GNT GPT GPR}} {
            set x1 $joint
        }
        set y [dict get $tracks $net]
        rect m2 [expr {$x0 - 0.145}] [expr {$y - 0.10}] [expr {$x1 + 0.145}] [expr {$y + 0.10}]
    }

    # bus straps from the joint over every finger
    dict for {name row} $rows {
        dict with row {}
        lassign $strap s0 s1
        rect m1 [expr {$joint - 0.13}] $s0 [expr {$last_gate + 0.13}] $s1
        via1 $joint [dict get $tracks $gate]
        box values [expr {$joint + 0.5}]um ${s0}um [expr {$joint + 0.7}]um ${s1}um
        label $gate c m1
    }

    set cell_right [expr {$right + 1.0}]
    rails 0.0 $cell_right

    # ports
    foreach net {S D} {
        set y [dict get $tracks $net]
        set x [lindex [lsort -real [dict get $pins $net]] 0]
        gledac::cells::port_label $net m2 [list [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
    }
    set label_end [expr {$left + 0.5}]
    band_port BOT m2 $left $label_end $bot_sheet
    band_port REF m1 $left $label_end $ref_rail
    band_port VCM m1 $left $label_end $vcm_rail
    band_port VSS m1 0.0 0.5 [dict get $rails vss]
    band_port VDD m1 0.0 0.5 [dict get $rails vdd]
}
