namespace eval gledac::cells {
    namespace export unit dummy bridge abutment

    # site geometry in um, lower left corner of the site at 0 0
    variable site [dict create \
        pitch_x     2.80 \
        pitch_y     3.05 \
        mim         1.15 \
        island_x0   0.225 \
        island_y0   0.575 \
        tab         {1.250 0.115 1.550 0.575} \
        via4        {1.300 0.160 1.500 0.360} \
        pad4        {1.255 0.115 1.545 0.765} \
        via3        {1.300 0.520 1.500 0.720} \
        pad3        {1.255 0.475 1.545 0.975} \
        frame_side  0.40 \
        frame_low   0.75 \
        frame_high  0.35 \
        hole        {1.015 0.000 1.785 1.005} \
        notch_depth 0.125 \
    ]

    # edge strap that ties the dummy top plates to VSS
    variable strap [dict create \
        m6_width    1.40 \
        m5          {-1.02 -0.20} \
        via5        {-0.92 -0.30} \
        via5_pitch  1.525 \
        via4_x      {-0.80 -0.60} \
    ]
}

proc gledac::cells::rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

proc gledac::cells::erase_rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $type
}

proc gledac::cells::shifted {coords dx dy} {
    lassign $coords x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc gledac::cells::port_label {name type coords} {
    lassign $coords x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $type
    port make
}

proc gledac::cells::mim_box {dx dy} {
    variable site
    set x0 [expr {([dict get $site pitch_x] - [dict get $site mim]) / 2.0}]
    set y0 [expr {[dict get $site island_y0] + 0.6}]
    set size [dict get $site mim]
    return [list [expr {$dx + $x0}] [expr {$dy + $y0}] \
                [expr {$dx + $x0 + $size}] [expr {$dy + $y0 + $size}]]
}

# Metal4 frame under the gaps between islands
proc gledac::cells::frame {dx dy} {
    variable site
    dict with site {}
    rect m4 $dx $dy [expr {$dx + $pitch_x}] [expr {$dy + $frame_low}]
    rect m4 $dx [expr {$dy + $pitch_y - $frame_high}] [expr {$dx + $pitch_x}] [expr {$dy + $pitch_y}]
    rect m4 $dx $dy [expr {$dx + $frame_side}] [expr {$dy + $pitch_y}]
    rect m4 [expr {$dx + $pitch_x - $frame_side}] $dy [expr {$dx + $pitch_x}] [expr {$dy + $pitch_y}]
}

# hole in the frame around a bottom-plate stack, reaching into the
# top bar of the site below
proc gledac::cells::frame_hole {dx dy} {
    variable site
    lassign [dict get $site hole] x0 y0 x1 y1
    set y0 [expr {$y0 - [dict get $site notch_depth]}]
    erase_rect m4 {*}[shifted [list $x0 $y0 $x1 $y1] $dx $dy]
}

# Metal5 island with its via4 tab, and the MIM on it
proc gledac::cells::island {dx dy} {
    variable site
    dict with site {}
    rect m5 [expr {$dx + $island_x0}] [expr {$dy + $island_y0}] \
        [expr {$dx + $pitch_x - $island_x0}] [expr {$dy + $island_y0 + 2 * 0.6 + $mim}]
    rect m5 {*}[shifted $tab $dx $dy]
    rect v4 {*}[shifted $via4 $dx $dy]
    set box [mim_box $dx $dy]
    rect mimcap {*}$box
    rect mimcc {*}$box
}

# bottom-plate stack from the via4 down to a Metal3 pad
proc gledac::cells::stack {dx dy} {
    variable site
    rect m4 {*}[shifted [dict get $site pad4] $dx $dy]
    rect m3 {*}[shifted [dict get $site pad3] $dx $dy]
    rect v3 {*}[shifted [dict get $site via3] $dx $dy]
}

# one site: kind unit, bridge or dummy
proc gledac::cells::site {kind dx dy} {
    switch -- $kind {
        unit - bridge {
            island $dx $dy
            stack $dx $dy
        }
        dummy {
            island $dx $dy
        }
    }
}

# TopMetal1 of one site. A side facing a site of another top-plate
# net is pulled back to the MIM contact, and a corner facing one
# diagonally is cut, so that facing landings keep TM1.b.
proc gledac::cells::top_metal {dx dy sides corners} {
    variable site
    dict with site {}
    lassign [mim_box 0 0] cx0 cy0 cx1 cy1
    set x0 [expr {[dict get $sides left]   ? $cx0 : 0.0}]
    set x1 [expr {[dict get $sides right]  ? $cx1 : $pitch_x}]
    set y0 [expr {[dict get $sides bottom] ? $cy0 : 0.0}]
    set y1 [expr {[dict get $sides top]    ? $cy1 : $pitch_y}]
    rect m6 [expr {$dx + $x0}] [expr {$dy + $y0}] [expr {$dx + $x1}] [expr {$dy + $y1}]

    foreach corner $corners {
        switch -- $corner {
            bottom_left  { set cut [list 0.0 0.0 $cx0 $cy0] }
            bottom_right { set cut [list $cx1 0.0 $pitch_x $cy0] }
            top_left     { set cut [list 0.0 $cy1 $cx0 $pitch_y] }
            top_right    { set cut [list $cx1 $cy1 $pitch_x $pitch_y] }
        }
        erase_rect m6 {*}[shifted $cut $dx $dy]
    }
}

# Draw a grid of sites. Rows run bottom to top; each entry is
# {kind net}, net being the top-plate net. Outside the grid counts
# as the same net, so a lone cell keeps its full sheet.
proc gledac::cells::grid {rows} {
    variable site
    set pitch_x [dict get $site pitch_x]
    set pitch_y [dict get $site pitch_y]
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
            if {$kind ni {unit bridge dummy}} {
                error "unknown site kind \"$kind\""
            }
            dict set net_at $c,$r $net
            frame [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
        }
    }
    for {set r 0} {$r < $height} {incr r} {
        for {set c 0} {$c < $width} {incr c} {
            if {[lindex $rows $r $c 0] ne "dummy"} {
                frame_hole [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
            }
        }
    }

    for {set r 0} {$r < $height} {incr r} {
        for {set c 0} {$c < $width} {incr c} {
            lassign [lindex $rows $r $c] kind net
            set dx [expr {$c * $pitch_x}]
            set dy [expr {$r * $pitch_y}]
            site $kind $dx $dy

            set sides [dict create]
            foreach {side oc or} {left -1 0 right 1 0 bottom 0 -1 top 0 1} {
                set key [expr {$c + $oc}],[expr {$r + $or}]
                dict set sides $side [expr {[dict exists $net_at $key] && [dict get $net_at $key] ne $net}]
            }
            if {([dict get $sides left] && [dict get $sides right]) ||
                ([dict get $sides bottom] && [dict get $sides top])} {
                error "site $c,$r on $net is one site wide between other top-plate nets; TM1.a needs two"
            }
            set corners {}
            foreach {corner oc or} {bottom_left -1 -1 bottom_right 1 -1 top_left -1 1 top_right 1 1} {
                set key [expr {$c + $oc}],[expr {$r + $or}]
                if {[dict exists $net_at $key] && [dict get $net_at $key] ne $net} {
                    lappend corners $corner
                }
            }
            top_metal $dx $dy $sides $corners
        }
    }
}

# Metal3 that joins the bottom-plate pads of a block of sites
proc gledac::cells::join_pads {c0 r0 c1 r1} {
    variable site
    set pitch_x [dict get $site pitch_x]
    set pitch_y [dict get $site pitch_y]
    lassign [dict get $site pad3] px0 py0 px1 py1
    for {set c $c0} {$c <= $c1} {incr c} {
        set dx [expr {$c * $pitch_x}]
        rect m3 [expr {$dx + $px0}] [expr {$r0 * $pitch_y + $py0}] \
            [expr {$dx + $px1}] [expr {$r1 * $pitch_y + $py1}]
    }
    rect m3 [expr {$c0 * $pitch_x + $px0}] [expr {$r0 * $pitch_y + $py0}] \
        [expr {$c1 * $pitch_x + $px1}] [expr {$r0 * $pitch_y + $py1}]
}

# strap on the left edge of a grid: the TopMetal1 of the dummy ring
# goes down to Metal5 and the Metal4 frame outside the MIM contacts,
# because no TopVia1 keeps 1.117 um from a MIM contact inside the grid
proc gledac::cells::left_strap {rows} {
    variable site
    variable strap
    dict with strap {}
    set top [expr {$rows * [dict get $site pitch_y]}]
    lassign $m5 mx0 mx1
    lassign $via5 vx0 vx1
    lassign $via4_x wx0 wx1

    rect m6 [expr {-$m6_width}] 0 0 $top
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
    grid $rows
    variable site
    dict with site {}
    port_label $top m6 [mim_box 0 0]
    if {$bottom ne ""} {
        port_label $bottom m3 $pad3
    }
    port_label VSS m4 [list 0 0 $frame_side $pitch_y]
}

proc gledac::cells::unit {} {
    leaf {{{unit TOP}}} TOP BOT
}

proc gledac::cells::dummy {} {
    leaf {{{dummy VSS}}} VSS ""
}

proc gledac::cells::bridge {} {
    join_pads 0 0 1 1
    leaf {
        {{bridge LTOP} {bridge LTOP}}
        {{bridge LTOP} {bridge LTOP}}
    } LTOP TOP
}

# 3 by 3 units on TOP, a bridge unit on LTOP, and a dummy ring two
# sites wide around both
proc gledac::cells::abutment {} {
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
    grid $rows
    join_pads 7 2 8 3
    left_strap 7

    variable site
    dict with site {}
    set index 0
    for {set r 2} {$r <= 4} {incr r} {
        for {set c 2} {$c <= 4} {incr c} {
            incr index
            port_label B$index m3 [shifted $pad3 [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]]
        }
    }
    port_label TOP m6 [mim_box [expr {3 * $pitch_x}] [expr {3 * $pitch_y}]]
    port_label LTOP m6 [mim_box [expr {7 * $pitch_x}] [expr {2 * $pitch_y}]]
    port_label TOP m3 [shifted $pad3 [expr {7 * $pitch_x}] [expr {2 * $pitch_y}]]
    port_label VSS m6 [list -1.0 1.0 -0.5 2.0]
}
