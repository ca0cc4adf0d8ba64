package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests helpers.tcl]

# A runner that does not take -testdir runs this file again inside
# itself, and each copy would start another. The variable stops that.
if {[info exists env(GLEDAC_HARNESS)]} {
    error "tests/all.tcl ran harness.test again instead of the directory given by -testdir"
}

# tests/all.tcl on another directory: exit code and the lines it printed
proc runner {directory args} {
    global root env
    set env(GLEDAC_HARNESS) 1
    try {
        lassign [execute [info nameofexecutable] [file join $root tests all.tcl] \
            -testdir $directory {*}$args] status output errors
    } finally {
        unset env(GLEDAC_HARNESS)
    }
    list $status [split $output \n] $errors
}

# a directory of test files and a list of misses for the runner
proc fixture {name tests misses} {
    set directory [makeDirectory $name]
    set text "package require tcltest 2.5\nnamespace import ::tcltest::*\nconfigure {*}\$argv\n"
    makeFile "$text$tests\ncleanupTests" one.test $directory
    makeFile "# name and reason\n$misses" misses $directory
    return $directory
}

set passing {test pass-1 {passes} -body {expr {1 + 1}} -result 2}
set failing {test fail-1 {fails} -body {expr {1 + 1}} -result 3}
set skipping {test skip-1 {needs a feature that no machine has} -constraints nosuchfeature -body {expr {1 + 1}} -result 2}

# runner
test harness-1.1 {a test skipped by a constraint fails the run and is named} -setup {
    set directory [fixture skipped "$passing\n$skipping" {}]
} -body {
    lassign [runner $directory] status lines
    list $status [lsearch -all -inline $lines skipped:*] [lindex $lines end]
} -cleanup {
    removeDirectory skipped
} -result {1 {{skipped: skip-1 (constraint nosuchfeature)}} {1 passed, 1 failed}}

test harness-1.2 {a listed miss that fails is reported and does not fail the run} -setup {
    set directory [fixture listed "$passing\n$failing" {fail-1 the result is known to be wrong}]
} -body {
    lassign [runner $directory] status lines
    list $status [lsearch -all -inline -regexp $lines {^listed miss[ :]}] [lrange $lines end-1 end]
} -cleanup {
    removeDirectory listed
} -result {0 {{listed miss: fail-1 (the result is known to be wrong)}} {{listed misses: 1} {1 passed, 0 failed}}}

test harness-1.3 {a listed miss in no test file fails the run} -setup {
    set directory [fixture absent $passing {gone-1 its test was renamed}]
} -body {
    lassign [runner $directory] status lines
    list $status [lsearch -all -inline -regexp $lines {^listed miss[ :]}] [lrange $lines end-1 end]
} -cleanup {
    removeDirectory absent
} -result {1 {{listed miss did not run: gone-1 (in no test file)}} {{listed misses: 0} {1 passed, 1 failed}}}

test harness-1.4 {a listed miss skipped by a constraint fails the run} -setup {
    set directory [fixture unrun "$passing\n$skipping" {skip-1 fails on every machine}]
} -body {
    lassign [runner $directory] status lines
    list $status [lsearch -all -inline -regexp $lines {^(skipped|listed miss)[ :]}] [lindex $lines end]
} -cleanup {
    removeDirectory unrun
} -result {1 {{skipped: skip-1 (constraint nosuchfeature)} {listed miss did not run: skip-1 (skipped: constraint nosuchfeature)}} {1 passed, 1 failed}}

test harness-1.5 {a listed miss that passes is reported for removal} -setup {
    set directory [fixture mended $passing {pass-1 was failing}]
} -body {
    lassign [runner $directory] status lines
    list $status [lsearch -all -inline -regexp $lines {^listed miss[ :]}] [lrange $lines end-1 end]
} -cleanup {
    removeDirectory mended
} -result {0 {{listed miss passed, remove it from mended/misses: pass-1}} {{listed misses: 0} {1 passed, 0 failed}}}

test harness-1.6 {an empty directory fails the run} -setup {
    set directory [makeDirectory empty]
} -body {
    lassign [runner $directory] status lines
    list $status [string map [list [file normalize $directory] DIRECTORY] $lines]
} -cleanup {
    removeDirectory empty
} -result {1 {{no list of misses at DIRECTORY/misses} {no test files in DIRECTORY} {listed misses: 0} {0 passed, 2 failed}}}

test harness-1.7 {a file that stops with an error counts as one failure} -setup {
    set directory [fixture broken "$passing\nerror {no such fixture}" {}]
} -body {
    lassign [runner $directory] status lines
    list $status [lsearch -all -inline $lines {one.test:*}] [lindex $lines end]
} -cleanup {
    removeDirectory broken
} -result {1 {{one.test: error while sourcing: no such fixture} {one.test: 1 passed, 0 skipped, 0 failed}} {1 passed, 1 failed}}

test harness-1.8 {a test left out by -match is counted apart and does not fail the run} -setup {
    set directory [fixture matched "$passing\n$failing" {}]
} -body {
    lassign [runner $directory -match pass-*] status lines
    list $status [lrange $lines end-2 end]
} -cleanup {
    removeDirectory matched
} -result {0 {{1 not selected by -match or -skip} {listed misses: 0} {1 passed, 0 failed}}}

test harness-1.9 {a line of the misses without a reason fails the run} -setup {
    set directory [fixture reasonless $passing {pass-1}]
} -body {
    lassign [runner $directory] status lines
    list $status [lsearch -all -inline $lines {reasonless/misses:*}] [lindex $lines end]
} -cleanup {
    removeDirectory reasonless
} -result {1 {{reasonless/misses:2: a test name and a reason are needed}} {1 passed, 1 failed}}

# execute
test harness-2.1 {execute returns the exit code, stdout and stderr, each without its last newline} -setup {
    set script [makeFile {puts out; puts stderr err; exit 3} streams.tcl]
} -body {
    execute [info nameofexecutable] $script
} -cleanup {
    removeFile streams.tcl
} -result {3 out err}

# Each line goes to stderr, so the child blocks once a pipe buffer of
# stderr is full. timeout ends such a child after 30 s, and the test
# then fails instead of hanging the suite.
test harness-2.2 {execute takes 1 MB of stderr and the stdout between it whole} -setup {
    set script [makeFile {
        set line [string repeat e 63]
        for {set i 0} {$i < 16384} {incr i} {
            puts stderr $line
            if {$i % 64 == 0} {
                puts [format %06d $i]
            }
        }
        exit 2
    } flood.tcl]
    set expected_errors [string repeat "[string repeat e 63]\n" 16384]
    set expected_output {}
    for {set i 0} {$i < 16384} {incr i 64} {
        append expected_output [format %06d $i] \n
    }
} -body {
    lassign [execute timeout 30 [info nameofexecutable] $script] status output errors
    list $status [string length $output] [expr {$output eq [string trimright $expected_output \n]}] \
        [string length $errors] [expr {$errors eq [string trimright $expected_errors \n]}]
} -cleanup {
    removeFile flood.tcl
} -result {2 1791 1 1048575 1}

test harness-2.3 {execute keeps a redirection of stdin} -setup {
    set script [makeFile {puts [string length [read stdin]]} stdin.tcl]
} -body {
    execute [info nameofexecutable] $script < /dev/null
} -cleanup {
    removeFile stdin.tcl
} -result {0 0 {}}

cleanupTests
