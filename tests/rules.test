package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests helpers.tcl]

# the cases, written afresh by their generator
set cases [makeDirectory rules_cases]
lassign [execute klayout -b -r [file join $root tests cases metal_space.py] -rd out=$cases] status output errors
if {$status != 0} {
    error "the generator of the rule cases stopped with status $status: $errors"
}

# case names by group and slot, and the slot width, from the
# generator's index
set slots [dict create]
set channel [open [file join $cases index]]
foreach line [split [read $channel] \n] {
    regexp {one slot every ([0-9.]+) um} $line -> slot_width
    if {[regexp {^(\S+) ([0-9]+) (\S+)$} $line -> group slot name]} {
        dict set slots $group $slot $name
    }
}
close $channel

proc case {name} {
    file join $::cases $name.gds
}

# a run of gledac rules as its status, count and violations, each as
# layer, rule, space and box
proc check {args} {
    lassign [run rules {*}$args] status output errors
    set count none
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^violation: (\S+) (\S+), space (\S+) um \(least \S+ um\) over a run of \S+ um, box (\S+ \S+ \S+ \S+) um$} $line -> layer rule space box]} {
            lappend found [list $layer $rule $space $box]
        }
        regexp {^VIOLATIONS = ([0-9]+)$} $line -> count
    }
    dict create status $status count $count found $found errors $errors
}

# layer, rule and space of every violation in the slot of a case
proc hits {group name} {
    set hits {}
    foreach violation [dict get $::runs $group found] {
        lassign $violation layer rule space box
        set slot [expr {int(floor([lindex $box 0] / $::slot_width))}]
        if {[dict get $::slots $group $slot] eq $name} {
            lappend hits [list $layer $rule $space]
        }
    }
    return $hits
}

# a stand-in klayout that runs the given shell lines with report set
# to the path of the report
proc fake {name body} {
    set directory [makeDirectory $name]
    set path [makeFile "#!/bin/sh
for argument in \"\$@\"; do
    case \$argument in report=*) report=\${argument#report=} ;; esac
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

# runs shared by several tests
set runs [dict create]
foreach group [dict keys $slots] {
    dict set runs $group [check [case $group]]
}

# the command
test rules-1.1 {two Metal5 islands 2.35 um wide and 0.235 um apart fail M5.e with exit 1} -body {
    set run [check [case islands_0235]]
    list [dict get $run status] [dict get $run found] [dict get $run count] [dict get $run errors]
} -result {1 {{Metal5 M5.e 0.235 {2.35 0 2.585 2.35}}} 1 {gledac: 1 wide-metal space violation in /*/islands_0235.gds}} -match glob

test rules-1.2 {the same islands 0.24 um apart pass with exit 0} -body {
    set run [check [case islands_0240]]
    list [dict get $run status] [dict get $run found] [dict get $run count] [dict get $run errors]
} -result {0 {} 0 {}}

test rules-1.3 {the last line is VIOLATIONS = N and every other line is a violation} -body {
    lassign [run rules [case m5_e]] status output
    set lines [split $output \n]
    list [lindex $lines end] [llength [lsearch -all -inline -not -regexp [lrange $lines 0 end-1] {^violation: }]]
} -result {{VIOLATIONS = 6} 0}

test rules-1.4 {rules -help prints the usage text and exits 0} -body {
    lassign [run rules -help] status output
    list $status [string match "usage: gledac rules FILE.gds ?-top CELL?*M5.e*TM2.bR*VIOLATIONS = N*" $output]
} -result {0 1}

test rules-1.5 {gledac -help lists the rules command} -body {
    lassign [run -help] status output
    regexp -line {^  rules$} $output
} -result 1

test rules-1.6 {a cell placed three times is checked flat: one gap of 0.235 um fails, one of 0.24 passes} -body {
    set run [check [case hierarchy]]
    list [dict get $run status] [dict get $run found]
} -result {1 {{Metal5 M5.e 0.235 {2.35 0 2.585 2.35}}}}

# M2.e to M5.e, 0.24 um beside a line wider than 0.39 um over a run above 1 um
test rules-2.1 {Metal5 group: 6 violations and exit 1} -body {
    list [dict get $runs m5_e status] [dict get $runs m5_e count]
} -result {1 6}

test rules-2.2 {M5.e: islands 0.235 um apart fail} -body {
    hits m5_e islands_0235
} -result {{Metal5 M5.e 0.235}}

test rules-2.3 {M5.e: islands 0.24 um apart pass} -body {
    hits m5_e islands_0240
} -result {}

test rules-2.4 {M5.e: a line exactly 0.39 um wide is not wide, so 0.235 um beside it passes} -body {
    hits m5_e width_0390
} -result {}

test rules-2.5 {M5.e: a line 0.391 um wide, one grid step past, is wide} -body {
    hits m5_e width_0391
} -result {{Metal5 M5.e 0.235}}

test rules-2.6 {M5.e: a line 0.395 um wide is wide} -body {
    hits m5_e width_0395
} -result {{Metal5 M5.e 0.235}}

test rules-2.7 {M5.e: a parallel run of exactly 1 um passes} -body {
    hits m5_e run_1000
} -result {}

test rules-2.8 {M5.e: a run of 1.001 um, one grid step past, fails} -body {
    hits m5_e run_1001
} -result {{Metal5 M5.e 0.235}}

test rules-2.9 {M5.e: a run of 1.01 um fails} -body {
    hits m5_e run_1010
} -result {{Metal5 M5.e 0.235}}

test rules-2.10 {M5.e: the run counts only beside the wide part, 1 um of a line that narrows to 0.3 um passes} -body {
    hits m5_e wide_part_1000
} -result {}

test rules-2.11 {M5.e: 1.01 um of wide part before the line narrows fails} -body {
    hits m5_e wide_part_1010
} -result {{Metal5 M5.e 0.235}}

test rules-2.12 {Metal2, Metal3 and Metal4 islands fail at 0.235 um and pass at 0.24 um} -body {
    list [dict get $runs mn_e_layers status] \
        [hits mn_e_layers metal2_0235] [hits mn_e_layers metal2_0240] \
        [hits mn_e_layers metal3_0235] [hits mn_e_layers metal3_0240] \
        [hits mn_e_layers metal4_0235] [hits mn_e_layers metal4_0240]
} -result {1 {{Metal2 M2.e 0.235}} {} {{Metal3 M3.e 0.235}} {} {{Metal4 M4.e 0.235}} {}}

# M1.e, 0.22 um beside a line wider than 0.3 um over a run above 1 um
test rules-3.1 {Metal1 group: 5 violations and exit 1} -body {
    list [dict get $runs m1_e status] [dict get $runs m1_e count]
} -result {1 5}

test rules-3.2 {M1.e: 0.215 um between lines 0.5 um wide fails, 0.22 um passes} -body {
    list [hits m1_e space_0215] [hits m1_e space_0220]
} -result {{{Metal1 M1.e 0.215}} {}}

test rules-3.3 {M1.e: 0.2 um beside a line exactly 0.3 um wide passes, 0.301 and 0.305 um fail} -body {
    list [hits m1_e width_0300] [hits m1_e width_0301] [hits m1_e width_0305]
} -result {{} {{Metal1 M1.e 0.2}} {{Metal1 M1.e 0.2}}}

test rules-3.4 {M1.e: a run of exactly 1 um passes, 1.001 and 1.01 um fail} -body {
    list [hits m1_e run_1000] [hits m1_e run_1001] [hits m1_e run_1010]
} -result {{} {{Metal1 M1.e 0.2}} {{Metal1 M1.e 0.2}}}

# M1.f to M5.f, 0.6 um where width and run pass 10 um
test rules-4.1 {wide-line group: 7 violations and exit 1} -body {
    list [dict get $runs mn_f status] [dict get $runs mn_f count]
} -result {1 7}

test rules-4.2 {M5.f: 0.595 um between lines 10.5 um wide over 20 um fails, 0.6 um passes} -body {
    list [hits mn_f space_0595] [hits mn_f space_0600]
} -result {{{Metal5 M5.f 0.595}} {}}

test rules-4.3 {M5.f: 0.5 um beside a line exactly 10 um wide passes, 10.01 um fails} -body {
    list [hits mn_f width_10000] [hits mn_f width_10010]
} -result {{} {{Metal5 M5.f 0.5}}}

test rules-4.4 {M5.f: a run of exactly 10 um passes, 10.01 um fails} -body {
    list [hits mn_f run_10000] [hits mn_f run_10010]
} -result {{} {{Metal5 M5.f 0.5}}}

test rules-4.5 {0.235 um between lines 10.5 um wide breaks both M5.e and M5.f} -body {
    lsort [hits mn_f both_0235]
} -result {{Metal5 M5.e 0.235} {Metal5 M5.f 0.235}}

test rules-4.6 {M1.f and M3.f: 0.595 um fails, M1.f at 0.6 um passes} -body {
    list [hits mn_f metal1_0595] [hits mn_f metal1_0600] [hits mn_f metal3_0595]
} -result {{{Metal1 M1.f 0.595}} {} {{Metal3 M3.f 0.595}}}

# TM2.bR, 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um
test rules-5.1 {TopMetal2 group: 3 violations and exit 1} -body {
    list [dict get $runs tm2 status] [dict get $runs tm2 count]
} -result {1 3}

test rules-5.2 {TM2.bR: 4.995 um between lines 5.5 um wide fails, 5 um passes} -body {
    list [hits tm2 space_4995] [hits tm2 space_5000]
} -result {{{TopMetal2 TM2.bR 4.995}} {}}

test rules-5.3 {TM2.bR: 4.9 um beside a line exactly 5 um wide passes, 5.01 um fails} -body {
    list [hits tm2 width_5000] [hits tm2 width_5010]
} -result {{} {{TopMetal2 TM2.bR 4.9}}}

test rules-5.4 {TM2.bR: a run of exactly 50 um passes, 50.01 um fails} -body {
    list [hits tm2 run_50000] [hits tm2 run_50010]
} -result {{} {{TopMetal2 TM2.bR 4.9}}}

# checks that cannot run
test rules-6.1 {a missing GDS file is an error} -body {
    set run [check [file join $cases missing.gds]]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: no GDS file /*/missing.gds}} -match glob

test rules-6.2 {a garbled GDS file is an error, not a pass} -body {
    set run [check [case garbled]]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: cannot read /*/garbled.gds as GDS: *}} -match glob

test rules-6.3 {a GDS file cut short is an error} -body {
    set run [check [case truncated]]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: cannot read /*/truncated.gds as GDS: *}} -match glob

test rules-6.4 {a file that is no GDS is an error} -body {
    set path [makeFile "not a layout" notes.gds $cases]
    set run [check $path]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: /*/notes.gds is not a GDS file, it does not start with a GDS header record}} -match glob

test rules-6.5 {two top cells and no -top is an error} -body {
    set run [check [case two_tops]]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: 2 top cells in /*/two_tops.gds (clean failing) and none is named}} -match glob

test rules-6.6 {-top picks the cell: clean passes, failing fails} -body {
    set clean [check [case two_tops] -top clean]
    set failing [check [case two_tops] -top failing]
    list [dict get $clean status] [dict get $clean count] [dict get $failing status] [dict get $failing found]
} -result {0 0 1 {{Metal5 M5.e 0.235 {2.35 0 2.585 2.35}}}}

test rules-6.7 {-top naming no cell of the layout is an error} -body {
    set run [check [case two_tops] -top absent]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: no cell absent in /*/two_tops.gds}} -match glob

test rules-6.8 {a cell without drawn metal is an error, not a pass} -body {
    set run [check [case no_metal]]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: no shapes on Metal1 to Metal5 or TopMetal2 * in cell no_metal of /*/no_metal.gds}} -match glob

test rules-6.9 {slanted metal is an error, because runs are measured along x and y} -body {
    set run [check [case slanted]]
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: Metal2 of cell slanted has slanted edges in 1 shape within 0 0 2 2 um, and the check measures only edges along x and y}}

test rules-6.10 {klayout missing from PATH is an error} -setup {
    set empty [makeDirectory nothing]
} -body {
    with_path $empty {
        set run [check [case islands_0240]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -cleanup {
    removeDirectory nothing
} -result {1 none {gledac: klayout is not on PATH, and the wide-metal space check runs in it}}

test rules-6.11 {the GDS file missing its name is an error} -body {
    set run [check]
    list [dict get $run status] [dict get $run errors]
} -result {1 {gledac: missing the GDS file: gledac rules FILE.gds ?-top CELL?}}

# output that cannot be read, from a stand-in klayout
test rules-7.1 {no report and exit 0 is an error} -body {
    with_path [fake silent {exit 0}]:$env(PATH) {
        set run [check [case islands_0240]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: the wide-metal space check of /*/islands_0240.gds wrote no report (klayout exited with status 0)}} -match glob

test rules-7.2 {a report of no violations with exit 1 is an error} -body {
    with_path [fake mismatch {echo "VIOLATIONS = 0" > "$report"; exit 1}]:$env(PATH) {
        set run [check [case islands_0240]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: klayout exited with status 1 while the report of /*/islands_0240.gds lists 0 violations}} -match glob

test rules-7.3 {a line that is no violation is an error} -body {
    with_path [fake stray {printf 'Metal5 looks fine\nVIOLATIONS = 0\n' > "$report"; exit 0}]:$env(PATH) {
        set run [check [case islands_0240]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: cannot read this line of the report of the wide-metal space check of /*: "Metal5 looks fine"}} -match glob

test rules-7.4 {a count that differs from the lines is an error} -body {
    with_path [fake miscount {printf 'violation: Metal5 M5.e, space 0.235 um (least 0.24 um) over a run of 2.35 um, box 2.35 0 2.585 2.35 um\nVIOLATIONS = 2\n' > "$report"; exit 1}]:$env(PATH) {
        set run [check [case islands_0235]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: the report of the wide-metal space check of /* lists 1 violations but ends with VIOLATIONS = 2}} -match glob

test rules-7.5 {a report without its last line is an error} -body {
    with_path [fake cut {printf 'violation: Metal5 M5.e, space 0.235 um (least 0.24 um) over a run of 2.35 um, box 2.35 0 2.585 2.35 um\n' > "$report"; exit 1}]:$env(PATH) {
        set run [check [case islands_0235]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: the report of the wide-metal space check of /* does not end with VIOLATIONS = N: "violation: *"}} -match glob

test rules-7.6 {klayout stopped by a signal is an error} -body {
    with_path [fake crash {kill -SEGV $$}]:$env(PATH) {
        set run [check [case islands_0240]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: klayout was stopped by SIGSEGV while checking /*/islands_0240.gds}} -match glob

test rules-7.7 {any other exit status is an error with the last line of stderr} -body {
    with_path [fake failed {echo "ERROR: out of memory" >&2; exit 3}]:$env(PATH) {
        set run [check [case islands_0240]]
    }
    list [dict get $run status] [dict get $run count] [dict get $run errors]
} -result {1 none {gledac: ERROR: out of memory}}

# a second measurement of a case with several violations
set plain_space {import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]
region = pya.Region(top.begin_shapes_rec(layout.find_layer(67, 0)))
pairs = region.space_check(240, metrics=pya.Region.Projection)
for pair in pairs.each():
    box = pair.bbox()
    print("%g %g %g %g" % (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
print(pairs.count())
}

test rules-8.1 {4 by 3 islands with 10 gaps below 0.24 um by hand count: gledac and a plain KLayout space check with projection metrics agree on count and places} -body {
    set run [check [case array]]
    set script [makeFile $plain_space plain_space.py $cases]
    lassign [execute klayout -b -r $script -rd gds=[case array]] status output errors
    set lines [split [string trim $output] \n]
    set plain [lsort [lrange $lines 0 end-1]]
    set boxes [lsort [lmap violation [dict get $run found] {lindex $violation 3}]]
    list [dict get $run count] [lindex $lines end] [expr {$boxes eq $plain}]
} -result {10 10 1}

# the KLayout script on its own
test rules-9.1 {the script alone prints the violations and exits 1} -body {
    execute klayout -b -r [file join $root rules metal_space.py] -rd gds=[case islands_0235]
} -result {1 {violation: Metal5 M5.e, space 0.235 um (least 0.24 um) over a run of 2.35 um, box 2.35 0 2.585 2.35 um
VIOLATIONS = 1} {}}

test rules-9.2 {the script alone exits 0 on a clean layout} -body {
    execute klayout -b -r [file join $root rules metal_space.py] -rd gds=[case islands_0240]
} -result {0 {VIOLATIONS = 0} {}}

test rules-9.3 {the script alone exits 2 when it cannot run} -body {
    execute klayout -b -r [file join $root rules metal_space.py] -rd gds=[file join $cases missing.gds]
} -result {2 {} {metal_space: cannot read /*/missing.gds: No such file or directory}} -match glob

cleanupTests
