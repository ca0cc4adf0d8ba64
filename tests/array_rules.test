package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests helpers.tcl]

set script [file join $root rules array.py]
set real_gds [file join $root build gds cdac12.gds]
set real_lef [file join $root build lef cdac12.lef]

# the cases, written afresh by their generator
set cases [makeDirectory array_rules_cases]
set generator [list klayout -b -r [file join $root tests cases array_rules.py] -rd out=$cases]
if {[file exists $real_gds]} {
    lappend generator -rd real=$real_gds
}
lassign [execute {*}$generator] status output errors
if {$status != 0} {
    error "the generator of the array rule cases stopped with status $status: $errors"
}

proc gds {name} {
    file join $::cases $name.gds
}

proc lef {name} {
    file join $::cases $name.lef
}

# a run of rules/array.py as its status, count, figures, violations
# (each as check, text and box), stray lines and errors
proc check {gds lef args} {
    lassign [execute klayout -b -r $::script -rd gds=$gds -rd lef=$lef {*}$args] status output errors
    set count none
    set figures [dict create]
    set found {}
    set stray {}
    foreach line [split $output \n] {
        if {[regexp {^violation: (\S+) (.*), box (\S+ \S+ \S+ \S+) um$} $line -> name text box]} {
            lappend found [list $name $text $box]
        } elseif {[regexp {^VIOLATIONS = ([0-9]+)$} $line -> count]} {
        } elseif {[regexp {^([A-Z][A-Z0-9_]*) = (.*)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            lappend stray $line
        }
    }
    dict create status $status count $count figures $figures found $found stray $stray errors $errors
}

proc case {name} {
    check [gds $name] [lef $name]
}

proc outcome {run} {
    list [dict get $run status] [dict get $run count] [dict get $run found] [dict get $run stray] [dict get $run errors]
}

proc figures {run args} {
    lmap name $args {dict get $run figures $name}
}

# The second measurement of the shield: every gap between an island
# of 2.35 um and its neighbour to the right or above, up to 0.6 um
# away, and the crossing of two such gaps among four islands, less
# any Metal4. Prints the islands, the gap area and the uncovered area
# of each of the files given by gds, separated by commas.
set second {import pya


def measure(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    dbu = layout.dbu
    size = int(round(2.35 / dbu))
    limit = int(round(0.6 / dbu))

    # islands by their lower left corner, in rows and columns
    metal5 = pya.Region(top.begin_shapes_rec(layout.find_layer(67, 0)))
    islands = [polygon.bbox() for polygon in metal5.each() if polygon.bbox().width() == size and polygon.bbox().height() == size]
    place = {(box.left, box.bottom): box for box in islands}
    rows = {}
    columns = {}
    for box in islands:
        rows.setdefault(box.bottom, []).append(box)
        columns.setdefault(box.left, []).append(box)

    # the gap between each island and its neighbour to the right and above
    gaps = pya.Region()
    right = {}
    above = {}
    for row in rows.values():
        row.sort(key=lambda box: box.left)
        for a, b in zip(row, row[1:]):
            if b.left - a.right <= limit:
                gaps.insert(pya.Box(a.right, a.bottom, b.left, a.top))
                right[(a.left, a.bottom)] = b
    for column in columns.values():
        column.sort(key=lambda box: box.bottom)
        for a, b in zip(column, column[1:]):
            if b.bottom - a.top <= limit:
                gaps.insert(pya.Box(a.left, a.top, a.right, b.bottom))
                above[(a.left, a.bottom)] = b

    # the crossing of a row gap and a column gap among four islands
    for key, b in right.items():
        a = place[key]
        c = above.get(key)
        d = above.get((b.left, b.bottom))
        if c is not None and d is not None and right.get((c.left, c.bottom)) is d:
            gaps.insert(pya.Box(a.right, a.top, b.left, c.bottom))

    metal4 = pya.Region(top.begin_shapes_rec(layout.find_layer(50, 0)))
    uncovered = gaps - metal4

    # the slots of each LTOP sheet: its gaps under the TopMetal1 shape
    # that holds its label, over Metal4
    metal6 = pya.Region(top.begin_shapes_rec(layout.find_layer(126, 0)))
    metal6.merge()
    slots = []
    for name in ("LTOPP", "LTOPN"):
        sheet = pya.Region()
        for datatype in (0, 25):
            index = layout.find_layer(126, datatype)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text.string == name:
                    point = shapes.trans() * shape.text.trans.disp
                    sheet += metal6.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                shapes.next()
        slots.append((gaps & sheet & metal4).area() * dbu * dbu)
    return "%d %.6f %.6f %.6f %.6f" % (len(islands), gaps.area() * dbu * dbu, uncovered.area() * dbu * dbu, slots[0], slots[1])


for path in gds.split(","):
    print(measure(path))
}
set second_script [makeFile $second second_shield.py $cases]

# islands, gap area and uncovered area of each case, in one run
set measured [dict create]
set names {limits shield_gap}
if {[file exists $real_gds]} {
    lappend names real real_cut
}
set paths [lmap name $names {expr {$name eq "real" ? $real_gds : [gds $name]}}]
lassign [execute klayout -b -r $second_script -rd gds=[join $paths ,]] status output errors
if {$status != 0} {
    error "the second measurement of the shield stopped with status $status: $errors"
}
foreach name $names line [split $output \n] {
    lassign $line islands gaps uncovered slot_p slot_n
    dict set measured $name [list $islands [format %.4f $gaps] [format %.5f $uncovered] [format %.4f $slot_p] [format %.4f $slot_n]]
}

proc second {name} {
    if {![dict exists $::measured $name]} {
        return "no second measurement of $name"
    }
    dict get $::measured $name
}

# the real array
set real [check $real_gds $real_lef]

test array_rules-1.1 {the real array passes every check with exit 0} -body {
    outcome $real
} -result {0 0 {} {} {}}

test array_rules-1.2 {the real array: a ring of 168 dummies round each MSB block, a Cx ring of 245 sites in each sheet, VSS TopMetal1 4.9 um from each sheet, no gap unshielded} -body {
    figures $real RING_SITES_TOPP RING_SITES_TOPN CX_RING_SITES_LTOPP CX_RING_SITES_LTOPN \
        KEEPOUT_TM1_LTOPP_UM KEEPOUT_TM1_LTOPN_UM SHIELD_UNCOVERED_UM2
} -result {168 168 245 245 4.9 4.9 0}

test array_rules-1.3 {the real array: the second measurement of the shield finds the same gap area and none of it uncovered} -body {
    lassign [second real] islands gaps uncovered
    list $islands $gaps [dict get $real figures SHIELD_GAPS_UM2] $uncovered
} -result {8586 10254.2344 10254.2344 0.00000}

test array_rules-1.3a {the real array: the slots of each LTOP sheet, gaps under its TopMetal1 over Metal4, agree with the second measurement} -body {
    lassign [second real] islands gaps uncovered slot_p slot_n
    list [figures $real SLOT_UM2_LTOPP SLOT_UM2_LTOPN] $slot_p $slot_n
} -result {{2840.868 2840.868} 2840.8680 2840.8680}

test array_rules-1.4 {a copy of the real array without one dummy MIM and with Metal4 cut under one gap fails ring and shield at their places, and the second measurement gives the same 0.12 um2} -body {
    set run [check [gds real_cut] $real_lef]
    list {*}[outcome $run] [figures $run SHIELD_UNCOVERED_UM2] [lindex [second real_cut] 2]
} -result {1 2 {{ring {dummy ring of TOPP: Metal5 island without a MIM} {143.61 75.74 145.96 78.09}} {shield {gap between Metal5 islands of the LTOPP sheet without VSS Metal4 under it, 0.12 um2} {34.87 99.5 35.11 100}}} {} {} 0.12 0.12000}

# small arrays of both sides, drawn like the real one
set limits [case limits]

test array_rules-2.1 {every check at its limit passes: VSS TopMetal1 4.9 um from the sheets, frames of 0.12 um under a gap, a line ending at the island of another net, the NoMetFiller marker ending at the islands and at a spare MIM, the OBS ending at the islands} -body {
    outcome $limits
} -result {0 0 {} {} {}}

test array_rules-2.2 {the small array: rings of 16 dummies and 31 Cx sites, the ring 4.9 um from each sheet, no gap unshielded} -body {
    figures $limits RING_SITES_TOPP CX_RING_SITES_LTOPP RING_SITES_TOPN CX_RING_SITES_LTOPN \
        KEEPOUT_TM1_LTOPP_UM KEEPOUT_TM1_LTOPN_UM SHIELD_UNCOVERED_UM2
} -result {16 31 16 31 4.9 4.9 0}

test array_rules-2.3 {the small array: the second measurement finds the same gap area} -body {
    lassign [second limits] islands gaps uncovered
    list $islands $gaps [dict get $limits figures SHIELD_GAPS_UM2] $uncovered
} -result {162 196.7064 196.7064 0.00000}

test array_rules-2.4 {the small array: the slots of each LTOP sheet are above 0 and agree with the second measurement} -body {
    lassign [second limits] islands gaps uncovered slot_p slot_n
    lassign [figures $limits SLOT_UM2_LTOPP SLOT_UM2_LTOPN] figure_p figure_n
    list [expr {$figure_p > 0}] [expr {$figure_n > 0}] [expr {abs($figure_p - $slot_p) < 1e-4}] [expr {abs($figure_n - $slot_n) < 1e-4}]
} -result {1 1 1 1}

test array_rules-4.3 {shield: a gap without Metal4 under the LTOPP sheet leaves the slots of LTOPP smaller by its area, 0.4056 um2, in both measurements, and those of LTOPN as they were} -body {
    set run [case shield_gap]
    lassign [second shield_gap] islands gaps uncovered slot_p slot_n
    lassign [second limits] islands gaps uncovered base_p base_n
    lassign [figures $run SLOT_UM2_LTOPP SLOT_UM2_LTOPN] figure_p figure_n
    lassign [figures $limits SLOT_UM2_LTOPP SLOT_UM2_LTOPN] limit_p limit_n
    list [format %.4f [expr {$limit_p - $figure_p}]] [format %.4f [expr {$base_p - $slot_p}]] \
        [format %.4f [expr {$limit_n - $figure_n}]] [format %.4f [expr {$base_n - $slot_n}]]
} -result {0.4056 0.4056 0.0000 0.0000}

test array_rules-3.1 {ring: a dummy of TOPN not joined to VSS, a Cx site of the ring of LTOPN, a dummy of TOPP and a Cx site of the L round the bridge of LTOPP, each without its MIM, fail at their places} -body {
    outcome [case ring]
} -result {1 4 {{ring {dummy ring of TOPP: Metal5 island without a MIM} {36.55 17.61 38.9 19.96}} {ring {Cx ring of the bridge block of LTOPP: Metal5 island without a MIM} {21.29 22.48 23.64 24.83}} {ring {dummy ring of TOPN: Metal5 island on $* and not on VSS} {50.12 20.2 52.47 22.55}} {ring {Cx ring of LTOPN: Metal5 island without a MIM} {78.95 27.66 81.3 30.01}}} {} {}} -match glob

test array_rules-4.1 {shield: a gap without Metal4 under it fails with its area, and the second measurement gives the same area} -body {
    set run [case shield_gap]
    list {*}[outcome $run] [figures $run SHIELD_UNCOVERED_UM2] [lindex [second shield_gap] 2]
} -result {1 1 {{shield {gap between Metal5 islands of the LTOPP sheet without VSS Metal4 under it, 0.4056 um2} {18.46 20.22 18.7 21.91}}} {} {} 0.4056 0.40560}

test array_rules-4.2 {shield: a frame of 0.115 um leaves 0.005 um of the gap uncovered and fails} -body {
    set run [case shield_0115]
    list {*}[outcome $run] [figures $run SHIELD_UNCOVERED_UM2]
} -result {1 1 {{shield {gap between Metal5 islands of the LTOPP sheet without VSS Metal4 under it, 0.00845 um2} {18.46 20.22 18.465 21.91}}} {} {} 0.00845}

test array_rules-5.1 {under_plate: a Metal2 line of C5 0.005 um under the island of C6 fails} -body {
    outcome [case under_0005]
} -result {1 1 {{under_plate {Metal2 of $* under the Metal5 island on $* of a MIM on LTOPP} {18.7 20.915 18.705 21.215}}} {} {}} -match glob

test array_rules-6.1 {keepout_tm1: the ring 4.85 um from the sheet of side P fails there} -body {
    set run [case keepout_4850]
    list {*}[outcome $run] [figures $run KEEPOUT_TM1_LTOPP_UM KEEPOUT_TM1_LTOPN_UM]
} -result {1 1 {{keepout_tm1 {TopMetal1 of VSS 4.85 um from LTOPP (least 4.9 um)} {31.58 12 36.43 30.13}}} {} {} {4.85 4.9}}

test array_rules-6.2 {keepout_tm1: the least distance is 5 um on both sides, from the ring with a bar at 5.2 um on side P and from the bar with the ring at 5.2 um on side N} -body {
    set run [case least]
    list {*}[outcome $run] [figures $run KEEPOUT_TM1_LTOPP_UM KEEPOUT_TM1_LTOPN_UM]
} -result {0 0 {} {} {} {5 5}}

test array_rules-7.1 {nofill: the NoMetFiller marker stopping 0.005 um short of the islands of a sheet fails; with report set, stdout stays empty and the report ends with VIOLATIONS = 1} -setup {
    set report [file join $cases report.txt]
} -body {
    lassign [execute klayout -b -r $script -rd gds=[gds marker_0005] -rd lef=[lef marker_0005] -rd report=$report] status output errors
    set channel [open $report]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list $status $output $errors [lsearch -all -inline $lines violation:*] [lindex $lines end] \
        [llength [lsearch -all -inline -not -regexp [lrange $lines 0 end-1] {^(violation: \S+ .*, box \S+ \S+ \S+ \S+ um|[A-Z][A-Z0-9_]* = \S.*)$}]]
} -cleanup {
    file delete $report
} -result {1 {} {} {{violation: nofill NoMetFiller (160/0) leaves 0.08945 um2 of the LTOPP sheet uncovered, box 31.405 12.12 31.41 30.01 um}} {VIOLATIONS = 1} 0}

test array_rules-7.2 {nofill: a spare MIM outside the arrays with the marker 0.005 um short of its right edge fails there} -body {
    outcome [case marker_mim_0005]
} -result {1 1 {{nofill {NoMetFiller (160/0) leaves 0.00575 um2 of a MIM on SPARE uncovered} {41.145 34 41.15 35.15}}} {} {}}

test array_rules-7.3 {nofill: without the marker every array and the spare MIM are uncovered and fail} -body {
    outcome [case no_marker]
} -result {1 5 {{nofill {NoMetFiller (160/0) leaves 177.6889 um2 of the TOPP block and its ring uncovered} {36.55 12.12 49.88 25.45}} {nofill {NoMetFiller (160/0) leaves 366.3872 um2 of the LTOPP sheet uncovered} {10.93 12.12 31.41 30.01}} {nofill {NoMetFiller (160/0) leaves 177.6889 um2 of the TOPN block and its ring uncovered} {50.12 12.12 63.45 25.45}} {nofill {NoMetFiller (160/0) leaves 366.3872 um2 of the LTOPN sheet uncovered} {68.59 12.12 89.07 30.01}} {nofill {NoMetFiller (160/0) leaves 1.3225 um2 of a MIM on SPARE uncovered} {40 34 41.15 35.15}}} {} {}}

test array_rules-7.4 {nofill: beside a correct marker, the Metal3 nofill over every array and the TopMetal2 nofill over one block, in a cell below the top, fail once each with the extent of their shapes} -body {
    outcome [case nofill_drawn]
} -result {1 2 {{nofill {Metal3 nofill (30/23) drawn, and Magic reads it as an obstruction} {10.81 12 89.19 30.13}} {nofill {TopMetal2 nofill (134/23) drawn, and Magic reads it as an obstruction} {36.43 12 50 27.07}}} {} {}}

test array_rules-8.1 {lef_obs: an OBS stopping 0.005 um below the top islands of a block fails} -body {
    outcome [case obs_0005]
} -result {1 1 {{lef_obs {the TopMetal2 OBS of the LEF leaves 0.06665 um2 of the TOPN block and its ring uncovered} {50.12 25.445 63.45 25.45}}} {} {}}

# inputs the check cannot use
test array_rules-9.1 {a garbled GDS exits 2} -body {
    outcome [check [file join $cases garbled.gds] [lef limits]]
} -result {2 none {} {} {array: cannot read /*/garbled.gds as GDS: *}} -match glob

test array_rules-9.2 {a missing LEF exits 2} -body {
    outcome [check [gds limits] [file join $cases missing.lef]]
} -result {2 none {} {} {array: cannot read /*/missing.lef: No such file or directory}} -match glob

test array_rules-9.3 {a LEF without the macro of the cell exits 2} -body {
    outcome [case lef_no_macro]
} -result {2 none {} {} {array: no MACRO lef_no_macro in /*/lef_no_macro.lef}} -match glob

test array_rules-9.4 {a line of the TopMetal2 obstruction that is no RECT exits 2} -body {
    outcome [case lef_polygon]
} -result {2 none {} {} {array: cannot read the TopMetal2 obstruction of line 11 of /*/lef_polygon.lef: POLYGON 0 0 1 0 1 1 0 1 ;}} -match glob

test array_rules-9.5 {an array without TOP and LTOP labels exits 2} -body {
    outcome [case no_labels]
} -result {2 none {} {} {array: no TOP or LTOP label (TOPP, TOPN, LTOPP, LTOPN) on the TopMetal1 of cell no_labels in /*/no_labels.gds}} -match glob

test array_rules-9.6 {an array without its Vmim layer exits 2} -body {
    outcome [case no_vmim]
} -result {2 none {} {} {array: no shapes on Vmim (129/0) in cell no_vmim of /*/no_vmim.gds, and the nets of the array are traced through it}} -match glob

test array_rules-9.7 {an empty cell exits 2} -body {
    outcome [case empty]
} -result {2 none {} {} {array: cell empty of /*/empty.gds is empty}} -match glob

cleanupTests
