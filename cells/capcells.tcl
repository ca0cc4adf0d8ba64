namespace eval gledac::cells {
    namespace export unit dummy bridge abutment edge

    # offset of everything drawn, for a grid placed away from 0 0
    variable origin {0.0 0.0}

    # kit rules in um. TV1.d is held around Vmim, which takes the place
    # of TopVia1 inside a MIM; the kit's deck does not check it there.
    variable rules [dict create \
        MIM.a   1.14 \
        MIM.c   0.60 \
        MIM.f   1.30 \
        M5.e    0.24 \
        TM1.a   1.64 \
        TM1.b   1.64 \
        TV1.d   0.42 \
    ]

    # Site geometry in um, lower left corner of the site at 0 0. The
    # Vmim cut of Magic's MIM contact is 0.42 um and centred, so it lies
    # 0.365 um inside the MIM, and a landing pulled to it reaches
    # TV1.d - 0.365 past the MIM edge. A step of two sites where the
    # top-plate net changes keeps TM1.b between two such landings.
    variable site [apply {{rules} {
        dict with rules {}
        set mim 1.15
        set vmim_border [expr {($mim - 0.42) / 2.0}]
        set island [expr {$mim + 2 * ${MIM.c}}]
        set pitch [expr {$island + ${M5.e}}]
        set landing [expr {${TV1.d} - $vmim_border}]
        set step [expr {$mim + 2 * $landing + ${TM1.b}}]
        set x0 [expr {($pitch - $mim) / 2.0}]
        dict create \
            pitch   [expr {round($pitch * 1000) / 1000.0}] \
            step    [expr {round($step * 1000) / 1000.0}] \
            mim     $mim \
            mim_x0  $x0 \
            island  [expr {($pitch - $island) / 2.0}] \
            landing $landing \
            frame   0.45 \
            via4    {1.065 1.195 1.265 1.395} \
            via3    {1.325 1.195 1.525 1.395} \
            pad     {1.015 1.145 1.575 1.445} \
    }} $rules]

    # edge strap that ties the dummy top plates to VSS; TopVia1 keeps
    # 1.117 um from the MIM contact of the first column in Magic's rules
    variable strap [dict create \
        m6       {-1.50 0.00} \
        m5       {-1.12 -0.30} \
        via5     {-1.02 -0.40} \
        via5_pitch 1.30 \
        via4     {-0.86 -0.66} \
    ]
}

proc gledac::cells::place {x0 y0 x1 y1} {
    variable origin
    lassign $origin dx dy
    box values [expr {$x0 + $dx}]um [expr {$y0 + $dy}]um [expr {$x1 + $dx}]um [expr {$y1 + $dy}]um
}

proc gledac::cells::rect {type x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $type
}

proc gledac::cells::erase_rect {type x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    erase $type
}

# run a drawing script with everything moved by dx dy
proc gledac::cells::at {dx dy script} {
    variable origin
    set saved $origin
    set origin [list $dx $dy]
    try {
        uplevel 1 $script
    } finally {
        set origin $saved
    }
}

proc gledac::cells::shifted {coords dx dy} {
    lassign $coords x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc gledac::cells::port_label {name type coords} {
    place {*}$coords
    label $name c $type
    port make
}

proc gledac::cells::mim_box {dx dy} {
    variable site
    set x0 [dict get $site mim_x0]
    set size [dict get $site mim]
    return [list [expr {$dx + $x0}] [expr {$dy + $x0}] \
                [expr {$dx + $x0 + $size}] [expr {$dy + $x0 + $size}]]
}

# Metal5 island and, unless bare, the MIM on it
proc gledac::cells::island {dx dy {bare 0}} {
    variable site
    set inset [dict get $site island]
    set pitch [dict get $site pitch]
    rect m5 [expr {$dx + $inset}] [expr {$dy + $inset}] \
        [expr {$dx + $pitch - $inset}] [expr {$dy + $pitch - $inset}]
    if {$bare} {
        return
    }
    set box [mim_box $dx $dy]
    rect mimcap {*}$box
    rect mimcc {*}$box
}

# bottom-plate stack under the MIM: Via4, a Metal4 pad, Via3 and a
# Metal3 pad
proc gledac::cells::stack {dx dy} {
    variable site
    rect v4 {*}[shifted [dict get $site via4] $dx $dy]
    rect m4 {*}[shifted [dict get $site pad] $dx $dy]
    rect v3 {*}[shifted [dict get $site via3] $dx $dy]
    rect m3 {*}[shifted [dict get $site pad] $dx $dy]
}

# Metal4 on VSS under the gaps between islands
proc gledac::cells::frame {dx dy} {
    variable site
    set pitch [dict get $site pitch]
    set width [dict get $site frame]
    rect m4 $dx $dy [expr {$dx + $pitch}] [expr {$dy + $width}]
    rect m4 $dx [expr {$dy + $pitch - $width}] [expr {$dx + $pitch}] [expr {$dy + $pitch}]
    rect m4 $dx $dy [expr {$dx + $width}] [expr {$dy + $pitch}]
    rect m4 [expr {$dx + $pitch - $width}] $dy [expr {$dx + $pitch}] [expr {$dy + $pitch}]
}

# One site: kind unit, bridge, dummy, empty or tap. A dummy's Metal5
# goes down to the Metal4 under it, which is VSS. An empty site has no
# MIM; a tap has none either, and tap_via joins its TopMetal1 to its
# Metal5.
proc gledac::cells::site {kind dx dy} {
    variable site
    island $dx $dy [expr {$kind in {empty tap}}]
    frame $dx $dy
    switch -- $kind {
        unit - bridge - empty - tap {
            stack $dx $dy
        }
        dummy {
            set pitch [dict get $site pitch]
            rect m4 $dx $dy [expr {$dx + $pitch}] [expr {$dy + $pitch}]
            rect v4 {*}[shifted [dict get $site via4] $dx $dy]
        }
    }
}

# TopMetal1 of one site, reaching to the middle of the step on each
# side (reach: left right bottom top, in um past the site). A side
# facing a site of another top-plate net is pulled back to the landing
# around the Vmim, and a corner facing one diagonally is cut the same
# way, so that facing landings keep TM1.b.
proc gledac::cells::top_metal {dx dy sides corners reach} {
    variable site
    set pitch [dict get $site pitch]
    lassign [mim_box 0 0] cx0 cy0 cx1 cy1
    set landing [dict get $site landing]
    set in0 [expr {$cx0 - $landing}]
    set in1 [expr {$cx1 + $landing}]
    lassign $reach left right bottom top
    set x0 [expr {[dict get $sides left]   ? $in0 : -$left}]
    set x1 [expr {[dict get $sides right]  ? $in1 : $pitch + $right}]
    set y0 [expr {[dict get $sides bottom] ? $in0 : -$bottom}]
    set y1 [expr {[dict get $sides top]    ? $in1 : $pitch + $top}]
    rect m6 [expr {$dx + $x0}] [expr {$dy + $y0}] [expr {$dx + $x1}] [expr {$dy + $y1}]

    foreach corner $corners {
        switch -- $corner {
            bottom_left  { set cut [list $x0 $y0 $in0 $in0] }
            bottom_right { set cut [list $in1 $y0 $x1 $in0] }
            top_left     { set cut [list $x0 $in1 $in0 $y1] }
            top_right    { set cut [list $in1 $in1 $x1 $y1] }
        }
        erase_rect m6 {*}[shifted $cut $dx $dy]
    }
}

# Left edges of the columns (or bottom edges of the rows) of a grid:
# the pitch between sites of one top-plate net, the wider step where
# any pair of neighbours across the boundary differs. changes holds one
# flag for each boundary.
proc gledac::cells::offsets {changes} {
    variable site
    set offsets 0.0
    set at 0.0
    foreach change $changes {
        set at [expr {$at + [dict get $site [expr {$change ? "step" : "pitch"}]]}]
        lappend offsets [expr {round($at * 1000) / 1000.0}]
    }
    return $offsets
}

# Draw a grid of sites. Rows run bottom to top; each entry is
# {kind net}, net being the top-plate net. Outside the grid counts
# as the same net, so a lone cell keeps its full sheet. Returns the
# column and the row offsets.
proc gledac::cells::grid {rows} {
    variable site
    variable rules
    set pitch [dict get $site pitch]
    set height [llength $rows]
    set width [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "grid rows differ in length"
        }
    }

    set net_at [dict create]
    for {set r 0} {$r < $height} {incr r} {
        for {set c 0} {$c < $width} {incr c} {
            lassign [lindex $rows $r $c] kind net
            if {$kind ni {unit bridge dummy empty tap}} {
                error "unknown site kind \"$kind\""
            }
            dict set net_at $c,$r $net
        }
    }

    # a landing pulled on both sides is narrower than TM1.a allows
    set narrow [expr {[dict get $site mim] + 2 * [dict get $site landing]}]
    set least [dict get $rules TM1.a]

    set column_changes {}
    for {set c 0} {$c < $width - 1} {incr c} {
        set change 0
        for {set r 0} {$r < $height} {incr r} {
            if {[dict get $net_at $c,$r] ne [dict get $net_at [expr {$c + 1}],$r]} {
                set change 1
            }
        }
        lappend column_changes $change
    }
    set row_changes {}
    for {set r 0} {$r < $height - 1} {incr r} {
        set change 0
        for {set c 0} {$c < $width} {incr c} {
            if {[dict get $net_at $c,$r] ne [dict get $net_at $c,[expr {$r + 1}]]} {
                set change 1
            }
        }
        lappend row_changes $change
    }
    set xs [offsets $column_changes]
    set ys [offsets $row_changes]
    set right_edge [expr {[lindex $xs end] + $pitch}]
    set top_edge [expr {[lindex $ys end] + $pitch}]

    # Metal4 under the wider steps, joining the frames
    for {set c 0} {$c < $width - 1} {incr c} {
        set x0 [expr {[lindex $xs $c] + $pitch}]
        set x1 [lindex $xs [expr {$c + 1}]]
        if {$x1 > $x0} {
            rect m4 $x0 0 $x1 $top_edge
        }
    }
    for {set r 0} {$r < $height - 1} {incr r} {
        set y0 [expr {[lindex $ys $r] + $pitch}]
        set y1 [lindex $ys [expr {$r + 1}]]
        if {$y1 > $y0} {
            rect m4 0 $y0 $right_edge $y1
        }
    }

    for {set r 0} {$r < $height} {incr r} {
        for {set c 0} {$c < $width} {incr c} {
            lassign [lindex $rows $r $c] kind net
            set dx [lindex $xs $c]
            set dy [lindex $ys $r]
            site $kind $dx $dy

            set sides [dict create]
            foreach {side oc or} {left -1 0 right 1 0 bottom 0 -1 top 0 1} {
                set key [expr {$c + $oc}],[expr {$r + $or}]
                dict set sides $side [expr {[dict exists $net_at $key] && [dict get $net_at $key] ne $net}]
            }
            if {(([dict get $sides left] && [dict get $sides right]) ||
                 ([dict get $sides bottom] && [dict get $sides top])) && $narrow < $least} {
                error "site $c,$r on $net is one site wide between other top-plate nets; its landing of [format %.3f $narrow] um is narrower than TM1.a ($least um)"
            }
            set corners {}
            foreach {corner oc or} {bottom_left -1 -1 bottom_right 1 -1 top_left -1 1 top_right 1 1} {
                set key [expr {$c + $oc}],[expr {$r + $or}]
                if {[dict exists $net_at $key] && [dict get $net_at $key] ne $net} {
                    lappend corners $corner
                }
            }
            # half of each step beyond the pitch, none at the grid edge
            set reach {}
            foreach {offsets index} [list $xs $c $xs $c $ys $r $ys $r] side {left right bottom top} {
                if {$side in {left bottom}} {
                    set other [expr {$index - 1}]
                    set gap [expr {$other < 0 ? 0.0 : [lindex $offsets $index] - [lindex $offsets $other] - $pitch}]
                } else {
                    set other [expr {$index + 1}]
                    set gap [expr {$other >= [llength $offsets] ? 0.0 : [lindex $offsets $other] - [lindex $offsets $index] - $pitch}]
                }
                lappend reach [expr {round($gap / 2.0 * 1000) / 1000.0}]
            }
            top_metal $dx $dy $sides $corners $reach
            if {$kind eq "tap"} {
                tap_via $dx $dy $sides
            }
        }
    }
    list $xs $ys
}

# TopVia1 of a tap, above the stack or, where the tap's upper side faces
# another top-plate net and its TopMetal1 is pulled back to the landing,
# below it; the landing of a pulled left or right side still encloses
# it by TV1.d
proc gledac::cells::tap_via {dx dy sides} {
    lassign [mim_box $dx $dy] x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2.0}]
    if {[dict get $sides top] && [dict get $sides bottom]} {
        error "a tap at $dx $dy faces other top-plate nets above and below"
    }
    set low [expr {[dict get $sides top] ? 0.30 : 1.62}]
    rect v5 [expr {$middle - 0.31}] [expr {$dy + $low}] [expr {$middle + 0.31}] [expr {$dy + $low + 0.62}]
}

# Metal3 that joins the bottom-plate pads of a block of sites, given
# by the offsets of its columns and rows
proc gledac::cells::join_pads {xs ys} {
    variable site
    lassign [dict get $site pad] px0 py0 px1 py1
    foreach x $xs {
        rect m3 [expr {$x + $px0}] [expr {[lindex $ys 0] + $py0}] \
            [expr {$x + $px1}] [expr {[lindex $ys end] + $py1}]
    }
    rect m3 [expr {[lindex $xs 0] + $px0}] [expr {[lindex $ys 0] + $py0}] \
        [expr {[lindex $xs end] + $px1}] [expr {[lindex $ys 0] + $py1}]
}

# strap on the left edge of a grid of the given height in um: the
# TopMetal1 of the dummy ring goes down to Metal5 and to the Metal4
# frame, outside the MIMs
proc gledac::cells::left_strap {top} {
    variable strap
    dict with strap {}
    lassign $m6 ax0 ax1
    lassign $m5 mx0 mx1
    lassign $via5 vx0 vx1
    lassign $via4 wx0 wx1

    rect m6 $ax0 0 $ax1 $top
    rect m5 $mx0 0.1 $mx1 [expr {$top - 0.1}]
    rect m4 $mx0 0 0 $top
    for {set y 0.45} {$y + 0.62 <= $top - 0.45} {set y [expr {$y + $via5_pitch}]} {
        rect v5 $vx0 $y $vx1 [expr {$y + 0.62}]
        rect v4 $wx0 [expr {$y + 0.21}] $wx1 [expr {$y + 0.41}]
    }
}

# cells

# a leaf cell: its grid, the top plate port on the first MIM, the
# bottom-plate port on its pad where there is one, and VSS on the frame
proc gledac::cells::leaf {rows top bottom} {
    variable site
    set offsets [grid $rows]
    port_label $top m6 [mim_box 0 0]
    if {$bottom ne ""} {
        port_label $bottom m3 [dict get $site pad]
    }
    port_label VSS m4 [list 0 0 [dict get $site frame] [dict get $site pitch]]
    return $offsets
}

proc gledac::cells::unit {} {
    leaf {{{unit TOP}}} TOP BOT
}

proc gledac::cells::dummy {} {
    leaf {{{dummy VSS}}} VSS ""
}

proc gledac::cells::bridge {} {
    set offsets [leaf {
        {{bridge LTOP} {bridge LTOP}}
        {{bridge LTOP} {bridge LTOP}}
    } LTOP TOP]
    join_pads {*}$offsets
}

# 3 by 3 units on TOP, a bridge unit on LTOP, and a dummy ring two
# sites wide around both
proc gledac::cells::abutment {} {
    variable site
    set rows {}
    for {set r 0} {$r < 7} {incr r} {
        set row {}
        for {set c 0} {$c < 11} {incr c} {
            if {$c >= 2 && $c <= 4 && $r >= 2 && $r <= 4} {
                lappend row {unit TOP}
            } elseif {$c >= 7 && $c <= 8 && $r >= 2 && $r <= 3} {
                lappend row {bridge LTOP}
            } else {
                lappend row {dummy VSS}
            }
        }
        lappend rows $row
    }
    lassign [grid $rows] xs ys
    join_pads [lrange $xs 7 8] [lrange $ys 2 3]
    left_strap [expr {[lindex $ys end] + [dict get $site pitch]}]

    set pad [dict get $site pad]
    set index 0
    for {set r 2} {$r <= 4} {incr r} {
        for {set c 2} {$c <= 4} {incr c} {
            incr index
            port_label B$index m3 [shifted $pad [lindex $xs $c] [lindex $ys $r]]
        }
    }
    port_label TOP m6 [mim_box [lindex $xs 3] [lindex $ys 3]]
    port_label LTOP m6 [mim_box [lindex $xs 7] [lindex $ys 2]]
    port_label TOP m3 [shifted $pad [lindex $xs 7] [lindex $ys 2]]
    port_label VSS m6 [list -1.4 1.0 -0.5 2.0]
}

# An LTOP sheet of 6 by 4 sites for the figures of the tiler: a bridge
# unit, an LSB unit L1 beside it, an LSB unit L2 behind a Cx unit, and
# Cx units on VCM elsewhere. VSS dummies stand 1.64 um from the sheet
# on its left and lower edges (VSSN) and 4.9 um from it on its right
# and upper edges (VSSF). The frame under the sheet is VSS.
proc gledac::cells::edge {} {
    variable site
    set pitch [dict get $site pitch]
    set near 1.64
    set far 4.9
    set rows {}
    for {set r 0} {$r < 4} {incr r} {
        set row {}
        for {set c 0} {$c < 6} {incr c} {
            if {$c in {1 2} && $r in {1 2}} {
                lappend row {bridge LTOP}
            } else {
                lappend row {unit LTOP}
            }
        }
        lappend rows $row
    }
    lassign [grid $rows] xs ys
    set width [expr {[lindex $xs end] + $pitch}]
    set height [expr {[lindex $ys end] + $pitch}]
    join_pads [lrange $xs 1 2] [lrange $ys 1 2]

    # Cx pads on VCM: rows 0 and 3 whole, columns 3 and 5 whole, and
    # columns 0 and 4 above their LSB unit
    join_pads $xs [lrange $ys 0 0]
    join_pads $xs [lrange $ys 3 3]
    foreach c {3 5} {
        join_pads [lrange $xs $c $c] $ys
    }
    foreach c {0 4} {
        join_pads [lrange $xs $c $c] [lrange $ys 2 3]
    }

    # dummy rings, one site wide
    set side [expr {$near + $pitch}]
    set column [lrepeat 6 [list {dummy VSS}]]
    set row [list [lrepeat 7 {dummy VSS}]]
    at [expr {-$side}] [expr {-$side}] {grid $column}
    at [expr {-$side + $pitch}] [expr {-$side}] {grid $row}
    set column [lrepeat 5 [list {dummy VSS}]]
    at [expr {$width + $far}] 0.0 {grid $column}
    at 0.0 [expr {$height + $far}] {grid [list [lrepeat 6 {dummy VSS}]]}

    set pad [dict get $site pad]
    port_label LTOP m6 [mim_box [lindex $xs 3] [lindex $ys 3]]
    port_label TOP m3 [shifted $pad [lindex $xs 1] [lindex $ys 1]]
    port_label L1 m3 [shifted $pad [lindex $xs 0] [lindex $ys 1]]
    port_label L2 m3 [shifted $pad [lindex $xs 4] [lindex $ys 1]]
    port_label VCM m3 [shifted $pad [lindex $xs 3] [lindex $ys 0]]
    port_label VSS m4 [list 0 0 [dict get $site frame] $pitch]
    port_label VSSN m6 [mim_box [expr {-$side}] [expr {-$side}]]
    port_label VSSN m4 [list [expr {-$side}] [expr {-$side}] [expr {-$side + 0.45}] [expr {-$side + $pitch}]]
    port_label VSSF m6 [mim_box [expr {$width + $far}] 0]
    port_label VSSF m4 [list [expr {$width + $far}] 0 [expr {$width + $far + 0.45}] $pitch]
    port_label VSSF m6 [mim_box 0 [expr {$height + $far}]]
    port_label VSSF m4 [list 0 [expr {$height + $far}] 0.45 [expr {$height + $far + $pitch}]]
}
