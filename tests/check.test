package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests helpers.tcl]

proc check_in_root {args} {
    global root
    set saved [pwd]
    cd $root
    try {
        run check {*}$args
    } finally {
        cd $saved
    }
}

test check-1.1 {-only takes rules alone} -body {
    lassign [check_in_root -only drc] status output errors
    list $status $errors
} -result {1 {gledac: -only takes rules, got "drc"}}

test check-1.2 {a missing GDS and LEF fail every check that reads them, with their paths} -body {
    lassign [check_in_root -only rules -gds build/none/cdac12.gds -lef build/none/cdac12.lef] status output errors
    list $status [string match "*no GDS file build/none/cdac12.gds*" $errors] [string match "*no GDS of the array at build/none/cdac12.gds*" $errors] \
        [string match "*no switch cell beside build/none/cdac12.gds*" $errors]
} -result {1 1 1 1}

# the built array; make test builds it before the tests
test check-1.3 {the built array passes every rule check, with the figures of each} -body {
    lassign [check_in_root -only rules] status output errors
    list $status [regexp -all -line {^VIOLATIONS = 0$} $output] [regexp -line {^SHIELD_UNCOVERED_UM2 = 0$} $output] \
        [regexp -line {^RING_SITES_TOPP = 168$} $output] [regexp -all -line {^LUB_FARTHEST_UM = } $output]
} -result {0 4 1 1 3}

cleanupTests
