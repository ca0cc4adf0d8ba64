package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Magic's painting commands do nothing here; the grid's decisions are
# read from the calls it makes
foreach command {box paint erase label port} {
    proc ::$command {args} {}
}
source [file join $root cells capcells.tcl]

set calls {}
proc gledac::cells::top_metal {dx dy sides corners reach} {
    lappend ::calls [list top $dx $dy [dict filter $sides value 1] [lsort $corners] $reach]
}
proc gledac::cells::site {kind dx dy} {
    lappend ::calls [list site $kind $dx $dy]
}
proc gledac::cells::rect {type x0 y0 x1 y1} {
    lappend ::calls [list rect $type $x0 $y0 $x1 $y1]
}
proc gledac::cells::erase_rect {type x0 y0 x1 y1} {
    lappend ::calls [list erase $type $x0 $y0 $x1 $y1]
}
proc gledac::cells::port_label {name type coords} {
    lappend ::calls [list port $name $type {*}$coords]
}

# run the grid and return the calls of one kind
proc drawn {what rows} {
    set ::calls {}
    gledac::cells::grid $rows
    lsearch -all -inline -index 0 $::calls $what
}

proc pulled {rows} {
    lmap call [drawn top $rows] {
        lassign $call - dx dy sides corners
        list [format %g $dx] [format %g $dy] [dict keys $sides] $corners
    }
}

proc reaches {rows} {
    lmap call [drawn top $rows] {
        lmap value [lindex $call 5] {format %g $value}
    }
}

proc kinds {rows} {
    set counts [dict create]
    foreach call [drawn site $rows] {
        dict incr counts [lindex $call 1]
    }
    return [lsort -stride 2 $counts]
}

# the site whose MIM or Metal3 pad is the box, or none
proc site_of {part box} {
    dict with gledac::cells::site {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set dx [expr {$c * $pitch}]
            set dy [expr {$r * $pitch}]
            if {$part eq "mim"} {
                set place [gledac::cells::mim_box $dx $dy]
            } else {
                set place [gledac::cells::shifted $pad $dx $dy]
            }
            if {[lmap v $place {format %.3f $v}] eq [lmap v $box {format %.3f $v}]} {
                return $c,$r
            }
        }
    }
    return none
}

proc inside {inner outer} {
    lassign $inner x0 y0 x1 y1
    lassign $outer u0 v0 u1 v1
    expr {$x0 >= $u0 - 1e-9 && $y0 >= $v0 - 1e-9 && $x1 <= $u1 + 1e-9 && $y1 <= $v1 + 1e-9}
}

proc touching {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    expr {$x0 <= $u1 + 1e-9 && $u0 <= $x1 + 1e-9 && $y0 <= $v1 + 1e-9 && $v0 <= $y1 + 1e-9}
}

# number of separate pieces that touching boxes form
proc pieces {boxes} {
    set left $boxes
    set count 0
    while {[llength $left]} {
        incr count
        set reached [list [lindex $left 0]]
        set left [lrange $left 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach box $left {
                set joined 0
                foreach other $reached {
                    if {[touching $box $other]} {
                        set joined 1
                        break
                    }
                }
                if {$joined} {
                    lappend reached $box
                    set grown 1
                } else {
                    lappend rest $box
                }
            }
            set left $rest
        }
    }
    return $count
}

# site geometry against the kit's rules
test cells-1.1 {the MIM is 1.15 um square, centred, with 0.6 um of Metal5 around it (MIM.c)} -body {
    dict with gledac::cells::site {}
    lassign [gledac::cells::mim_box 0 0] x0 y0 x1 y1
    list [format %.3f [expr {$x1 - $x0}]] [format %.3f [expr {$y1 - $y0}]] \
        [format %.3f [expr {$x0 - $island}]] [format %.3f [expr {$pitch - $island - $x1}]] \
        [format %.3f [expr {$y0 - $island}]] [format %.3f [expr {$pitch - $island - $y1}]]
} -result {1.150 1.150 0.600 0.600 0.600 0.600}

test cells-1.2 {pitch and step: islands 0.24 um apart (M5.e), landings around a centred 0.42 um Vmim keep 0.42 um (TV1.d) and 1.64 um apart (TM1.b)} -body {
    dict with gledac::cells::site {}
    lassign [gledac::cells::mim_box 0 0] x0 y0 x1 y1
    set vmim0 [expr {($x0 + $x1) / 2.0 - 0.21}]
    set landing0 [expr {$x0 - $landing}]
    set landing1 [expr {$x1 + $landing}]
    list $pitch $step [format %.3f [expr {$pitch - ($pitch - 2 * $island)}]] \
        [format %.3f [expr {$vmim0 - $landing0}]] \
        [format %.3f [expr {$step + $landing0 - $landing1}]]
} -result {2.59 2.9 0.240 0.420 1.640}

test cells-1.3 {the bottom-plate stack lies under the MIM, its Metal4 pad at least 0.24 um from the frame} -body {
    dict with gledac::cells::site {}
    set mim [gledac::cells::mim_box 0 0]
    lassign $pad px0 py0 px1 py1
    list [inside $pad $mim] [inside $via4 $pad] [inside $via3 $pad] \
        [expr {min($px0, $py0) - $frame >= 0.24 && $pitch - $frame - max($px1, $py1) >= 0.24}]
} -result {1 1 1 1}

test cells-1.4 {columns step 2.59 um within a net and 2.90 um where it changes} -body {
    gledac::cells::offsets {0 1 0 1 1}
} -result {0.0 2.59 5.49 8.08 10.98 13.88}

# neighbours
test cells-2.1 {a lone site keeps its whole sheet} -body {
    pulled {{{unit TOP}}}
} -result {{0 0 {} {}}}

test cells-2.2 {a unit left of a dummy: both facing sides are pulled} -body {
    pulled {{{unit TOP} {unit TOP} {dummy VSS} {dummy VSS}}}
} -result {{0 0 {} {}} {2.59 0 right {}} {5.49 0 left {}} {8.08 0 {} {}}}

test cells-2.3 {a dummy left of a unit: both facing sides are pulled} -body {
    pulled {{{dummy VSS} {dummy VSS} {unit TOP} {unit TOP}}}
} -result {{0 0 {} {}} {2.59 0 right {}} {5.49 0 left {}} {8.08 0 {} {}}}

test cells-2.4 {rows: a bridge unit below a unit and above it} -body {
    list [pulled {{{bridge LTOP}} {{bridge LTOP}} {{unit TOP}} {{unit TOP}}}] \
        [pulled {{{unit TOP}} {{unit TOP}} {{bridge LTOP}} {{bridge LTOP}}}]
} -result {{{0 0 {} {}} {0 2.59 top {}} {0 5.49 bottom {}} {0 8.08 {} {}}} {{0 0 {} {}} {0 2.59 top {}} {0 5.49 bottom {}} {0 8.08 {} {}}}}

test cells-2.5 {a net met only diagonally gets its corner cut} -body {
    pulled {
        {{unit TOP} {unit TOP} {unit TOP} {unit TOP}}
        {{unit TOP} {unit TOP} {unit TOP} {unit TOP}}
        {{unit TOP} {unit TOP} {dummy VSS} {dummy VSS}}
        {{unit TOP} {unit TOP} {dummy VSS} {dummy VSS}}
    }
} -match glob -result {* {2.59 2.59 {} top_right} *}

test cells-2.6 {a corner is not cut where the same net lies diagonally} -body {
    lindex [pulled {
        {{unit TOP} {unit TOP}}
        {{unit TOP} {unit TOP}}
    }] 0
} -result {0 0 {} {}}

test cells-2.7 {the cut corner faces the dummy block in each of the four quadrants} -body {
    set found {}
    foreach {c0 r0 c r} {0 0 2 2  2 0 1 2  0 2 2 1  2 2 1 1} {
        set rows {}
        for {set row 0} {$row < 4} {incr row} {
            set line {}
            for {set column 0} {$column < 4} {incr column} {
                if {$column - $c0 in {0 1} && $row - $r0 in {0 1}} {
                    lappend line {dummy VSS}
                } else {
                    lappend line {unit TOP}
                }
            }
            lappend rows $line
        }
        lappend found [lrange [lindex [pulled $rows] [expr {$r * 4 + $c}]] 2 3]
    }
    set found
} -result {{{} bottom_left} {{} bottom_right} {{} top_left} {{} top_right}}

test cells-2.8 {a sheet crosses a wider step by reaching half of it from each side, none at the grid edge} -body {
    reaches {
        {{unit TOP} {unit TOP} {unit TOP}}
        {{unit TOP} {unit TOP} {dummy VSS}}
        {{unit TOP} {unit TOP} {dummy VSS}}
    }
} -result {{0 0 0 0.155} {0 0.155 0 0.155} {0.155 0 0 0.155} {0 0 0.155 0} {0 0.155 0.155 0} {0.155 0 0.155 0} {0 0 0 0} {0 0.155 0 0} {0.155 0 0 0}}

# refused grids
test cells-3.1 {a site one wide between two other nets is refused} -body {
    gledac::cells::grid {{{dummy VSS} {dummy VSS} {unit TOP} {dummy VSS} {dummy VSS}}}
} -returnCodes error -result {site 2,0 on TOP is one site wide between other top-plate nets; its landing of 1.260 um is narrower than TM1.a (1.64 um)}

test cells-3.2 {the same in a column} -body {
    gledac::cells::grid {{{dummy VSS}} {{unit TOP}} {{dummy VSS}}}
} -returnCodes error -match glob -result {site 0,1 on TOP is one site wide*}

test cells-3.3 {a site two wide between other nets is drawn} -body {
    llength [drawn top {{{dummy VSS} {unit TOP} {unit TOP} {dummy VSS}}}]
} -result 4

test cells-3.4 {an unknown site kind is refused} -body {
    gledac::cells::grid {{{unit TOP} {spare TOP}}}
} -returnCodes error -result {unknown site kind "spare"}

test cells-3.5 {rows of unequal length are refused} -body {
    gledac::cells::grid {{{unit TOP} {unit TOP}} {{unit TOP}}}
} -returnCodes error -result {grid rows differ in length}

# cells
test cells-4.1 {the abutment cell holds 9 units, a bridge unit of 4 MIMs and 64 dummies} -body {
    set ::calls {}
    gledac::cells::abutment
    set counts [dict create]
    foreach call [lsearch -all -inline -index 0 $::calls site] {
        dict incr counts [lindex $call 1]
    }
    lsort -stride 2 $counts
} -result {bridge 4 dummy 64 unit 9}

test cells-4.2 {the bridge cell is a 2 by 2 block of bridge sites, LTOP on a MIM, TOP on a pad and the pads joined on Metal3} -body {
    set ::calls {}
    gledac::cells::bridge
    dict with gledac::cells::site {}

    # sites by column and row
    set places {}
    foreach call [lsearch -all -inline -index 0 $::calls site] {
        lassign $call - kind dx dy
        set c [expr {$dx / $pitch}]
        set r [expr {$dy / $pitch}]
        if {abs($c - round($c)) > 1e-9 || abs($r - round($r)) > 1e-9} {
            lappend places [list $kind off $dx $dy]
        } else {
            lappend places [list $kind [expr {round($c)}],[expr {round($r)}]]
        }
    }

    # ports and their sites
    set ports {}
    foreach call [lsearch -all -inline -index 0 $::calls port] {
        lassign $call - name type
        switch -- $type {
            m6 { lappend ports [list $name $type mim [site_of mim [lrange $call 3 end]]] }
            m3 { lappend ports [list $name $type pad [site_of pad [lrange $call 3 end]]] }
            default { lappend ports [list $name $type] }
        }
    }

    # pads under the Metal3 join
    set joins [lmap call [lsearch -all -inline -index 0 $::calls rect] {
        if {[lindex $call 1] ne "m3"} continue
        lrange $call 2 end
    }]
    set covered {}
    foreach place $places {
        if {[lindex $place 1] eq "off"} {
            continue
        }
        lassign [split [lindex $place 1] ,] c r
        set box [gledac::cells::shifted $pad [expr {$c * $pitch}] [expr {$r * $pitch}]]
        foreach join $joins {
            if {[inside $box $join]} {
                lappend covered [lindex $place 1]
                break
            }
        }
    }
    list [lsort $places] [lsort $ports] [lsort $covered] [pieces $joins]
} -result {{{bridge 0,0} {bridge 0,1} {bridge 1,0} {bridge 1,1}} {{LTOP m6 mim 0,0} {TOP m3 pad 0,0} {VSS m4}} {0,0 0,1 1,0 1,1} 1}

test cells-4.3 {the edge cell holds a bridge unit, 20 units on LTOP and 24 dummies, with L1 beside the bridge and L2 behind a Cx unit} -body {
    set ::calls {}
    gledac::cells::edge
    set counts [dict create]
    foreach call [lsearch -all -inline -index 0 $::calls site] {
        dict incr counts [lindex $call 1]
    }
    dict with gledac::cells::site {}
    set ports [dict create]
    foreach call [lsearch -all -inline -index 0 $::calls port] {
        lassign $call - name type
        if {$name in {L1 L2 TOP}} {
            dict set ports $name [site_of pad [lrange $call 3 end]]
        }
    }
    list [lsort -stride 2 $counts] [dict get $ports TOP] [dict get $ports L1] [dict get $ports L2]
} -result {{bridge 4 dummy 24 unit 20} 1,1 0,1 none}

# the drawing script run by Magic
source [file join $root tests helpers.tcl]

# exit code of the drawing script and the last line it wrote to stderr
proc magic {cell} {
    global root env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(CELL) $cell
    lassign [execute magic -dnull -noconsole -rcfile $rc [file join $root cells draw.tcl] < /dev/null] \
        status output errors
    unset env(CELL)
    list $status [lindex [split [string trim $errors] \n] end]
}

test cells-5.1 {Magic refuses a cell that the scripts do not draw} -setup {
    set directory [makeDirectory draw]
    set here [pwd]
    cd $directory
} -body {
    list {*}[magic cdac_spare] [glob -nocomplain -directory $directory *]
} -cleanup {
    cd $here
    removeDirectory draw
} -result {1 {draw.tcl: cdac_spare: no cell "cdac_spare" (cells: cdac_unit cdac_dummy cdac_bridge cdac_abut cdac_edge and cdac_swN, N fingers)} {}}

test cells-5.2 {Magic draws the unit cell and writes its views} -setup {
    set directory [makeDirectory draw]
    set here [pwd]
    cd $directory
} -body {
    lassign [magic cdac_unit] status
    list $status [file exists build/gds/cdac_unit.gds] [file exists build/mag/cdac_unit.mag]
} -cleanup {
    cd $here
    removeDirectory draw
} -result {0 1 1}

test cells-5.3 {Magic refuses a switch of no fingers and writes nothing} -setup {
    set directory [makeDirectory draw]
    set here [pwd]
    cd $directory
} -body {
    list {*}[magic cdac_sw0] [glob -nocomplain -directory $directory/build/gds *]
} -cleanup {
    cd $here
    removeDirectory draw
} -result {1 {draw.tcl: cdac_sw0: finger count "0" is not a whole number of at least 1} {}}

cleanupTests
