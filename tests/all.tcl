package require Tcl 8.6
package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]

# listed misses, one test name and a reason per line
set misses [dict create]
set path [file join $directory misses]
if {[file exists $path]} {
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^\s#]\S*)\s*(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

# outcome of every test, reported by the child interpreter after each one
set outcomes [dict create]
proc record {name passed failed} {
    global outcomes last
    if {$failed > [dict get $last failed]} {
        dict set outcomes $name failed
    } elseif {$passed > [dict get $last passed]} {
        dict set outcomes $name passed
    }
    set last [dict create passed $passed failed $failed]
}

set passed 0
set failed 0
set skipped 0
set files [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $directory"
    exit 1
}

foreach file $files {
    set child [interp create]
    interp alias $child ::tcltest::ReportTest {} record
    interp eval $child [list set argv $argv]
    interp eval $child {
        package require tcltest 2.5
        # keep cleanupTests from printing and clearing the counts
        set ::tcltest::testSingleFile false
        trace add execution ::tcltest::test leave {apply {{command args} {
            ::tcltest::ReportTest [lindex $command 1] \
                $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)
        }}}
    }
    set last [dict create passed 0 failed 0]

    # a file that cannot be sourced to its end counts as one failure
    set broken [catch {interp eval $child [list source -encoding utf-8 $file]} message]
    array set counts [interp eval $child {array get ::tcltest::numTests}]
    interp delete $child
    if {$broken} {
        puts "[file tail $file]: error while sourcing: $message"
        incr failed
    }
    puts "[file tail $file]: $counts(Passed) passed, $counts(Skipped) skipped, $counts(Failed) failed"
    incr passed $counts(Passed)
    incr skipped $counts(Skipped)
    incr failed $counts(Failed)
}

# listed misses fail without failing the run
dict for {name reason} $misses {
    if {![dict exists $outcomes $name]} {
        continue
    }
    if {[dict get $outcomes $name] eq "failed"} {
        puts "listed miss: $name ($reason)"
        incr failed -1
    } else {
        puts "listed miss passed, remove it from tests/misses: $name"
    }
}

if {$skipped > 0} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
