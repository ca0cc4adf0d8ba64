namespace eval ::gledac::build {
    namespace export plan netlist

    # switch fingers: a finger drives 8 units at most
    variable units_per_finger 8
    # bridge units are 2 by 2 MIMs
    variable bridge_side 2
    # TopMetal1 space from VSS to an LTOP sheet, in um
    variable ltop_keepout 4.9
    # space between the dummy rings of the two MSB blocks, in um
    variable middle 2.59
}

# Sites of the MSB block of one side, in common centroid: each
# capacitor's units lie point-symmetric about the block centre, two
# taps of the top plate down to Metal3 sit at the middle of the outer
# columns, and spare sites (top plate on TOP, Metal5 on VSS) fill what
# is left. Each column holds at most two capacitors, one for each of
# its bottom-plate lines. counts is a dict of capacitor name and units.
# Returns a dict: width, height, sites (dict "c,r" -> name, where name
# is a capacitor, tap or spare). target is the height wanted in sites.
proc ::gledac::build::msb_block {counts target} {
    set units [tcl::mathop::+ {*}[dict values $counts]]
    set needed [expr {$units + 2}]
    set best {}
    for {set height 3} {$height * $height <= 4 * $needed} {incr height 2} {
        set width [expr {($needed + $height - 1) / $height}]
        if {$width % 2 == 0} {
            incr width
        }
        if {$width < 3 || $width > 2 * $height || $height > 2 * $width} {
            continue
        }
        # few spare sites, and a height near that of the LTOP sheet
        set score [list [expr {$width * $height * (1.0 + 0.01 * abs($height - $target))}] [expr {abs($width - $height)}]]
        if {$best eq "" || [lindex $score 0] < [lindex $best 0 0] ||
            ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] < [lindex $best 0 1])} {
            set best [list $score $width $height]
        }
    }
    lassign $best -> width height
    set spares [expr {$width * $height - $needed}]

    set odd {}
    dict for {name count} $counts {
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {$spares % 2} {
        lappend odd spare
    }
    if {[llength $odd] > 1} {
        set words [lmap name $odd {expr {$name eq "spare" ? "the spare sites" : $name}}]
        ::gledac::fail "[join [lrange $words 0 end-1] {, }] and [lindex $words end] have odd counts; a common-centroid block can centre only one of them"
    }

    set cc [expr {($width - 1) / 2}]
    set cr [expr {($height - 1) / 2}]
    set sites [dict create]
    set left $counts
    dict set sites 0,$cr tap
    dict set sites [expr {$width - 1}],$cr tap
    for {set j 1} {$j <= $spares / 2} {incr j} {
        dict set sites 0,[expr {$cr + $j}] spare
        dict set sites [expr {$width - 1}],[expr {$cr - $j}] spare
    }

    # centre column: the odd capacitor (or the largest) in the middle,
    # one more capacitor at both ends
    set names [lsort -command [list apply {{counts a b} {
        expr {[dict get $counts $b] - [dict get $counts $a]}
    }} $counts] [dict keys $counts]]
    if {$spares % 2} {
        dict set sites $cc,$cr spare
        set middle_name ""
    } else {
        set middle_name [expr {[llength $odd] ? [lindex $odd 0] : [lindex $names 0]}]
    }
    if {$middle_name ne ""} {
        set available [dict get $left $middle_name]
        if {$available % 2 == 0} {
            # an even capacitor cannot take the centre site alone
            ::gledac::fail "no capacitor has an odd unit count for the centre site of the MSB block"
        }
        set reach [expr {min(($available - 1) / 2, $cr)}]
        for {set r [expr {$cr - $reach}]} {$r <= $cr + $reach} {incr r} {
            dict set sites $cc,$r $middle_name
        }
        dict incr left $middle_name [expr {-(2 * $reach + 1)}]
        if {$reach < $cr} {
            set ends [expr {$cr - $reach}]
            set end_name ""
            foreach name $names {
                if {$name ne $middle_name && [dict get $left $name] >= 2 * $ends} {
                    set end_name $name
                    break
                }
            }
            if {$end_name eq ""} {
                ::gledac::fail "no capacitor can fill the ends of the centre column of the MSB block"
            }
            for {set j 0} {$j < $ends} {incr j} {
                dict set sites $cc,$j $end_name
                dict set sites $cc,[expr {$height - 1 - $j}] $end_name
            }
            dict incr left $end_name [expr {-2 * $ends}]
        }
    }

    # Column pairs from the centre outwards; the left column is filled
    # bottom to top and its mirror takes the same capacitors rotated.
    # The fill is one stream of runs, each at least a column long, so
    # no column holds more than two capacitors; runs of the capacitors
    # alternate in proportion to their size.
    set half [dict create]
    set runs [dict create]
    dict for {name count} $left {
        set pairs [expr {$count / 2}]
        dict set half $name $pairs
        if {$pairs == 0} {
            continue
        }
        if {$pairs < $height} {
            ::gledac::fail "$name has $pairs unit pairs outside the centre column, fewer than a column of $height sites"
        }
        set n [expr {$pairs / $height}]
        set lengths {}
        for {set i 0} {$i < $n} {incr i} {
            lappend lengths [expr {($pairs * ($i + 1)) / $n - ($pairs * $i) / $n}]
        }
        dict set runs $name $lengths
    }
    set stream {}
    set done [dict map {name lengths} $runs {expr 0}]
    while {1} {
        set next ""
        set lowest 2.0
        dict for {name lengths} $runs {
            set taken [dict get $done $name]
            if {$taken < [llength $lengths]} {
                set share [expr {($taken + 0.5) / [llength $lengths]}]
                if {$share < $lowest} {
                    set next $name
                    set lowest $share
                }
            }
        }
        if {$next eq ""} {
            break
        }
        lappend stream {*}[lrepeat [lindex [dict get $runs $next] [dict get $done $next]] $next]
        dict incr done $next
    }
    set index 0
    for {set c [expr {$cc - 1}]} {$c >= 0} {incr c -1} {
        for {set r 0} {$r < $height} {incr r} {
            if {[dict exists $sites $c,$r]} {
                continue
            }
            set name [lindex $stream $index]
            incr index
            dict set sites $c,$r $name
            dict set sites [expr {$width - 1 - $c}],[expr {$height - 1 - $r}] $name
            dict incr half $name -1
        }
    }
    dict for {name count} $half {
        if {$count != 0} {
            error "MSB block: $count unit pairs of $name left over"
        }
    }
    dict create width $width height $height sites $sites
}

# Sites of the LTOP sheet of one side, width by height sites, with a
# bridge block of across by up bridge units in its upper right corner.
# The outer ring of the sheet and an L of sites below and left of the
# bridge block hold Cx units; bridge slots left over go to Cx at the
# lower left of the block. The LSB capacitors fill the columns from the
# left, bottom to top, at most two to a column, and the sites above
# them join the ring on VCM: Cx units first, then sites without a MIM
# for the trim. Returns a dict: sites (dict "c,r" -> name, where name
# is a capacitor, bridge, ring, cx or empty), ring, cx_free, empty, or
# an empty string when the capacitors do not fit.
proc ::gledac::build::ltop_sheet {width height across up slots counts cx_total} {
    variable bridge_side
    set sites [dict create]
    set block_left [expr {$width - 1 - $bridge_side * $across}]
    set block_bottom [expr {$height - 1 - $bridge_side * $up}]
    set l_column [expr {$block_left - 1}]
    set l_row [expr {$block_bottom - 1}]
    if {$l_column < 2 || $l_row < 2} {
        return ""
    }

    set ring 0
    for {set c 0} {$c < $width} {incr c} {
        for {set r 0} {$r < $height} {incr r} {
            if {$c == 0 || $r == 0 || $c == $width - 1 || $r == $height - 1 ||
                ($c == $l_column && $r >= $l_row) || ($r == $l_row && $c >= $l_column)} {
                dict set sites $c,$r ring
                incr ring
            }
        }
    }

    # bridge slots, filled from the upper right; the first slots of the
    # lowest row are Cx
    set spare [expr {$across * $up - $slots}]
    set index 0
    for {set v 0} {$v < $up} {incr v} {
        for {set u 0} {$u < $across} {incr u} {
            set name [expr {$index < $spare ? "cx" : "bridge"}]
            incr index
            for {set i 0} {$i < $bridge_side} {incr i} {
                for {set j 0} {$j < $bridge_side} {incr j} {
                    dict set sites [expr {$block_left + $bridge_side * $u + $i}],[expr {$block_bottom + $bridge_side * $v + $j}] $name
                }
            }
        }
    }
    set cx_block [expr {$spare * $bridge_side * $bridge_side}]

    # columns from the left
    set left $counts
    set order [dict keys $counts]
    set vcm 0
    for {set c 1} {$c < $width - 1} {incr c} {
        set top [expr {$c < $l_column ? $height - 2 : $l_row - 1}]
        set used {}
        set current ""
        set r 1
        while {$r <= $top} {
            if {$current eq "" || [dict get $left $current] == 0} {
                set current ""
                if {[llength $used] < 2} {
                    set room [expr {$top - $r + 1}]
                    # the first capacitor that fills the rest, else the
                    # largest left, which ends in this column
                    foreach name $order {
                        if {[dict get $left $name] >= $room && $name ni $used} {
                            set current $name
                            break
                        }
                    }
                    if {$current eq ""} {
                        foreach name $order {
                            if {[dict get $left $name] > 0 && $name ni $used} {
                                set current $name
                                break
                            }
                        }
                    }
                }
                if {$current eq ""} {
                    break
                }
                lappend used $current
            }
            dict set sites $c,$r $current
            dict incr left $current -1
            incr r
        }
        for {} {$r <= $top} {incr r} {
            dict set sites $c,$r vcm
            incr vcm
        }
    }
    if {[tcl::mathop::+ {*}[dict values $left]] > 0} {
        return ""
    }

    # VCM sites above the capacitors: Cx units, then empty sites
    set cx_free [expr {$cx_total - $ring - $cx_block}]
    if {$cx_free < 0 || $cx_free > $vcm} {
        return ""
    }
    set placed 0
    for {set c [expr {$width - 2}]} {$c >= 1} {incr c -1} {
        for {set r [expr {$height - 2}]} {$r >= 1} {incr r -1} {
            if {[dict exists $sites $c,$r] && [dict get $sites $c,$r] eq "vcm"} {
                dict set sites $c,$r [expr {$placed < $cx_free ? "cx" : "empty"}]
                incr placed
            }
        }
    }
    dict create sites $sites ring $ring cx_block $cx_block cx_free $cx_free \
        empty [expr {$vcm - $cx_free}] l_column $l_column l_row $l_row \
        block_left $block_left block_bottom $block_bottom
}

# The floorplan of both sides from the sizing: the LTOP sheet, the Cx
# that its ring needs, and the MSB block. px follows the rule of
# split -cx auto with the ring count of the sheet, so the two are
# iterated until the ring no longer moves.
proc ::gledac::build::plan {p msb k R {trim 0}} {
    variable bridge_side
    variable units_per_finger
    if {$k != $bridge_side * $bridge_side} {
        ::gledac::fail "build draws bridge units of $bridge_side by $bridge_side MIMs, so -k must be [expr {$bridge_side * $bridge_side}], got $k"
    }
    lassign [::gledac::split::choose $p $msb $k $R] px_excursion least
    set ring 0
    for {set pass 0} {$pass < 20} {incr pass} {
        set px [::gledac::split::auto_px $p $msb $k $px_excursion $ring]
        set sizes [::gledac::split::sizes $p $msb $k $px]
        dict with sizes {}
        set slots [expr {int(round($Cs)) / $k}]
        set across [expr {int(ceil(sqrt($slots)))}]
        set up [expr {($slots + $across - 1) / $across}]

        set counts [dict create]
        set lsb_units 0
        for {set i [expr {$m + 1}]} {$i <= $M} {incr i} {
            set units [lindex $C [expr {$i - 2}]]
            dict set counts C$i $units
            incr lsb_units $units
        }
        set needed [expr {$lsb_units + $C0 + $Cx + $bridge_side * $bridge_side * $across * $up}]
        set side [expr {int(ceil(sqrt($needed)))}]
        set sheet ""
        set found $ring
        for {set width $side} {$width < 2 * $side} {incr width} {
            set height [expr {($needed + $width - 1) / $width}]
            set found [expr {2 * ($width + $height) - 4 + $bridge_side * ($across + $up) + 1}]
            if {$found + $::gledac::split::trim_range > $Cx} {
                break
            }
            set sheet [ltop_sheet $width $height $across $up $slots $counts [expr {$C0 + $Cx}]]
            if {$sheet ne ""} {
                break
            }
        }
        if {$sheet ne ""} {
            set ring [dict get $sheet ring]
            if {[::gledac::split::auto_px $p $msb $k $px_excursion $ring] == $px} {
                break
            }
            set sheet ""
            continue
        }
        if {$found <= $ring} {
            ::gledac::fail "the LSB capacitors do not fit an LTOP sheet of up to [expr {2 * $side}] sites"
        }
        set ring $found
    }
    if {$sheet eq ""} {
        error "ring count of the LTOP sheet does not settle"
    }

    set sheet [apply_trim $sheet $trim]

    set msb_counts [dict create]
    for {set i 2} {$i <= $m} {incr i} {
        dict set msb_counts C$i [lindex $C [expr {$i - 2}]]
    }
    set block [msb_block $msb_counts [expr {$height - 2}]]

    set fingers {}
    foreach units $C {
        lappend fingers [expr {($units + $units_per_finger - 1) / $units_per_finger}]
    }
    dict create sizes $sizes px_excursion $px_excursion ring $ring \
        sheet $sheet sheet_width $width sheet_height $height \
        across $across up $up slots $slots msb $block fingers $fingers
}

# centroid of each capacitor of the MSB block from its centre, in sites
proc ::gledac::build::centroids {block} {
    dict with block {}
    set sums [dict create]
    dict for {key name} $sites {
        lassign [split $key ,] c r
        if {![dict exists $sums $name]} {
            dict set sums $name {0 0 0}
        }
        lassign [dict get $sums $name] n x y
        dict set sums $name [list [expr {$n + 1}] [expr {$x + $c}] [expr {$y + $r}]]
    }
    set result [dict create]
    set cx [expr {($width - 1) / 2.0}]
    set cy [expr {($height - 1) / 2.0}]
    foreach name [lsort -dictionary [dict keys $sums]] {
        lassign [dict get $sums $name] n x y
        dict set result $name [list $n [expr {$x / double($n) - $cx}] [expr {$y / double($n) - $cy}]]
    }
    return $result
}

package provide gledac::build 0.1

# Ports of the array in the order of its subcircuit
proc ::gledac::build::ports {M} {
    set ports {TOPP TOPN LTOPP LTOPN}
    foreach prefix {S D DB} {
        for {set i 2} {$i <= $M} {incr i} {
            lappend ports $prefix$i
        }
    }
    concat $ports {REF VCM VDD VSS}
}

# SPICE netlist of the array: one instance per unit, bridge unit and
# dummy, and one switch per capacitor and side
proc ::gledac::build::netlist {plan command} {
    dict with plan {}
    dict with sizes {}
    set lines [list "* generated by gledac build ($command), do not edit" ""]
    lappend lines ".subckt cdac12 [ports $M]"
    set counts [dict create]
    foreach side {P N} {
        set top TOP$side
        set ltop LTOP$side
        set units [dict create]
        lappend lines "" "* side $side, MSB block"
        set names [lsort -dictionary [lsort -unique [dict values [dict get $msb sites]]]]
        foreach name $names {
            set n 0
            dict for {key site} [dict get $msb sites] {
                if {$site ne $name} {
                    continue
                }
                incr n
                switch -- $name {
                    tap {}
                    spare { lappend lines "X${side}SP$n $top VSS VSS cdac_unit" }
                    default { lappend lines "X${side}${name}_$n $top B$side[string range $name 1 end] VSS cdac_unit" }
                }
            }
            dict set units $name $n
        }
        set ring [expr {([dict get $msb width] + 2) * ([dict get $msb height] + 2) - [dict get $msb width] * [dict get $msb height]}]
        lappend lines "" "* side $side, dummy ring of the MSB block, $ring sites"
        for {set n 1} {$n <= $ring} {incr n} {
            lappend lines "X${side}DM$n VSS cdac_dummy"
        }

        lappend lines "" "* side $side, LTOP sheet"
        set vcm 0
        set bridge 0
        set lsb [dict create]
        dict for {key name} [dict get $sheet sites] {
            switch -- $name {
                empty {}
                bridge { incr bridge }
                ring - cx { incr vcm }
                default { dict lappend lsb $name $key }
            }
        }
        foreach name [lsort -dictionary [dict keys $lsb]] {
            set n 0
            foreach key [dict get $lsb $name] {
                incr n
                lappend lines "X${side}${name}_$n $ltop B$side[string range $name 1 end] VSS cdac_unit"
            }
        }
        for {set n 1} {$n <= $vcm} {incr n} {
            set name [expr {$n <= $C0 ? "C0_$n" : "CX_[expr {$n - $C0}]"}]
            lappend lines "X${side}$name $ltop VCM VSS cdac_unit"
        }
        for {set n 1} {$n <= $bridge / $k} {incr n} {
            lappend lines "X${side}BR$n $ltop $top VSS cdac_bridge"
        }

        lappend lines "" "* side $side, switches"
        set decision [expr {$side eq "P" ? "D" : "DB"}]
        for {set i 2} {$i <= $M} {incr i} {
            set count [lindex $fingers [expr {$i - 2}]]
            dict set counts $count 1
            lappend lines "X${side}SW$i S$i $decision$i B$side$i REF VCM VDD VSS cdac_sw$count"
        }
    }
    lappend lines ".ends cdac12"

    # switch cells of every finger count, with their decoder and finger
    foreach count [lsort -integer -decreasing [dict keys $counts]] {
        lappend lines "" ".subckt cdac_sw$count S D BOT REF VCM VDD VSS" \
            "XDEC S D GNV GNT GPT GPR VDD VSS cdac_swdec"
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "XF$i BOT REF VCM GNV GNT GPT GPR VDD VSS cdac_swfinger"
        }
        lappend lines ".ends cdac_sw$count"
    }
    set reader [interp create]
    try {
        $reader eval [list set ::switch_netlist_procs 1]
        $reader eval [list source [file join $::gledac::floorplan::cells switch_netlist.tcl]]
        lappend lines "" {*}[$reader eval decoder] "" {*}[$reader eval finger]
    } finally {
        interp delete $reader
    }
    join $lines \n
}

# The Magic script that draws the array
proc ::gledac::build::script {plan layout command} {
    set lines [list "# generated by gledac build ($command), do not edit" ""]
    lappend lines "set here \[file dirname \[file dirname \[file normalize \[info script\]\]\]\]"
    lappend lines "set root \[file dirname \$here\]"
    foreach file {capcells.tcl switch.tcl tile.tcl} {
        lappend lines "source \[file join \$root cells $file\]"
    }
    lappend lines "gledac::tile::begin"
    set counts [lsort -unique -integer [lmap item [dict get $layout switches] {string range [lindex $item 0] 7 end}]]
    foreach count [lsort -integer -decreasing $counts] {
        lappend lines "gledac::tile::switch_cell $count"
    }
    lappend lines "load cdac12 -silent"
    foreach grid [dict get $layout grids] {
        lassign $grid x0 y0 rows
        lappend lines "gledac::cells::at $x0 $y0 {gledac::cells::grid {"
        foreach row $rows {
            lappend lines "    {$row}"
        }
        lappend lines "}}"
    }
    lappend lines "gledac::tile::rects {"
    foreach shape [dict get $layout rects] {
        lappend lines "    {$shape}"
    }
    lappend lines "}"
    foreach item [dict get $layout switches] {
        lappend lines "gledac::tile::instance $item"
    }
    lappend lines "gledac::tile::ports {"
    foreach item [dict get $layout labels] {
        lappend lines "    {$item}"
    }
    lappend lines "}"
    lappend lines "gledac::tile::keepout cdac12_keepout {"
    foreach box [dict get $layout keepout] {
        lappend lines "    {$box}"
    }
    lappend lines "}"
    lappend lines "gledac::tile::finish cdac12"
    join $lines \n
}

# A file is written whole under another name and then renamed, and left
# as it is when it already holds the text, so that make does not draw
# an unchanged array again.
proc ::gledac::build::write {path text} {
    if {[file exists $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq "$text\n"} {
            return
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# Sites of the LTOP sheet that the trim may change: Cx units above the
# LSB capacitors first, then those in the bridge block, and the sites
# without a MIM, each in order of column and row
proc ::gledac::build::trim_sites {sheet} {
    set removable {}
    set block {}
    set restorable {}
    foreach key [lsort -dictionary [dict keys [dict get $sheet sites]]] {
        lassign [split $key ,] c r
        switch -- [dict get $sheet sites $key] {
            cx {
                if {$c > [dict get $sheet l_column] && $r > [dict get $sheet l_row]} {
                    lappend block $key
                } else {
                    lappend removable $key
                }
            }
            empty {
                lappend restorable $key
            }
        }
    }
    list [concat $removable $block] $restorable
}

# The sheet with the trim applied: a negative trim removes the MIMs of
# as many Cx sites, a positive one restores MIMs on empty sites
proc ::gledac::build::apply_trim {sheet trim} {
    set range $::gledac::split::trim_range
    if {abs($trim) > $range} {
        ::gledac::fail "a trim of $trim units is past the trim range of $range units"
    }
    lassign [trim_sites $sheet] removable restorable
    if {$trim < 0} {
        if {-$trim > [llength $removable]} {
            ::gledac::fail "a trim of $trim units needs [expr {-$trim}] Cx sites, and the sheet has [llength $removable]"
        }
        foreach key [lrange $removable 0 [expr {-$trim - 1}]] {
            dict set sheet sites $key empty
        }
    } elseif {$trim > 0} {
        if {$trim > [llength $restorable]} {
            ::gledac::fail "a trim of $trim units needs $trim empty sites, and the sheet has [llength $restorable]"
        }
        foreach key [lrange $restorable 0 [expr {$trim - 1}]] {
            dict set sheet sites $key cx
        }
    }
    dict set sheet trim $trim
    return $sheet
}

# the lines of a file, or an error that names what is missing
proc ::gledac::build::lines_of {path what} {
    if {![file readable $path]} {
        ::gledac::fail "no $what at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# The slot area of each LTOP sheet, a dict LTOPP -> um2, from the report
# of rules/array.py (lines SLOT_UM2_LTOPP = 2840.868)
proc ::gledac::build::read_slots {path} {
    set lines [lines_of $path "report of rules/array.py"]
    set slots [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string match SLOT_UM2_* $line]} {
            if {![regexp {^SLOT_UM2_(LTOP[PN]) = ([0-9]+(?:\.[0-9]*)?)$} $line -> net area] || [dict exists $slots $net]} {
                ::gledac::fail "$path:$number: expected \"SLOT_UM2_LTOPP = AREA\" once a side, got \"$line\""
            }
            dict set slots $net $area
        }
    }
    foreach net {LTOPP LTOPN} {
        if {![dict exists $slots $net]} {
            ::gledac::fail "$path: no SLOT_UM2_$net line"
        }
    }
    return $slots
}

# the trim of a committed or built trim view
proc ::gledac::build::read_trim {path} {
    set lines [lines_of $path "trim view"]
    set trim ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^trim (-?[0-9]+)$} $line -> value] || $trim ne ""} {
            ::gledac::fail "$path:$number: expected one line \"trim UNITS\", got \"$line\""
        }
        set trim $value
    }
    if {$trim eq ""} {
        ::gledac::fail "$path: no trim line"
    }
    return $trim
}

proc ::gledac::build::trim_text {trim} {
    join [list "# generated by gledac build -extracted (make trim) from the extraction of the tiled array, do not edit" \
        "# units of C0 + Cx removed (negative) or restored (positive) on the designated Cx sites of each LTOP sheet" \
        "trim $trim"] \n
}

# Figures of the extraction of both sides and the trim that follows
proc ::gledac::build::report_extraction {data plan trim out slot_areas} {
    set sizes [dict get $plan sizes]
    set cps {}
    foreach side {P N} {
        set figures [::gledac::extraction::measure $data $side $sizes $trim [dict get $slot_areas LTOP$side]]
        lassign [::gledac::extraction::verdicts $figures] agree low
        dict with figures {}
        ::gledac::print UNIT_MSB_FF_$side [format %.4f $unit_msb]
        ::gledac::print UNIT_LSB_FF_$side [format %.4f $unit_lsb]
        ::gledac::print PER_MIM_DIFFERENCE_PERCENT_$side [format %.3f $difference]
        ::gledac::print PER_MIM_OK_$side [expr {$agree ? "yes" : "no"}]
        dict for {name values} $capacitors {
            ::gledac::print PER_MIM_FF_${side}_$name [format %.4f [dict get $values per_mim]]
        }
        ::gledac::print TOP_COUPLING_WORST_$side [format "{%s %.5f}" {*}$worst]
        ::gledac::print TOP_COUPLING_OK_$side [expr {$low ? "yes" : "no"}]
        foreach part {load static vcm bridge ratio} {
            ::gledac::print CP_[string toupper $part]_$side [format %.2f [set cp_$part]]
        }
        ::gledac::print CP_EXTRACTED_$side [format %.2f $cp_extracted]
        ::gledac::print CP_SLOT_$side [format %.2f $cp_slot]
        ::gledac::print CP_$side [format %.2f $cp]
        lappend cps $cp
    }
    set cp [expr {([lindex $cps 0] + [lindex $cps 1]) / 2.0}]
    ::gledac::print CP [format %.2f $cp]
    ::gledac::print TRIM_BEFORE $trim
    set path [file join $out cdac12.trim]
    file delete $path
    if {[catch {::gledac::split::trim $sizes [format %.4f $cp]} result]} {
        ::gledac::print TRIM none
        puts "note: no trim is written: $result"
        return
    }
    lassign $result trimmed change residual
    ::gledac::print TRIM $change
    ::gledac::print TRIM_RESIDUAL [format %.3f $residual]
    ::gledac::print CONVERGED [expr {$change == $trim ? "yes" : "no"}]
    if {$cp > $::gledac::split::cp_budget} {
        puts "note: Cp of [format %.2f $cp] units is past the budget of $::gledac::split::cp_budget units"
    }
    write $path [trim_text $change]
}
