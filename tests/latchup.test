package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root rules latchup.py]

source [file join $root tests helpers.tcl]

# the cases, written afresh by their generator
set cases [makeDirectory latchup_cases]
lassign [execute klayout -b -r [file join $root tests cases latchup.py] -rd out=$cases] status output errors
if {$status != 0} {
    error "the generator of the latch-up cases stopped with status $status: $errors"
}

proc case {name} {
    file join $::cases $name.gds
}

# the lines of a report as violations (distance and box), the farthest
# distance with the box of its N+ area, the count and the lines of no
# known form
proc read_report {output} {
    set found {}
    set farthest none
    set area none
    set count none
    set others {}
    foreach line [split $output \n] {
        if {[regexp {^violation: LU\.b, N\+ active (\S+) um from the nearest substrate tie \(most 20 um\), box (\S+ \S+ \S+ \S+) um$} $line -> distance box]} {
            lappend found [list $distance $box]
        } elseif {[regexp {^LUB_FARTHEST_UM = ([0-9.]+), N\+ area box (\S+ \S+ \S+ \S+) um$} $line -> farthest area]} {
        } elseif {[regexp {^VIOLATIONS = ([0-9]+)$} $line -> count]} {
        } elseif {$line ne ""} {
            lappend others $line
        }
    }
    dict create found $found farthest $farthest area $area count $count others $others
}

# the script alone on a layout
proc measure {path args} {
    lassign [execute klayout -b -r $::script -rd gds=$path {*}$args] status output errors
    dict merge [read_report $output] [dict create status $status errors $errors]
}

# a run of gledac rules
proc check {args} {
    lassign [run rules {*}$args] status output errors
    dict merge [read_report $output] [dict create status $status output $output errors $errors]
}

proc pick {run args} {
    lmap key $args {dict get $run $key}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a stand-in klayout that runs the given shell lines with report set to
# the path of the report and script to the name of the check
proc fake {name body} {
    set directory [makeDirectory $name]
    set path [makeFile "#!/bin/sh
for argument in \"\$@\"; do
    case \$argument in
        report=*) report=\${argument#report=} ;;
        *.py) script=\${argument##*/} ;;
    esac
done
$body
" klayout $directory]
    file attributes $path -permissions 0755
    return $directory
}

proc with_path {path script} {
    global env
    set saved $env(PATH)
    set env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        set env(PATH) $saved
    }
}

# the limit of 20 um
test latchup-1.1 {an N+ area whose far edge lies 20.05 um from the tie fails, beyond 21 um of x} -body {
    pick [measure [case far_20050]] status found farthest count errors
} -result {1 {{20.05 {21 0 21.05 1}}} 20.05 1 {}}

test latchup-1.2 {an N+ area whose far edge lies exactly 20 um from the tie passes} -body {
    pick [measure [case far_20000]] status found farthest area count errors
} -result {0 {} 20 {20 0 21 1} 0 {}}

test latchup-1.3 {20.001 um, one grid step past, fails} -body {
    pick [measure [case far_20001]] status found farthest count
} -result {1 {{20.001 {21 0 21.001 1}}} 20.001 1}

test latchup-1.4 {the distance is Euclidean: a corner 15 um right of and 15 um above the tie's lies 21.213 um away and fails} -body {
    set run [measure [case diagonal]]
    list {*}[pick $run status count] [near [dict get $run farthest] [expr {hypot(15, 15)}] 0.0015] \
        [lindex [dict get $run found] 0 1]
} -result {1 1 1 {15 15 16 16}}

test latchup-1.5 {every line of the report is a violation, the farthest distance or the count, the count last} -body {
    lassign [execute klayout -b -r $script -rd gds=[case strip]] status output
    list [lindex [split $output \n] end] [dict get [read_report $output] others]
} -result {{VIOLATIONS = 1} {}}

# every part of an area
test latchup-2.1 {a strip from 5 to 25 um of the tie fails at its far end alone, 25 um away} -body {
    pick [measure [case strip]] status found farthest area
} -result {1 {{25 {21 0 26 1}}} 25 {6 0 26 1}}

# the farthest area
test latchup-3.1 {areas 8 um left and 15 um right of the tie: the right one is the farthest, drawn first or last} -body {
    list [pick [measure [case far_right]] status farthest area] \
        [pick [measure [case far_right_drawn_first]] status farthest area]
} -result {{0 15 {15 0 16 1}} {0 15 {15 0 16 1}}}

test latchup-3.2 {areas 15 um left and 8 um right of the tie: the left one is the farthest, drawn first or last} -body {
    list [pick [measure [case far_left]] status farthest area] \
        [pick [measure [case far_left_drawn_first]] status farthest area]
} -result {{0 15 {-15 0 -14 1}} {0 15 {-15 0 -14 1}}}

# the nearest tie
test latchup-4.1 {an area 15 um from one tie and 30 um from another is 15 um away, with the near tie on either side} -body {
    list [pick [measure [case near_tie_left]] status found farthest area] \
        [pick [measure [case near_tie_right]] status found farthest area]
} -result {{0 {} 15 {15 0 16 1}} {0 {} 15 {-16 0 -15 1}}}

# what is judged and what is a tie
test latchup-5.1 {N+ active inside NWell is not judged: an area 50 um away in NWell, the farthest is the one 10 um away} -body {
    pick [measure [case in_nwell]] status found farthest area
} -result {0 {} 10 {10 0 11 1}}

test latchup-5.2 {P+ active inside NWell is no tie: the area 3 um from it is 30 um from the tie and fails} -body {
    pick [measure [case pplus_in_nwell]] status found farthest
} -result {1 {{30 {30 0 31 1}}} 30}

test latchup-5.3 {cells placed in the top cell are measured flat: areas at 10 and 22 um, the one at 22 um fails} -body {
    pick [measure [case hierarchy]] status found farthest
} -result {1 {{22 {22 0 23 1}}} 22}

test latchup-5.4 {-rd top picks the cell: clean passes at 9 um, failing fails at 24 um} -body {
    list [pick [measure [case two_tops] -rd top=clean] status farthest] \
        [pick [measure [case two_tops] -rd top=failing] status found]
} -result {{0 9} {1 {{24 {24 0 25 1}}}}}

# layouts the check cannot measure
test latchup-6.1 {a garbled GDS file stops the check with exit 2} -body {
    pick [measure [case garbled]] status count errors
} -result {2 none {latchup: cannot read /*/garbled.gds as GDS: *}} -match glob

test latchup-6.2 {a cell with GatPoly, pSD and NWell but no Activ stops the check} -body {
    pick [measure [case no_activ]] status count errors
} -result {2 none {latchup: no Activ (1/0) in cell no_activ of /*/no_activ.gds, though it holds GatPoly (5/0), pSD (14/0), NWell (31/0)}} -match glob

test latchup-6.3 {a cell of metal alone stops the check} -body {
    pick [measure [case metal_only]] status count errors
} -result {2 none {latchup: no Activ (1/0) in cell metal_only of /*/metal_only.gds, so there is no N+ active to measure}} -match glob

test latchup-6.4 {with frontend=optional a cell of metal alone is reported as not measured} -body {
    execute klayout -b -r $script -rd gds=[case metal_only] -rd frontend=optional
} -result {0 {LUB_FARTHEST_UM = none, no front-end layer in cell metal_only
VIOLATIONS = 0} {}}

test latchup-6.5 {frontend=optional still stops on a cell with GatPoly and no Activ} -body {
    pick [measure [case no_activ] -rd frontend=optional] status errors
} -result {2 {latchup: no Activ (1/0) in cell no_activ of *}} -match glob

test latchup-6.6 {N+ active without any substrate tie stops the check} -body {
    pick [measure [case no_tie]] status count errors
} -result {2 none {latchup: no substrate tie (Activ under pSD outside NWell and PWell.block) in cell no_tie of /*/no_tie.gds, so no distance can be measured for the N+ active within 0 0 1 1 um}} -match glob

test latchup-6.7 {a tie without N+ active stops the check} -body {
    pick [measure [case no_nplus]] status count errors
} -result {2 none {latchup: no N+ active (Activ not under pSD or nSD.block) outside NWell and PWell.block in cell no_nplus of /*/no_nplus.gds, so there is nothing to measure}} -match glob

test latchup-6.8 {two top cells and no top cell named stops the check} -body {
    pick [measure [case two_tops]] status errors
} -result {2 {latchup: 2 top cells in /*/two_tops.gds (clean failing) and none is named}} -match glob

test latchup-6.9 {a missing GDS file stops the check} -body {
    pick [measure [file join $cases missing.gds]] status errors
} -result {2 {latchup: cannot read /*/missing.gds: No such file or directory}} -match glob

test latchup-6.10 {an unknown value of frontend stops the check} -body {
    pick [measure [case strip] -rd frontend=maybe] status errors
} -result {2 {latchup: frontend is optional or not given, got "maybe"}}

# gledac rules
test latchup-7.1 {gledac rules prints the LU.b violation, the farthest distance and the count, and exits 1} -body {
    pick [check [case strip]] status output errors
} -result {1 {violation: LU.b, N+ active 25 um from the nearest substrate tie (most 20 um), box 21 0 26 1 um
LUB_FARTHEST_UM = 25, N+ area box 6 0 26 1 um
VIOLATIONS = 1} {gledac: 1 LU.b violation in /*/strip.gds}} -match glob

test latchup-7.2 {gledac rules passes the area at exactly 20 um} -body {
    pick [check [case far_20000]] status output errors
} -result {0 {LUB_FARTHEST_UM = 20, N+ area box 20 0 21 1 um
VIOLATIONS = 0} {}}

test latchup-7.3 {gledac rules counts the violations of both checks together} -body {
    set run [check [case both]]
    list {*}[pick $run status count found errors] [llength [regexp -all -inline -line {^violation: Metal5 M5.e, .*$} [dict get $run output]]]
} -result {1 2 {{25 {21 0 26 1}}} {gledac: 1 wide-metal space violation and 1 LU.b violation in /*/both.gds} 1} -match glob

test latchup-7.4 {gledac rules checks a layout of metal alone for the metal rules alone} -body {
    pick [check [case metal_only]] status output errors
} -result {0 {VIOLATIONS = 0} {}}

test latchup-7.5 {gledac rules fails on a cell with GatPoly, pSD and NWell but no Activ} -body {
    pick [check [case no_activ]] status count errors
} -result {1 none {gledac: no Activ (1/0) in cell no_activ of /*/no_activ.gds, though it holds GatPoly (5/0), pSD (14/0), NWell (31/0)}} -match glob

test latchup-7.6 {gledac rules -top reaches the LU.b check} -body {
    pick [check [case two_tops] -top failing] status found errors
} -result {1 {{24 {24 0 25 1}}} {gledac: 1 LU.b violation in /*/two_tops.gds}} -match glob

test latchup-7.7 {gledac rules -help describes LU.b} -body {
    lassign [run rules -help] status output
    list $status [string match "*M5.e*TM2.bR*LU.b*20 um*LUB_FARTHEST_UM*VIOLATIONS = N*" $output]
} -result {0 1}

# reports that cannot be read, from a stand-in klayout
test latchup-8.1 {an LU.b report without the farthest distance is an error} -body {
    with_path [fake no_figure {echo "VIOLATIONS = 0" > "$report"; exit 0}]:$env(PATH) {
        set run [check [case strip]]
    }
    pick $run status errors
} -result {1 {gledac: the report of the LU.b check of /*/strip.gds has no LUB_FARTHEST_UM line before VIOLATIONS = N}} -match glob

test latchup-8.2 {an LU.b report with a violation in place of the farthest distance is an error} -body {
    with_path [fake no_figure_line {
        if [ "$script" = metal_space.py ]; then echo "VIOLATIONS = 0" > "$report"; exit 0; fi
        printf 'violation: LU.b, N+ active 25 um from the nearest substrate tie (most 20 um), box 21 0 26 1 um\nVIOLATIONS = 1\n' > "$report"; exit 1
    }]:$env(PATH) {
        set run [check [case strip]]
    }
    pick $run status errors
} -result {1 {gledac: the report of the LU.b check of /*/strip.gds does not give LUB_FARTHEST_UM = D before VIOLATIONS = N: "violation: LU.b, *"}} -match glob

test latchup-8.3 {an LU.b violation that the count leaves out is an error} -body {
    with_path [fake miscount {
        if [ "$script" = metal_space.py ]; then echo "VIOLATIONS = 0" > "$report"; exit 0; fi
        printf 'violation: LU.b, N+ active 25 um from the nearest substrate tie (most 20 um), box 21 0 26 1 um\nLUB_FARTHEST_UM = 25, N+ area box 6 0 26 1 um\nVIOLATIONS = 0\n' > "$report"; exit 0
    }]:$env(PATH) {
        set run [check [case strip]]
    }
    pick $run status count errors
} -result {1 none {gledac: the report of the LU.b check of /*/strip.gds lists 1 violations but ends with VIOLATIONS = 0}} -match glob

test latchup-8.4 {an LU.b check that stops after metal violations leaves them printed, without a count, and fails with its reason} -body {
    with_path [fake stops {
        if [ "$script" = metal_space.py ]; then printf 'violation: Metal5 M5.e, space 0.235 um (least 0.24 um) over a run of 2.35 um, box 2.35 5 2.585 7.35 um\nVIOLATIONS = 1\n' > "$report"; exit 1; fi
        echo "latchup: the check stopped: MemoryError: " >&2; exit 2
    }]:$env(PATH) {
        set run [check [case both]]
    }
    pick $run status output count errors
} -result {1 {violation: Metal5 M5.e, space 0.235 um (least 0.24 um) over a run of 2.35 um, box 2.35 5 2.585 7.35 um} none {gledac: the check stopped: MemoryError:}}

# the built cells
#
# By hand from cells/switch.tcl: the ptap strip runs at y 0.10 to 0.40
# from x 0.3 to 0.3 um short of the cell's right edge. The N+ active
# outside NWell (which starts at y 4.50) is the decoder's n row and the
# vss row at y 1.00 to 2.00 and the tgn row at y 3.14 to 4.14, all from
# x 0.85 to 0.85 um short of the right edge, so above the strip. The
# farthest N+ point is the top of the tgn row, 4.14 - 0.40 = 3.74 um
# above the strip.
set hand 3.74

test latchup-9.1 {cdac_sw1: the farthest N+ point lies 3.74 um from the ptap strip, as by hand} -body {
    set run [measure [file join $root build gds cdac_sw1.gds]]
    list {*}[pick $run status count area] [near [dict get $run farthest] $hand 0.01]
} -result {0 0 {28.75 3.14 29.56 4.14} 1}

test latchup-9.2 {cdac_sw109: the same rows, the same 3.74 um} -body {
    set run [measure [file join $root build gds cdac_sw109.gds]]
    list {*}[pick $run status count] [near [dict get $run farthest] $hand 0.01]
} -result {0 0 1}

test latchup-9.3 {cdac12: only the switches hold Activ, so the array's farthest is theirs, 3.74 um} -body {
    set run [measure [file join $root build gds cdac12.gds]]
    list {*}[pick $run status count] [near [dict get $run farthest] $hand 0.01]
} -result {0 0 1}

# a second measurement: with one tie box the distance is convex over
# each N+ box, so the farthest point is a corner of an N+ polygon
set plain_corners {import math

import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]


def drawn(layer):
    index = layout.find_layer(layer, 0)
    return pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))


activ, psd, nwell = drawn(1), drawn(14), drawn(31)
nplus = (activ - psd - nwell).merged()
ties = [polygon.bbox() for polygon in ((activ & psd) - nwell).merged().each()]
farthest = 0
for polygon in nplus.each():
    for point in polygon.each_point_hull():
        nearest = min(math.hypot(max(box.left - point.x, 0, point.x - box.right), max(box.bottom - point.y, 0, point.y - box.top)) for box in ties)
        farthest = max(farthest, nearest)
print("%d %.3f" % (len(ties), farthest * layout.dbu))
}

test latchup-9.4 {cdac_sw1, cdac_sw109 and the diagonal case: the corners of every N+ polygon against the one tie give the check's figure} -body {
    set path [makeFile $plain_corners plain_corners.py $cases]
    lmap gds [list [file join $root build gds cdac_sw1.gds] [file join $root build gds cdac_sw109.gds] [case diagonal]] {
        lassign [execute klayout -b -r $path -rd gds=$gds] status output
        lassign $output ties farthest
        list $status $ties [near [dict get [measure $gds] farthest] $farthest 0.0015]
    }
} -result {{0 1 1} {0 1 1} {0 1 1}}

cleanupTests
