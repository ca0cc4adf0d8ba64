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
proc gledac::cells::top_metal {dx dy sides corners} {
    lappend ::calls [list top $dx $dy [dict filter $sides value 1] [lsort $corners]]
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
            set dx [expr {$c * $pitch_x}]
            set dy [expr {$r * $pitch_y}]
            if {$part eq "mim"} {
                set place [gledac::cells::mim_box $dx $dy]
            } else {
                set place [gledac::cells::shifted $pad3 $dx $dy]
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
test cells-1.1 {the MIM is 1.15 um square, centred, with 0.6 um of Metal5 around it} -body {
    dict with gledac::cells::site {}
    lassign [gledac::cells::mim_box 0 0] x0 y0 x1 y1
    list [format %.3f [expr {$x1 - $x0}]] [format %.3f [expr {$y1 - $y0}]] \
        [format %.3f [expr {$x0 - $island_x0}]] \
        [format %.3f [expr {$pitch_x - $island_x0 - $x1}]] \
        [format %.3f [expr {$y0 - $island_y0}]] \
        [format %.3f [expr {$island_y0 + 2 * 0.6 + $mim - $y1}]]
} -result {1.150 1.150 0.600 0.600 0.600 0.600}

test cells-1.2 {a landing pulled to the MIM keeps 1.64 um from its neighbour's} -body {
    dict with gledac::cells::site {}
    lassign [gledac::cells::mim_box 0 0] x0 y0 x1 y1
    list [expr {$pitch_x - ($x1 - $x0) >= 1.64}] [expr {$pitch_y - ($y1 - $y0) >= 1.64}]
} -result {1 1}

test cells-1.3 {Metal5 islands of neighbouring sites keep 0.24 um, tab included} -body {
    dict with gledac::cells::site {}
    set island_top [expr {$island_y0 + 2 * 0.6 + $mim}]
    list [format %.3f [expr {2 * $island_x0}]] \
        [format %.3f [expr {$pitch_y + [lindex $tab 1] - $island_top}]]
} -result {0.450 0.240}

# neighbours
test cells-2.1 {a lone site keeps its whole sheet} -body {
    pulled {{{unit TOP}}}
} -result {{0 0 {} {}}}

test cells-2.2 {a unit left of a dummy: both facing sides are pulled} -body {
    pulled {{{unit TOP} {unit TOP} {dummy VSS} {dummy VSS}}}
} -result {{0 0 {} {}} {2.8 0 right {}} {5.6 0 left {}} {8.4 0 {} {}}}

test cells-2.3 {a dummy left of a unit: both facing sides are pulled} -body {
    pulled {{{dummy VSS} {dummy VSS} {unit TOP} {unit TOP}}}
} -result {{0 0 {} {}} {2.8 0 right {}} {5.6 0 left {}} {8.4 0 {} {}}}

test cells-2.4 {rows: a bridge unit below a unit and above it} -body {
    list [pulled {{{bridge LTOP}} {{bridge LTOP}} {{unit TOP}} {{unit TOP}}}] \
        [pulled {{{unit TOP}} {{unit TOP}} {{bridge LTOP}} {{bridge LTOP}}}]
} -result {{{0 0 {} {}} {0 3.05 top {}} {0 6.1 bottom {}} {0 9.15 {} {}}} {{0 0 {} {}} {0 3.05 top {}} {0 6.1 bottom {}} {0 9.15 {} {}}}}

test cells-2.5 {a net met only diagonally gets its corner cut} -body {
    pulled {
        {{unit TOP} {unit TOP} {unit TOP} {unit TOP}}
        {{unit TOP} {unit TOP} {unit TOP} {unit TOP}}
        {{unit TOP} {unit TOP} {dummy VSS} {dummy VSS}}
        {{unit TOP} {unit TOP} {dummy VSS} {dummy VSS}}
    }
} -match glob -result {* {2.8 3.05 {} top_right} *}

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

# refused grids
test cells-3.1 {a site one wide between two other nets is refused} -body {
    gledac::cells::grid {{{dummy VSS} {dummy VSS} {unit TOP} {dummy VSS} {dummy VSS}}}
} -returnCodes error -result {site 2,0 on TOP is one site wide between other top-plate nets; TM1.a needs two}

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
        set c [expr {$dx / $pitch_x}]
        set r [expr {$dy / $pitch_y}]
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
        set pad [gledac::cells::shifted $pad3 [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]]
        foreach join $joins {
            if {[inside $pad $join]} {
                lappend covered [lindex $place 1]
                break
            }
        }
    }
    list [lsort $places] [lsort $ports] [lsort $covered] [pieces $joins]
} -result {{{bridge 0,0} {bridge 0,1} {bridge 1,0} {bridge 1,1}} {{LTOP m6 mim 0,0} {TOP m3 pad 0,0} {VSS m4}} {0,0 0,1 1,0 1,1} 1}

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
} -result {1 {draw.tcl: cdac_spare: no cell "cdac_spare" (cells: cdac_unit cdac_dummy cdac_bridge cdac_abut and cdac_swN, N fingers)} {}}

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
