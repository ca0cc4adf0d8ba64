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

# Sites of the MSB block of one side, in common centroid: every site
# has a site of the same capacitor at its mirror image through the
# block centre. The two taps of the top plate stand at opposite corners
# with spare sites (top plate on TOP, Metal5 on VSS) beside them, so
# that no unit is a tap's neighbour, and the sides that face the dummy
# ring are dealt to the capacitors in proportion to their units. Each
# column holds at most two capacitors, one for each of its bottom-plate
# lines. counts is a dict of capacitor name and units, target the
# height wanted in sites. Returns a dict: width, height, sites (dict
# "c,r" -> name, where name is a capacitor, tap or spare) and taps
# {c r}, the one that the bridge joins first.
proc ::gledac::build::msb_block {counts target} {
    lassign [msb_shape $counts $target] width height
    set units [tcl::mathop::+ {*}[dict values $counts]]
    set spares [expr {$width * $height - $units - 2}]
    set sites [corner_taps $width $height]
    lassign [centre_column $sites $counts $width $height $spares] sites left
    set pairs [expr {($spares - [count_of $sites spare]) / 2}]
    set sites [deal_edges $sites $left $counts $width $height $pairs]

    # upside down, so that the tap that the bridge joins stands at the
    # upper left corner, beside the bridge block of the LTOP sheet
    set flipped [dict create]
    dict for {key name} $sites {
        lassign [split $key ,] c r
        dict set flipped $c,[expr {$height - 1 - $r}] $name
    }
    set block [dict create width $width height $height sites $flipped \
        taps [list [list 0 [expr {$height - 1}]] [list [expr {$width - 1}] 0]]]
    verify_block $block $counts
    return $block
}

# Width and height of the block, both odd: few spare sites and a height
# near the target. Each tap needs two spare neighbours.
proc ::gledac::build::msb_shape {counts target} {
    set units [tcl::mathop::+ {*}[dict values $counts]]
    set needed [expr {$units + 6}]
    set best {}
    for {set height 5} {$height * $height <= 4 * $needed} {incr height 2} {
        set width [expr {($needed + $height - 1) / $height}]
        if {$width % 2 == 0} {
            incr width
        }
        if {$width < 5 || $width > 2 * $height || $height > 2 * $width} {
            continue
        }
        set score [list [expr {$width * $height * (1.0 + 0.01 * abs($height - $target))}] [expr {abs($width - $height)}]]
        if {$best eq "" || [lindex $score 0] < [lindex $best 0 0] ||
            ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] < [lindex $best 0 1])} {
            set best [list $score $width $height]
        }
    }
    if {$best eq ""} {
        ::gledac::fail "no MSB block of at least 5 by 5 sites holds $units units"
    }
    lrange $best 1 2
}

proc ::gledac::build::count_of {sites name} {
    llength [lsearch -all -exact [dict values $sites] $name]
}

# names by units, largest first, ties by name
proc ::gledac::build::largest_first {counts} {
    lsort -command [list apply {{counts a b} {
        set d [expr {[dict get $counts $b] - [dict get $counts $a]}]
        expr {$d != 0 ? $d : [string compare $a $b]}
    }} $counts] [dict keys $counts]
}

# a site and its mirror image through the block centre
proc ::gledac::build::put {sitesVar width height c r name} {
    upvar 1 $sitesVar sites
    dict set sites $c,$r $name
    dict set sites [expr {$width - 1 - $c}],[expr {$height - 1 - $r}] $name
}

# taps at the lower left and upper right corners, each between two
# spare sites and the dummy ring; msb_block turns the block upside down
proc ::gledac::build::corner_taps {width height} {
    set sites [dict create]
    put sites $width $height 0 0 tap
    put sites $width $height 1 0 spare
    put sites $width $height 0 1 spare
    return $sites
}

# Centre column: the capacitor of odd unit count (or the largest) from
# the centre site outwards, one more capacitor at both ends. Returns the
# sites and the units left of each capacitor, all even.
proc ::gledac::build::centre_column {sites counts width height spares} {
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
    set left $counts
    set names [largest_first $counts]
    set middle_name [expr {$spares % 2 ? "spare" : [llength $odd] ? [lindex $odd 0] : [lindex $names 0]}]
    set available [expr {$middle_name eq "spare" ? 1 : [dict get $left $middle_name]}]
    if {$available % 2 == 0} {
        ::gledac::fail "no capacitor has an odd unit count for the centre site of the MSB block"
    }
    set reach [expr {min(($available - 1) / 2, $cr)}]
    for {set r [expr {$cr - $reach}]} {$r <= $cr + $reach} {incr r} {
        dict set sites $cc,$r $middle_name
    }
    if {$middle_name ne "spare"} {
        dict incr left $middle_name [expr {-(2 * $reach + 1)}]
    }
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
            put sites $width $height $cc $j $end_name
        }
        dict incr left $end_name [expr {-2 * $ends}]
    }
    list $sites $left
}

# Sides of each capacitor that face the dummy ring, a dict name ->
# count; a corner site has two
proc ::gledac::build::ring_sides {block} {
    dict with block {}
    set sides [dict create]
    dict for {key name} $sites {
        lassign [split $key ,] c r
        set n [expr {($c == 0) + ($c == $width - 1) + ($r == 0) + ($r == $height - 1)}]
        if {$n} {
            dict incr sides $name $n
        }
    }
    return $sides
}

# largest less least of the ring sides per unit of the capacitors
proc ::gledac::build::side_spread {block counts} {
    set sides [ring_sides $block]
    set ratios [lmap name [dict keys $counts] {
        expr {([dict exists $sides $name] ? [dict get $sides $name] : 0) / double([dict get $counts $name])}
    }]
    expr {[tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]}
}

# The ring sides dealt in proportion to the units, for each count of
# spare pairs low at the foot of column 0; the dealing with the least
# spread of sides per unit is kept.
proc ::gledac::build::deal_edges {sites left counts width height pairs} {
    set best ""
    for {set low 0} {$low <= $pairs && $low <= $height - 3} {incr low} {
        set dealt [deal $sites $left $counts $width $height $pairs $low]
        if {$dealt eq ""} {
            continue
        }
        set spread [side_spread [dict create width $width height $height sites $dealt] $counts]
        if {$best eq "" || $spread < [lindex $best 0] - 1e-12} {
            set best [list $spread $dealt]
        }
    }
    if {$best eq ""} {
        ::gledac::fail "the MSB block of $width by $height sites cannot deal its ring sides in proportion with at most two capacitors a column"
    }
    lindex $best 1
}

# Whole numbers of sides nearest to the shares, adding up to total,
# with the least spread of sides per unit; floor or ceiling of each
proc ::gledac::build::round_shares {shares counts total} {
    set names [dict keys $shares]
    set best ""
    for {set bits 0} {$bits < (1 << [llength $names])} {incr bits} {
        set sum 0
        set choice [dict create]
        set i 0
        foreach name $names {
            set value [expr {int(floor([dict get $shares $name])) + (($bits >> $i) & 1)}]
            dict set choice $name $value
            incr sum $value
            incr i
        }
        if {$sum != $total} {
            continue
        }
        set ratios [lmap name $names {expr {[dict get $choice $name] / double([dict get $counts $name])}}]
        set spread [expr {[tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]}]
        if {$best eq "" || $spread < [lindex $best 0] - 1e-12} {
            set best [list $spread $choice]
        }
    }
    lindex $best 1
}

# One dealing of the left half, mirrored into the right: low spare pairs
# at the foot of column 0 and the largest capacitor above them, or two
# capacitors where its share is less than the column, so that every
# site of the column faces the ring; the lower and upper sites of the
# other columns for the rest of the sides; then the inner sites.
# Returns the sites, or nothing where this dealing cannot be drawn.
proc ::gledac::build::deal {sites left counts width height pairs low} {
    set cc [expr {($width - 1) / 2}]
    set h1 [expr {$height - 1}]
    set names [largest_first $counts]
    set largest [lindex $names 0]
    set units [tcl::mathop::+ {*}[dict values $counts]]

    # sides to deal, in halves: column 0 with its corner, the outer
    # sites of the other columns, and the centre column's ends
    set outer {}
    for {set c 1} {$c < $cc} {incr c} {
        set free {}
        foreach r [list 0 $h1] {
            if {![dict exists $sites $c,$r]} {
                lappend free $r
            }
        }
        lappend outer [list $c $free]
    }
    set column0 [expr {$h1 - 1 - $low}]
    set total [expr {$column0 + 1 + [llength [concat {*}[lmap slot $outer {lindex $slot 1}]]] + 1}]
    set shares [dict map {name count} $counts {expr {$total * $count / double($units)}}]
    set need [round_shares $shares $counts $total]
    if {$need eq ""} {
        return ""
    }
    set centre [dict get $sites $cc,0]
    if {$centre ne "spare"} {
        dict incr need $centre -1
    }

    # column 0: the largest capacitor from the corner down as far as its
    # share reaches, the capacitor that needs most below it
    set second ""
    for {set r $h1} {$r >= 2} {incr r -1} {
        if {$r < 2 + $low} {
            set name spare
        } elseif {[dict get $need $largest] > 0} {
            set name $largest
        } else {
            if {$second eq ""} {
                set second [lindex [lsort -stride 2 -index 1 -integer -decreasing [dict filter $need script {name value} {
                    expr {$name ne $largest}
                }]] 0]
            }
            set name $second
        }
        put sites $width $height 0 $r $name
        if {$name ne "spare"} {
            dict incr need $name [expr {$r == $h1 ? -2 : -1}]
            dict incr left $name -2
        }
    }
    incr pairs [expr {-$low}]

    # outer sites of the other columns
    set assigned [outer_names $need $outer]
    if {$assigned eq ""} {
        return ""
    }
    foreach slot $outer names_here $assigned {
        lassign $slot c free
        foreach r $free name $names_here {
            put sites $width $height $c $r $name
            dict incr left $name -2
        }
    }
    dict for {name value} $left {
        if {$value < 0} {
            return ""
        }
    }
    fill_inner $sites $left $width $height $pairs $largest
}

# Names for the outer sites of the columns, from the sides each
# capacitor still needs: a column with one free outer site takes a
# capacitor with an odd need, the others a capacitor at both sites,
# alternating across the half; odd needs left over share a column.
# Returns a list of names for each column, or nothing.
proc ::gledac::build::outer_names {need outer} {
    dict for {name value} $need {
        if {$value < 0} {
            return ""
        }
    }
    set singles {}
    set doubles {}
    set index 0
    foreach slot $outer {
        lassign $slot c free
        if {[llength $free] == 1} {
            lappend singles $index
        } elseif {[llength $free] == 2} {
            lappend doubles $index
        }
        incr index
    }
    set result [lrepeat [llength $outer] {}]
    foreach index $singles {
        set pick ""
        foreach name [largest_first $need] {
            if {[dict get $need $name] % 2 && [dict get $need $name] > 0} {
                set pick $name
                break
            }
        }
        if {$pick eq ""} {
            set pick [lindex [largest_first $need] 0]
        }
        if {[dict get $need $pick] <= 0} {
            return ""
        }
        lset result $index [list $pick]
        dict incr need $pick -1
    }

    # whole pairs alternate in proportion, then the odd ones mixed
    set totals [dict map {name value} $need {expr {$value / 2}}]
    set done [dict map {name value} $need {expr 0}]
    set stream {}
    while {1} {
        set next ""
        set lowest 2.0
        foreach name [largest_first $totals] {
            set count [dict get $totals $name]
            if {[dict get $done $name] < $count} {
                set share [expr {([dict get $done $name] + 0.5) / $count}]
                if {$share < $lowest} {
                    set next $name
                    set lowest $share
                }
            }
        }
        if {$next eq ""} {
            break
        }
        lappend stream [list $next $next]
        dict incr done $next
    }
    set odd [lmap name [largest_first $need] {expr {[dict get $need $name] % 2 ? $name : [continue]}}]
    foreach {a b} $odd {
        lappend stream [list $a $b]
    }
    if {[llength $stream] != [llength $doubles]} {
        return ""
    }
    foreach index $doubles pair $stream {
        lset result $index $pair
    }
    return $result
}

# Inner sites of the left half, mirrored: each column holds the
# capacitors of its outer sites, and a column with one of them takes
# the largest capacitor beside it. A capacitor's units are spread
# evenly over its columns, the spare pairs over all columns, and each
# column interleaves its capacitors along its height.
proc ::gledac::build::fill_inner {sites left width height pairs largest} {
    set cc [expr {($width - 1) / 2}]
    set columns {}
    for {set c 0} {$c < $cc} {incr c} {
        set free {}
        set held {}
        for {set r 0} {$r < $height} {incr r} {
            if {![dict exists $sites $c,$r]} {
                lappend free $r
            } elseif {[dict get $sites $c,$r] ni {tap spare} && [dict get $sites $c,$r] ni $held} {
                lappend held [dict get $sites $c,$r]
            }
        }
        if {[llength $free]} {
            lappend columns [list $c $free $held]
        }
    }
    set need [dict map {name value} $left {expr {$value / 2}}]
    set amounts [lmap column $columns {dict create}]

    # a column of two other capacitors is filled by them alone
    set index 0
    foreach column $columns {
        lassign $column c free held
        if {[llength $held] == 2 && $largest ni $held} {
            lassign $held a b
            set room [llength $free]
            set take [expr {min([dict get $need $a], ($room + 1) / 2)}]
            set rest [expr {$room - $take}]
            if {[dict get $need $b] < $rest} {
                return ""
            }
            lset amounts $index [dict create $a $take $b $rest]
            dict incr need $a -$take
            dict incr need $b -$rest
        }
        incr index
    }

    # each other capacitor over the columns that hold it beside the
    # largest, and over columns of the largest alone where those are
    # too few
    set partnered {}
    dict for {name value} $need {
        if {$name eq $largest || $value == 0} {
            continue
        }
        set mine {}
        set room 0
        set index 0
        foreach column $columns {
            lassign $column c free held
            if {$held eq [list $name] || ([llength $held] == 2 && $name in $held && $largest in $held)} {
                lappend mine $index
                incr room [llength $free]
            }
            incr index
        }
        set index 0
        foreach column $columns {
            lassign $column c free held
            if {$room >= $value} {
                break
            }
            if {($held eq "" || $held eq [list $largest]) && $index ni $partnered && [dict size [lindex $amounts $index]] == 0} {
                lappend mine $index
                lappend partnered $index
                incr room [llength $free]
            }
            incr index
        }
        if {$room < $value} {
            return ""
        }
        # even shares, a column that is too short filled and the rest
        # shared by the others
        set order [lsort -command [list apply {{columns a b} {
            expr {[llength [lindex $columns $a 1]] - [llength [lindex $columns $b 1]]}
        }} $columns] $mine]
        set rest $value
        set count [llength $order]
        foreach index $order {
            set share [expr {min([llength [lindex $columns $index 1]], ($rest + $count - 1) / $count)}]
            lset amounts $index [dict create $name $share]
            incr rest -$share
            incr count -1
        }
        dict set need $name 0
    }

    # spare pairs over the columns, the largest capacitor in the rest
    set open {}
    set index 0
    foreach column $columns amount $amounts {
        lassign $column c free held
        set used [tcl::mathop::+ 0 {*}[dict values $amount]]
        if {[llength $held] < 2 || $largest in $held} {
            lappend open $index
        } elseif {$used != [llength $free]} {
            return ""
        }
        incr index
    }
    set n [llength $open]
    set i 0
    foreach index $open {
        set amount [lindex $amounts $index]
        set spare [expr {$n ? ($pairs * ($i + 1)) / $n - ($pairs * $i) / $n : 0}]
        set rest [expr {[llength [lindex $columns $index 1]] - [tcl::mathop::+ 0 {*}[dict values $amount]] - $spare}]
        if {$rest < 0} {
            return ""
        }
        dict incr amount spare $spare
        dict incr amount $largest $rest
        dict incr need $largest -$rest
        lset amounts $index $amount
        incr i
    }
    if {[dict get $need $largest] != 0 || ($n == 0 && $pairs)} {
        return ""
    }

    foreach column $columns amount $amounts {
        lassign $column c free held
        foreach r $free name [interleave $amount [llength $free]] {
            put sites $width $height $c $r $name
        }
    }
    return $sites
}

# The dealt block against its counts: every site filled, the units of
# each capacitor, point symmetry and two capacitors a column at most
proc ::gledac::build::verify_block {block counts} {
    dict with block {}
    set tally [dict create]
    for {set c 0} {$c < $width} {incr c} {
        set held {}
        for {set r 0} {$r < $height} {incr r} {
            if {![dict exists $sites $c,$r]} {
                error "MSB block: site $c,$r is empty"
            }
            set name [dict get $sites $c,$r]
            if {[dict get $sites [expr {$width - 1 - $c}],[expr {$height - 1 - $r}]] ne $name} {
                error "MSB block: site $c,$r has no mirror image"
            }
            dict incr tally $name
            if {$name ni {tap spare} && $name ni $held} {
                lappend held $name
            }
        }
        if {[llength $held] > 2} {
            error "MSB block: column $c holds $held"
        }
    }
    dict for {name count} $counts {
        if {![dict exists $tally $name] || [dict get $tally $name] != $count} {
            error "MSB block: $name has [expr {[dict exists $tally $name] ? [dict get $tally $name] : 0}] units, not $count"
        }
    }
}

# names of a dict name -> count spread evenly over count positions:
# each position takes the name furthest behind its even share
proc ::gledac::build::interleave {amount length} {
    set placed [dict map {name count} $amount {expr 0}]
    set result {}
    for {set i 0} {$i < $length} {incr i} {
        set pick ""
        set most ""
        foreach name [lsort [dict keys $amount]] {
            set count [dict get $amount $name]
            if {[dict get $placed $name] >= $count} {
                continue
            }
            set behind [expr {$count * ($i + 1.0) / $length - [dict get $placed $name]}]
            if {$most eq "" || $behind > $most + 1e-12} {
                set pick $name
                set most $behind
            }
        }
        lappend result $pick
        dict incr placed $pick
    }
    return $result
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
    lappend lines "gledac::tile::keepout {"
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
        lassign [::gledac::extraction::verdicts $figures] agree low even
        dict with figures {}
        ::gledac::print UNIT_MSB_FF_$side [format %.5f $unit_msb]
        ::gledac::print UNIT_LSB_FF_$side [format %.5f $unit_lsb]
        ::gledac::print PER_MIM_DIFFERENCE_PERCENT_$side [format %.3f $difference]
        ::gledac::print PER_MIM_OK_$side [expr {$agree ? "yes" : "no"}]
        dict for {name values} $capacitors {
            ::gledac::print PER_MIM_FF_${side}_$name [format %.5f [dict get $values per_mim]]
        }
        ::gledac::print MSB_SPREAD_PERCENT_$side [format %.4f $spread]
        ::gledac::print MSB_SPREAD_CAPS_$side "{$greatest $least}"
        ::gledac::print MSB_SPREAD_OK_$side [expr {$even ? "yes" : "no"}]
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
