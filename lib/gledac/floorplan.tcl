namespace eval ::gledac::floorplan {
    namespace export layout switch_geometry

    variable cells [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells]

    # heights and widths in um
    variable row_height 12.2
    variable channel 6.0
    variable track_pitch 0.52
    variable track_width 0.3
    variable bus_pitch 0.9
    variable bus_width 0.5
    variable drop_width 0.5
    variable drop_space 1.0
    variable line_width 0.2
    variable jog 0.65
    # left edge straps on Metal3: x of their centre, width 1 um
    variable straps [dict create VSS 0.9 VDD 2.3 REF 3.7 VCM 5.1]
    variable strap_width 0.8
    variable array_x 6.5
    variable keepout 4.9
    variable middle 0.0
}

# geometry of the capacitor sites, from the leaf-cell script
proc ::gledac::floorplan::site {} {
    variable cells
    if {![namespace exists ::gledac::cells]} {
        namespace eval :: [list source [file join $cells capcells.tcl]]
    }
    return $::gledac::cells::site
}

# column or row offsets of a grid, from the top-plate net of each site
# (nets: list of rows, bottom to top, of net names)
proc ::gledac::floorplan::offsets {nets} {
    site
    set height [llength $nets]
    set width [llength [lindex $nets 0]]
    set columns {}
    for {set c 0} {$c < $width - 1} {incr c} {
        set change 0
        foreach row $nets {
            if {[lindex $row $c] ne [lindex $row [expr {$c + 1}]]} {
                set change 1
            }
        }
        lappend columns $change
    }
    set rows {}
    for {set r 0} {$r < $height - 1} {incr r} {
        set change [expr {[lindex $nets $r] ne [lindex $nets [expr {$r + 1}]]}]
        lappend rows $change
    }
    list [::gledac::cells::offsets $columns] [::gledac::cells::offsets $rows]
}

# Pins and extents of a switch cell of the given finger count, read by
# running the cell's drawing script with Magic's painting commands
# replaced by ones that record.
proc ::gledac::floorplan::switch_geometry {fingers} {
    variable cells
    set recorder [interp create]
    try {
        $recorder eval {
            set ::shapes {}
            set ::box {0 0 0 0}
            proc box {args} {
                set ::box [lmap value [lrange $args 1 end] {string map {um {}} $value}]
            }
            proc paint {type} {
                lappend ::shapes [list paint $type {*}$::box]
            }
            proc erase {type} {}
            proc label {name args} {
                lappend ::shapes [list label $name {*}$::box]
            }
            proc port {args} {}
        }
        $recorder eval [list source [file join $cells capcells.tcl]]
        $recorder eval [list source [file join $cells switch.tcl]]
        $recorder eval [list gledac::switch::draw $fingers]
        set shapes [$recorder eval {set ::shapes}]
        set left [$recorder eval {lindex $gledac::switch::bot_sheet 0}]
        set result [dict create fingers $fingers \
            height [$recorder eval {set gledac::switch::height}] \
            bot_sheet [$recorder eval {set gledac::switch::bot_sheet}] \
            ref_rail [$recorder eval {set gledac::switch::ref_rail}] \
            vcm_rail [$recorder eval {set gledac::switch::vcm_rail}]]
    } finally {
        interp delete $recorder
    }
    set width 0.0
    foreach shape $shapes {
        lassign $shape kind name x0 y0 x1 y1
        if {$kind eq "paint"} {
            set width [expr {max($width, $x1)}]
        } else {
            dict set result pin_$name [list $x0 $y0 $x1 $y1]
        }
    }
    dict set result width $width
    # the BOT label starts at the first finger column
    lassign [dict get $result pin_BOT] finger_left
    dict set result finger_left $finger_left
    dict set result finger_right [expr {$finger_left + 0.51 * $fingers}]
    return $result
}

proc ::gledac::floorplan::rect {layer x0 y0 x1 y1} {
    variable rects
    lappend rects [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# a contact of 0.2 um with a square pad of side on both metals
proc ::gledac::floorplan::via {type below above x y {side 0.4}} {
    set h [expr {$side / 2.0}]
    rect $below [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $above [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc ::gledac::floorplan::vertical {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc ::gledac::floorplan::horizontal {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# Rows of a switch row by first-fit decreasing over the width of a side
proc ::gledac::floorplan::switch_rows {widths room} {
    set order [lsort -real -decreasing -index 1 [lmap {name width} $widths {list $name $width}]]
    set rows {}
    set used {}
    foreach item $order {
        lassign $item name width
        set placed 0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            if {[lindex $used $r] + $width <= $room} {
                lset rows $r [concat [lindex $rows $r] [list $name]]
                lset used $r [expr {[lindex $used $r] + $width}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            if {$width > $room} {
                ::gledac::fail "switch $name of [format %.2f $width] um is wider than a side of [format %.2f $room] um"
            }
            lappend rows [list $name]
            lappend used $width
        }
    }
    return $rows
}

proc ::gledac::floorplan::snap {value} {
    expr {round($value * 200.0) / 200.0}
}

# Metal3 and Metal2 bottom-plate lines of the columns of a block. sites
# maps "c,r" to the name of each site; routed lists the names that
# take a line. xs and ys are the grid offsets, x0 y0 the grid origin,
# and column 0 of the map is grid column shift. The first capacitor of
# a column from the bottom takes the Metal3 line in the gap on its
# left, the second the Metal2 line on its right; each site joins its
# line by a stub under its own plate. Returns a list of {net layer x
# top} for the lines, which run down out of the block.
proc ::gledac::floorplan::column_lines {sites width height routed xs ys x0 y0 shift} {
    variable line_width
    set site [site]
    set pitch [dict get $site pitch]
    lassign [dict get $site pad] px0 py0 px1 py1
    set lines {}
    for {set c 0} {$c < $width} {incr c} {
        set gc [expr {$c + $shift}]
        set sx [expr {$x0 + [lindex $xs $gc]}]
        # gaps on both sides: midway between the islands
        set left_gap [expr {$gc == 0 ? $sx : ($x0 + [lindex $xs [expr {$gc - 1}]] + $pitch + $sx) / 2.0}]
        set right_gap [expr {$gc + 1 >= [llength $xs] ? $sx + $pitch : ($sx + $pitch + $x0 + [lindex $xs [expr {$gc + 1}]]) / 2.0}]
        set order {}
        set top [dict create]
        for {set r 0} {$r < $height} {incr r} {
            set name [dict get $sites $c,$r]
            if {$name ni $routed} {
                continue
            }
            if {$name ni $order} {
                lappend order $name
            }
            set sy [expr {$y0 + [lindex $ys [expr {$r + $shift}]]}]
            dict set top $name [expr {$sy + $py1}]
            if {[lsearch $order $name] == 0} {
                rect m3 [expr {$left_gap - $line_width / 2.0}] [expr {$sy + $py0}] [expr {$sx + $px0 + 0.1}] [expr {$sy + $py1}]
            } else {
                set vx [expr {$sx + $px0 + 0.15}]
                set vy [expr {$sy + ($py0 + $py1) / 2.0}]
                rect v2 [expr {$vx - 0.1}] [expr {$vy - 0.1}] [expr {$vx + 0.1}] [expr {$vy + 0.1}]
                rect m2 [expr {$sx + $px0}] [expr {$sy + $py0}] [expr {$right_gap + $line_width / 2.0}] [expr {$sy + $py1}]
            }
        }
        if {[llength $order] > 2} {
            error "column $c holds [llength $order] capacitors: $order"
        }
        foreach name $order layer {m3 m2} x [list $left_gap $right_gap] {
            if {$name ne ""} {
                lappend lines [list $name $layer $x [dict get $top $name]]
            }
        }
    }
    return $lines
}

# the mirror image of a rectangle about x = axis
proc ::gledac::floorplan::mirror {shape axis} {
    lassign $shape layer x0 y0 x1 y1
    list $layer [expr {2 * $axis - $x1}] $y0 [expr {2 * $axis - $x0}] $y1
}

# Geometry of the whole array from the plan of gledac build. Returns a
# dict: grids {x0 y0 rows} for the capacitor grids, rects {layer x0 y0
# x1 y1}, switches {cell x y mirrored}, labels {name layer x0 y0 x1
# y1}, keepout {x0 y0 x1 y1}, width, height, and the figures of the
# report (switch rows, drops). Each step below draws one part of side
# P into rects and returns the figures that later steps need; side N
# is the mirror image.
proc ::gledac::floorplan::layout {plan} {
    variable rects
    set rects {}
    set f [grids $plan]
    set f [dict merge $f [switch_plan $f]]
    dict set f spans [dict create]
    set f [dict merge $f [bottom_plate_lines $f]]
    set f [dict merge $f [sheet_vcm $f]]
    bridge_to_top $f
    vss_frames $f
    set f [dict merge $f [ring_strap $f]]
    strap_feeds $f
    set f [dict merge $f [switch_pins $f]]
    set f [dict merge $f [drops $f]]
    buses $f

    set side_rects $rects
    set rects {}
    foreach shape $side_rects {
        lappend rects $shape [mirror $shape [dict get $f axis]]
    }

    row_rails $f
    set labels [channel_tracks $f]
    set placement [placement $f]
    dict set placement labels [concat $labels [dict get $placement labels]]

    set snapped [lmap shape $rects {
        lassign $shape layer x0 y0 x1 y1
        list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    }]
    dict with f {}
    dict create grids [dict get $placement grids] rects $snapped \
        switches [dict get $placement switches] labels [dict get $placement labels] \
        keepout [dict get $placement keepout] width $total_w height $top_y area $area rows $rows \
        drops $drops sheet_size [list $sheet_w $sheet_h] msb_size [list $msb_w $msb_h]
}

# The grids of the LTOP sheet and of the MSB block in its dummy ring,
# their offsets and their places on side P
proc ::gledac::floorplan::grids {plan} {
    variable array_x
    variable keepout
    variable middle
    set site [site]
    set pitch [dict get $site pitch]
    lassign [dict get $site pad] px0 py0 px1 py1
    dict with plan {}
    dict with sizes {}

    # LTOP sheet
    set sheet_sites [dict get $sheet sites]
    set sheet_rows {}
    set sheet_nets {}
    for {set r 0} {$r < $sheet_height} {incr r} {
        set row {}
        for {set c 0} {$c < $sheet_width} {incr c} {
            switch -- [dict get $sheet_sites $c,$r] {
                bridge { lappend row {bridge LTOP} }
                empty { lappend row {empty LTOP} }
                default { lappend row {unit LTOP} }
            }
        }
        lappend sheet_rows $row
        lappend sheet_nets [lrepeat $sheet_width LTOP]
    }
    lassign [offsets $sheet_nets] sxs sys

    # MSB block in its dummy ring
    set msb_sites [dict get $msb sites]
    set mw [dict get $msb width]
    set mh [dict get $msb height]
    set msb_rows {}
    set msb_nets {}
    for {set r -1} {$r <= $mh} {incr r} {
        set row {}
        set nets {}
        for {set c -1} {$c <= $mw} {incr c} {
            if {$c < 0 || $r < 0 || $c >= $mw || $r >= $mh} {
                lappend row {dummy VSS}
                lappend nets VSS
                continue
            }
            switch -- [dict get $msb_sites $c,$r] {
                tap { lappend row {tap TOP} }
                spare { lappend row {dummy TOP} }
                default { lappend row {unit TOP} }
            }
            lappend nets TOP
        }
        lappend msb_rows $row
        lappend msb_nets $nets
    }
    lassign [offsets $msb_nets] mxs mys

    set sheet_w [expr {[lindex $sxs end] + $pitch}]
    set sheet_h [expr {[lindex $sys end] + $pitch}]
    set msb_w [expr {[lindex $mxs end] + $pitch}]
    set msb_h [expr {[lindex $mys end] + $pitch}]
    set xs_sheet $array_x
    set xs_msb [expr {$array_x + $sheet_w + $keepout}]
    set axis [expr {$xs_msb + $msb_w + $middle / 2.0}]
    dict create M $M m $m fingers $fingers sheet $sheet sheet_width $sheet_width \
        sheet_height $sheet_height sheet_sites $sheet_sites msb $msb msb_sites $msb_sites \
        pitch $pitch px0 $px0 py0 $py0 px1 $px1 py1 $py1 \
        centre [expr {($px0 + $px1) / 2.0}] centre_y [expr {($py0 + $py1) / 2.0}] \
        sheet_rows $sheet_rows sxs $sxs sys $sys msb_rows $msb_rows mxs $mxs mys $mys mw $mw mh $mh \
        sheet_w $sheet_w sheet_h $sheet_h msb_w $msb_w msb_h $msb_h \
        xs_sheet $xs_sheet xs_msb $xs_msb axis $axis total_w [expr {2 * $axis}] \
        room [expr {$sheet_w + $keepout + $msb_w}]
}

# Switch rows under the arrays, the channels below each row, the buses
# between the arrays and the first row, and the area that follows;
# places the switches of side P left to right in each row
proc ::gledac::floorplan::switch_plan {f} {
    variable row_height
    variable channel
    variable track_pitch
    variable bus_pitch
    dict with f {}
    set geometry [dict create]
    set widths {}
    for {set i 2} {$i <= $M} {incr i} {
        set count [lindex $fingers [expr {$i - 2}]]
        if {![dict exists $geometry $count]} {
            dict set geometry $count [switch_geometry $count]
        }
        lappend widths C$i [dict get $geometry $count width]
    }
    set rows [switch_rows $widths $room]
    set row_count [llength $rows]
    set channel_h {}
    foreach row $rows {
        lappend channel_h [expr {max($channel, (2 * [llength $row] + 2) * $track_pitch + 0.8)}]
    }
    set bus_names [list VCM]
    for {set i [expr {$m + 1}]} {$i <= $M} {incr i} {
        lappend bus_names C$i
    }
    for {set i 2} {$i <= $m} {incr i} {
        lappend bus_names C$i
    }
    set bus_h [expr {[llength $bus_names] * $bus_pitch + 1.5}]
    set row_y {}
    set y 0.0
    for {set r $row_count} {$r >= 1} {incr r -1} {
        set y [expr {$y + [lindex $channel_h [expr {$r - 1}]]}]
        set row_y [linsert $row_y 0 $y]
        set y [expr {$y + $row_height}]
    }
    set ya [snap [expr {[lindex $row_y 0] + $row_height + $bus_h}]]
    set bus_y [dict create]
    set j 0
    foreach name $bus_names {
        dict set bus_y $name [expr {$ya - 1.5 - $j * $bus_pitch}]
        incr j
    }
    set top_y [expr {$ya + max($sheet_h, $msb_h + 1.5)}]
    set area [expr {$total_w * $top_y}]
    if {$area > $::gledac::noise::area_limit} {
        ::gledac::fail "the floorplan of [format %.1f $total_w] by [format %.1f $top_y] um takes [format %.0f $area] um2, past [format %.0f $::gledac::noise::area_limit] um2"
    }

    set placed [dict create]
    set r 0
    foreach row $rows {
        set x $xs_sheet
        foreach name $row {
            set count [lindex $fingers [expr {[string range $name 1 end] - 2}]]
            dict set placed $name [list $count $x [lindex $row_y $r] [expr {$r + 1}]]
            set x [expr {$x + [dict get $geometry $count width]}]
        }
        incr r
    }
    dict create geometry $geometry rows $rows row_y $row_y bus_names $bus_names \
        bus_y $bus_y ya $ya top_y $top_y area $area placed $placed
}

# Bottom-plate lines of the LTOP sheet and of the MSB block, each down
# to the Metal4 bus of its capacitor
proc ::gledac::floorplan::bottom_plate_lines {f} {
    variable line_width
    variable jog
    dict with f {}
    set lsb_names [lrange $bus_names 1 [expr {$M - $m}]]
    set lines [column_lines $sheet_sites $sheet_width $sheet_height $lsb_names $sxs $sys $xs_sheet $ya 0]
    set msb_names [lrange $bus_names [expr {$M - $m + 1}] end]
    lappend lines {*}[column_lines $msb_sites $mw $mh $msb_names $mxs $mys $xs_msb $ya 1]
    foreach line $lines {
        lassign $line name layer x top
        set by [dict get $bus_y $name]
        if {$layer eq "m3"} {
            vertical m3 $x [expr {$by - 0.2}] $top $line_width
            via v3 m3 m4 $x $by
            dict lappend spans $name $x
        } else {
            set yj [expr {$ya - $jog}]
            set xj [expr {$x + $jog}]
            vertical m2 $x [expr {$yj - $line_width / 2.0}] $top $line_width
            horizontal m2 $yj [expr {$x - $line_width / 2.0}] [expr {$xj + $line_width / 2.0}] $line_width
            vertical m2 $xj [expr {$by - 0.2}] [expr {$yj + $line_width / 2.0}] $line_width
            via v2 m2 m3 $xj $by
            via v3 m3 m4 $xj $by
            dict lappend spans $name $xj
        }
    }
    dict create spans $spans
}

# VCM of the sheet: ring columns, bottom ring, top ring row, the L
# around the bridge block, and the sites above the capacitors
proc ::gledac::floorplan::sheet_vcm {f} {
    variable line_width
    dict with f {}
    set l_column [dict get $sheet l_column]
    set l_row [dict get $sheet l_row]
    set block_left [dict get $sheet block_left]
    set block_bottom [dict get $sheet block_bottom]
    set vcm_y [dict get $bus_y VCM]
    set sx [lambda_x $xs_sheet $sxs $centre]
    set sy [lambda_y $ya $sys $centre_y]
    for {set c 0} {$c < $sheet_width} {incr c} {
        set x [{*}$sx $c]
        set top [expr {($c == 0 || $c == $sheet_width - 1) ? [{*}$sy [expr {$sheet_height - 1}]] : [{*}$sy 0]}]
        vertical m3 $x [expr {$vcm_y - 0.2}] [expr {$top + 0.1}] $line_width
        via v3 m3 m4 $x $vcm_y
        dict lappend spans VCM $x
    }
    horizontal m3 [{*}$sy [expr {$sheet_height - 1}]] [expr {[{*}$sx 0] - 0.1}] [expr {[{*}$sx [expr {$sheet_width - 1}]] + 0.1}] $line_width
    horizontal m3 [{*}$sy $l_row] [expr {[{*}$sx $l_column] - 0.1}] [expr {[{*}$sx [expr {$sheet_width - 1}]] + 0.1}] $line_width
    vertical m3 [{*}$sx $l_column] [{*}$sy $l_row] [{*}$sy [expr {$sheet_height - 1}]] $line_width
    for {set c 1} {$c < $sheet_width - 1} {incr c} {
        set lowest ""
        set bridge_low ""
        for {set r 1} {$r < $sheet_height - 1} {incr r} {
            set name [dict get $sheet_sites $c,$r]
            if {$name in {cx empty} && $lowest eq "" && ($r < $l_row || $c < $l_column)} {
                set lowest $r
            }
            if {$name eq "bridge" && $bridge_low eq ""} {
                set bridge_low $r
            }
        }
        if {$lowest ne ""} {
            set join [expr {$c < $l_column ? $sheet_height - 1 : $l_row}]
            vertical m3 [{*}$sx $c] [expr {[{*}$sy $lowest] - 0.1}] [expr {[{*}$sy $join] + 0.1}] $line_width
        }
        if {$c >= $block_left} {
            if {$bridge_low ne "" && $bridge_low > $block_bottom} {
                vertical m3 [{*}$sx $c] [expr {[{*}$sy $l_row] - 0.1}] [expr {[{*}$sy [expr {$bridge_low - 1}]] + 0.1}] $line_width
            }
            vertical m3 [{*}$sx $c] [expr {[{*}$sy $bridge_low] - 0.1}] [expr {[{*}$sy [expr {$sheet_height - 2}]] + 0.1}] $line_width
        }
    }
    horizontal m3 [{*}$sy [expr {$sheet_height - 2}]] [expr {[{*}$sx $block_left] - 0.1}] [expr {[{*}$sx [expr {$sheet_width - 2}]] + 0.1}] $line_width
    dict create spans $spans vcm_y $vcm_y
}

# Bridge to TOP: from a bridge site of the right column of the bridge
# block along row gaps on Metal2 to the tap of the MSB block
proc ::gledac::floorplan::bridge_to_top {f} {
    variable line_width
    variable keepout
    dict with f {}
    set block_bottom [dict get $sheet block_bottom]
    lassign [lindex [dict get $msb taps] 0] tap_column tap_row
    set tap_y [expr {$ya + [lindex $mys [expr {$tap_row + 1}]]}]
    set best ""
    for {set r $block_bottom} {$r <= $sheet_height - 2} {incr r} {
        if {[dict get $sheet_sites [expr {$sheet_width - 2}],$r] ne "bridge"} {
            continue
        }
        set gap [expr {$ya + [lindex $sys $r]}]
        if {$best eq "" || abs($gap - $tap_y) < abs([lindex $best 1] - $tap_y)} {
            set best [list $r $gap]
        }
    }
    lassign $best exit_row exit_y
    set vx [expr {$xs_sheet + [lindex $sxs [expr {$sheet_width - 2}]] + $px0 + 0.15}]
    set pad_y [expr {$exit_y + $centre_y}]
    via v2 m2 m3 $vx $pad_y 0.3
    vertical m2 $vx [expr {$exit_y - $line_width / 2.0}] $pad_y $line_width
    set jog_x [expr {$xs_sheet + $sheet_w + $keepout / 2.0}]
    horizontal m2 $exit_y [expr {$vx - $line_width / 2.0}] [expr {$jog_x + $line_width / 2.0}] $line_width
    vertical m2 $jog_x [expr {min($exit_y, $tap_y) - $line_width / 2.0}] [expr {max($exit_y, $tap_y) + $line_width / 2.0}] $line_width
    set tx [expr {$xs_msb + [lindex $mxs [expr {$tap_column + 1}]] + $px0 + 0.15}]
    horizontal m2 $tap_y [expr {$jog_x - $line_width / 2.0}] [expr {$tx + $line_width / 2.0}] $line_width
    vertical m2 $tx [expr {$tap_y - $line_width / 2.0}] [expr {$tap_y + $centre_y}] $line_width
    via v2 m2 m3 $tx [expr {$tap_y + $centre_y}] 0.3
}

# VSS: the frames of the sheet and of the block, joined across the
# keep-out and the middle, and to the VSS strap
proc ::gledac::floorplan::vss_frames {f} {
    variable straps
    dict with f {}
    set low [expr {min($sheet_h, $msb_h)}]
    for {set y [expr {$ya + 10.0}]} {$y + 1.0 < $ya + $low} {set y [expr {$y + 20.0}]} {
        rect m4 [expr {$xs_sheet + $sheet_w - 0.2}] $y [expr {$xs_msb + 0.2}] [expr {$y + 1.0}]
        rect m4 [expr {$xs_msb + $msb_w - 0.2}] $y [expr {2 * $axis - $xs_msb - $msb_w + 0.2}] [expr {$y + 1.0}]
    }
    set vss_x [dict get $straps VSS]
    rect m4 [expr {$vss_x - 0.5}] $ya [expr {$xs_sheet + 0.45}] [expr {$ya + 0.45}]
    via v3 m3 m4 $vss_x [expr {$ya + 0.225}] 0.45
}

# TopMetal1 of the dummy ring to VSS through a strap above the block
proc ::gledac::floorplan::ring_strap {f} {
    dict with f {}
    set block_top [expr {$ya + $msb_h}]
    rect m6 $xs_msb $block_top [expr {$xs_msb + $msb_w}] [expr {$block_top + 1.5}]
    rect m5 [expr {$xs_msb + 0.1}] [expr {$block_top + 0.3}] [expr {$xs_msb + $msb_w}] [expr {$block_top + 1.12}]
    rect m4 $xs_msb [expr {$block_top - 0.1}] [expr {$xs_msb + $msb_w}] [expr {$block_top + 1.12}]
    for {set x [expr {$xs_msb + 0.45}]} {$x + 0.62 <= $xs_msb + $msb_w - 0.45} {set x [expr {$x + 1.3}]} {
        rect v5 $x [expr {$block_top + 0.4}] [expr {$x + 0.62}] [expr {$block_top + 1.02}]
        rect v4 [expr {$x + 0.21}] [expr {$block_top + 0.66}] [expr {$x + 0.41}] [expr {$block_top + 0.86}]
    }
    dict create block_top $block_top
}

# The straps at the left edge, the VCM bus to its strap, and the rails
# of each switch row to the VSS and VDD straps
proc ::gledac::floorplan::strap_feeds {f} {
    variable row_height
    variable straps
    variable strap_width
    variable bus_width
    dict with f {}
    set vss_x [dict get $straps VSS]
    set vdd_x [dict get $straps VDD]
    set row_top [expr {[lindex $row_y 0] + $row_height}]
    foreach {net x y0 y1} [list VSS $vss_x 0 [expr {$ya + 0.45}] VDD $vdd_x 0 $row_top \
                               REF [dict get $straps REF] 0 $row_top VCM [dict get $straps VCM] 0 [expr {$vcm_y + 0.3}]] {
        vertical m3 $x $y0 $y1 $strap_width
    }
    rect m4 [expr {[dict get $straps VCM] - 0.3}] [expr {$vcm_y - $bus_width / 2.0}] [expr {$xs_sheet + $centre}] [expr {$vcm_y + $bus_width / 2.0}]
    via v3 m3 m4 [dict get $straps VCM] $vcm_y
    foreach y $row_y {
        rect m1 [expr {$vss_x - 0.5}] $y [expr {$xs_sheet + 0.5}] [expr {$y + 0.5}]
        via v1 m1 m2 $vss_x [expr {$y + 0.25}]
        via v2 m2 m3 $vss_x [expr {$y + 0.25}]
        rect m1 [expr {$vdd_x - 0.5}] [expr {$y + 11.45}] [expr {$xs_sheet + 0.5}] [expr {$y + 11.95}]
        via v1 m1 m2 $vdd_x [expr {$y + 11.7}]
        via v2 m2 m3 $vdd_x [expr {$y + 11.7}]
    }
}

# Pins of each switch brought to Metal3: S and D from Metal2 in its
# decoder, REF between the decoder and the fingers, VCM past the last
# finger
proc ::gledac::floorplan::switch_pins {f} {
    dict with f {}
    set pins [dict create]
    dict for {name place} $placed {
        lassign $place count x y row
        set cell [dict get $geometry $count]
        set left [expr {$x + [dict get $cell finger_left]}]
        set right [expr {$x + [dict get $cell finger_right]}]
        foreach pin {S D} {
            lassign [dict get $cell pin_$pin] a b c d
            set px [expr {$x + ($a + $c) / 2.0}]
            set py [expr {$y + ($b + $d) / 2.0}]
            rect m2 [expr {$px - 0.25}] [expr {$py - 0.15}] [expr {$px + 0.25}] [expr {$py + 0.15}]
            rect v2 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
            rect m3 [expr {$px - 0.2}] [expr {$py - 0.15}] [expr {$px + 0.2}] [expr {$py + 0.15}]
            dict set pins $name $pin [list $px $py]
        }
        set ref_y [expr {$y + 8.28}]
        set ref_x [expr {$left - 0.5}]
        rect m1 [expr {$ref_x - 0.15}] [expr {$ref_y - 0.15}] [expr {$left - 0.1}] [expr {$ref_y + 0.15}]
        via v1 m1 m2 $ref_x $ref_y 0.3
        via v2 m2 m3 $ref_x $ref_y 0.4
        dict set pins $name REF [list $ref_x $ref_y]
        set vcm_cell_y [expr {$y + 4.43}]
        set vcm_x [expr {$right + 0.6}]
        rect m1 [expr {$right + 0.1}] [expr {$vcm_cell_y - 0.15}] [expr {$vcm_x + 0.15}] [expr {$vcm_cell_y + 0.15}]
        via v1 m1 m2 $vcm_x $vcm_cell_y 0.3
        via v2 m2 m3 $vcm_x $vcm_cell_y 0.4
        dict set pins $name VCM [list $vcm_x $vcm_cell_y]
        dict set pins $name row $row
        dict set pins $name y $y
        dict set pins $name span [list $left $right]
    }
    dict create pins $pins
}

# Metal5 drops from the buses to the switches, narrow cells first
proc ::gledac::floorplan::drops {f} {
    variable drop_width
    variable drop_space
    dict with f {}
    set drops [dict create]
    set order [lsort -real -index 1 [lmap name [dict keys $placed] {
        list $name [expr {[lindex [dict get $pins $name span] 1] - [lindex [dict get $pins $name span] 0]}]
    }]]
    foreach item $order {
        lassign $item name
        lassign [dict get $pins $name span] left right
        set low [expr {$left + 0.06}]
        set high [expr {$right + 0.04}]
        set best ""
        for {set step 0} {$step < 4000} {incr step} {
            foreach x [list [expr {($low + $high) / 2.0 + 0.05 * $step}] [expr {($low + $high) / 2.0 - 0.05 * $step}]] {
                if {$x < $low || $x > $high} {
                    continue
                }
                set clear 1
                dict for {other at} $drops {
                    if {abs($at - $x) < $drop_width + $drop_space} {
                        set clear 0
                    }
                }
                if {$clear} {
                    set best $x
                    break
                }
            }
            if {$best ne ""} {
                break
            }
        }
        if {$best eq ""} {
            ::gledac::fail "no place for the Metal5 drop of switch $name"
        }
        dict set drops $name [snap $best]
    }
    dict for {name x} $drops {
        set by [dict get $bus_y $name]
        set land [expr {[dict get $pins $name y] + 4.0}]
        vertical m5 $x [expr {$land - 0.25}] [expr {$by + 0.25}] $drop_width
        via v4 m4 m5 $x $by 0.5
        via v4 m4 m5 $x $land 0.5
        via v3 m3 m4 $x $land 0.5
        via v2 m2 m3 $x $land 0.5
        dict lappend spans $name $x
    }
    dict create drops $drops spans $spans
}

# Metal4 buses, each across the lines and drops of its capacitor
proc ::gledac::floorplan::buses {f} {
    variable bus_width
    dict with f {}
    dict for {name xs} $spans {
        set by [dict get $bus_y $name]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        horizontal m4 $by [expr {$x0 - 0.25}] [expr {$x1 + 0.25}] $bus_width
    }
}

# Supply rails of each switch row joined across the middle
proc ::gledac::floorplan::row_rails {f} {
    dict with f {}
    set r 0
    foreach row $rows {
        set x_end $xs_sheet
        foreach name $row {
            set x_end [expr {$x_end + [dict get $geometry [lindex [dict get $placed $name] 0] width]}]
        }
        set y [lindex $row_y $r]
        rect m1 [expr {$x_end - 0.5}] $y [expr {$total_w - $x_end + 0.5}] [expr {$y + 0.5}]
        rect m1 [expr {$x_end - 0.5}] [expr {$y + 11.45}] [expr {$total_w - $x_end + 0.5}] [expr {$y + 11.95}]
        incr r
    }
}

# Tracks of the channel below each row, across both sides: S and D of
# each switch, then REF and VCM. Returns the labels of the S, D and DB
# pins and of the straps.
proc ::gledac::floorplan::channel_tracks {f} {
    variable track_pitch
    variable track_width
    variable line_width
    variable straps
    dict with f {}
    set labels {}
    set r 0
    foreach row $rows {
        set ch_top [expr {[lindex $row_y $r] - 0.4}]
        set t 0
        set track_y [dict create]
        foreach name $row {
            dict set track_y S$name [expr {$ch_top - $t * $track_pitch}]
            incr t
            dict set track_y D$name [expr {$ch_top - $t * $track_pitch}]
            incr t
        }
        dict set track_y REF [expr {$ch_top - $t * $track_pitch}]
        incr t
        dict set track_y VCM [expr {$ch_top - $t * $track_pitch}]
        foreach net {REF VCM} {
            set y [dict get $track_y $net]
            set sx0 [dict get $straps $net]
            horizontal m4 $y [expr {$sx0 - 0.3}] [expr {$total_w - $sx0 + 0.3}] $track_width
            via v3 m3 m4 $sx0 $y $track_width
            via v3 m3 m4 [expr {$total_w - $sx0}] $y $track_width
        }
        foreach name $row {
            set i [string range $name 1 end]
            lassign [dict get $pins $name S] spx spy
            lassign [dict get $pins $name D] dpx dpy
            set sy_track [dict get $track_y S$name]
            set dy_track [dict get $track_y D$name]
            foreach {px py ty} [list $spx $spy $sy_track $dpx $dpy $dy_track] {
                foreach x [list $px [expr {$total_w - $px}]] {
                    vertical m3 $x [expr {$ty - 0.15}] $py $line_width
                    via v3 m3 m4 $x $ty $track_width
                }
            }
            horizontal m4 $sy_track 0 [expr {$total_w - $spx + 0.2}] $track_width
            horizontal m4 $dy_track 0 [expr {$dpx + 0.2}] $track_width
            horizontal m4 $dy_track [expr {$total_w - $dpx - 0.2}] $total_w $track_width
            lappend labels [list S$i m4 0 [expr {$sy_track - 0.1}] 0.4 [expr {$sy_track + 0.1}]]
            lappend labels [list D$i m4 0 [expr {$dy_track - 0.1}] 0.4 [expr {$dy_track + 0.1}]]
            lappend labels [list DB$i m4 [expr {$total_w - 0.4}] [expr {$dy_track - 0.1}] $total_w [expr {$dy_track + 0.1}]]
            foreach net {REF VCM} {
                lassign [dict get $pins $name $net] px py
                set ty [dict get $track_y $net]
                foreach x [list $px [expr {$total_w - $px}]] {
                    vertical m3 $x [expr {$ty - 0.15}] $py $line_width
                    via v3 m3 m4 $x $ty $track_width
                }
            }
        }
        incr r
    }
    foreach net {VSS VDD REF VCM} {
        set x [dict get $straps $net]
        lappend labels [list $net m3 [expr {$x - 0.4}] 0.1 [expr {$x + 0.4}] 0.5]
    }
    return $labels
}

# Grids, switches, top-plate labels and keep-out of both sides
proc ::gledac::floorplan::placement {f} {
    dict with f {}
    set grids {}
    set switches {}
    set keep {}
    set labels {}
    set mim [::gledac::cells::mim_box 0 0]
    lassign $mim bx0 by0 bx1 by1
    set msb_mid_x [expr {$xs_msb + [lindex $mxs [expr {($mw + 1) / 2}]]}]
    set msb_mid_y [expr {$ya + [lindex $mys [expr {($mh + 1) / 2}]]}]
    set sheet_mid_x [expr {$xs_sheet + [lindex $sxs 0]}]
    set sheet_mid_y [expr {$ya + [lindex $sys 1]}]
    foreach side {P N} {
        if {$side eq "P"} {
            lappend grids [list $xs_sheet $ya $sheet_rows] [list $xs_msb $ya $msb_rows]
        } else {
            lappend grids [list [expr {$total_w - $xs_sheet - $sheet_w}] $ya [lmap row $sheet_rows {lreverse $row}]] \
                [list [expr {$total_w - $xs_msb - $msb_w}] $ya [lmap row $msb_rows {lreverse $row}]]
        }
        foreach {name at_x at_y} [list TOP$side $msb_mid_x $msb_mid_y LTOP$side $sheet_mid_x $sheet_mid_y] {
            set shape [list m6 [expr {$at_x + $bx0}] [expr {$at_y + $by0}] [expr {$at_x + $bx1}] [expr {$at_y + $by1}]]
            if {$side eq "N"} {
                set shape [mirror $shape $axis]
            }
            lappend labels [list $name {*}$shape]
        }
        foreach box [list [list $xs_sheet $ya [expr {$xs_sheet + $sheet_w}] [expr {$ya + $sheet_h}]] \
                         [list $xs_msb $ya [expr {$xs_msb + $msb_w}] [expr {$block_top + 1.5}]]] {
            if {$side eq "N"} {
                set box [lrange [mirror [list x {*}$box] $axis] 1 end]
            }
            lappend keep $box
        }
        dict for {name place} $placed {
            lassign $place count x y
            set width [dict get $geometry $count width]
            if {$side eq "P"} {
                lappend switches [list cdac_sw$count $x $y 0 P$name]
            } else {
                lappend switches [list cdac_sw$count [expr {$total_w - $x - $width}] $y 1 N$name]
            }
        }
    }
    dict create grids $grids switches $switches labels $labels keepout $keep
}


# x of the pad centre of column c of a grid, and y of row r
proc ::gledac::floorplan::lambda_x {x0 xs offset} {
    list apply {{x0 xs offset c} {expr {$x0 + [lindex $xs $c] + $offset}}} $x0 $xs $offset
}

proc ::gledac::floorplan::lambda_y {y0 ys offset} {
    list apply {{y0 ys offset r} {expr {$y0 + [lindex $ys $r] + $offset}}} $y0 $ys $offset
}
