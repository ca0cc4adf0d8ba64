package require Tcl 8.6
package require tcltest 2.5

# -testdir names another directory of test files; the rest goes to tcltest
set directory [file dirname [file normalize [info script]]]
set options {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-testdir"} {
        if {$i + 1 >= [llength $argv]} {
            puts "-testdir needs a directory"
            exit 1
        }
        set directory [file normalize [lindex $argv [incr i]]]
    } else {
        lappend options [lindex $argv $i]
    }
}

set passed 0
set failed 0
set skipped 0

# listed misses, one test name and a reason per line
set misses [dict create]
set path [file join $directory misses]
set shown [file join [file tail $directory] misses]
if {[file exists $path]} {
    set channel [open $path]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[regexp {^\s*(\S+)\s+(\S.*?)\s*$} $line -> name reason]} {
            dict set misses $name $reason
        } else {
            puts "$shown:$number: a test name and a reason are needed"
            incr failed
        }
    }
    close $channel
} else {
    puts "no list of misses at $path"
    incr failed
}

# outcome of every test, reported by the child interpreter after each
# one: passed, failed, skipped with its constraints, or not selected
set outcomes [dict create]
set unselected 0
proc record {name counts reasons} {
    global outcomes last unselected
    set before [dict get $last counts]
    if {[dict get $counts Failed] > [dict get $before Failed]} {
        dict set outcomes $name failed
    } elseif {[dict get $counts Passed] > [dict get $before Passed]} {
        dict set outcomes $name passed
    } elseif {[dict get $counts Skipped] > [dict get $before Skipped]} {
        set new {}
        dict for {reason count} $reasons {
            if {$reason in {userSpecifiedSkip userSpecifiedNonMatch}} {
                continue
            }
            if {![dict exists $last reasons $reason] || $count > [dict get $last reasons $reason]} {
                lappend new $reason
            }
        }
        if {[llength $new]} {
            dict set outcomes $name [list skipped "constraint [join $new {, }]"]
        } else {
            dict set outcomes $name unselected
            incr unselected
        }
    }
    set last [dict create counts $counts reasons $reasons]
}

set files [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $directory"
    incr failed
}

foreach file $files {
    set child [interp create]
    interp alias $child ::tcltest::ReportTest {} record
    interp eval $child [list set argv $options]
    interp eval $child {
        package require tcltest 2.5
        # keep cleanupTests from printing and clearing the counts
        set ::tcltest::testSingleFile false
        trace add execution ::tcltest::test leave {apply {{command args} {
            ::tcltest::ReportTest [lindex $command 1] \
                [array get ::tcltest::numTests] [array get ::tcltest::skippedBecause]
        }}}
    }
    set last [dict create counts {Passed 0 Failed 0 Skipped 0} reasons {}]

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

# a test skipped by a constraint did not check anything, so it fails;
# one left out by -match or -skip was left out on purpose
dict for {name outcome} $outcomes {
    if {[lindex $outcome 0] eq "skipped"} {
        puts "skipped: $name ([lindex $outcome 1])"
    }
}
incr failed [expr {$skipped - $unselected}]
if {$unselected > 0} {
    puts "$unselected not selected by -match or -skip"
}

# listed misses fail without failing the run; one that did not run fails
set excused 0
dict for {name reason} $misses {
    if {![dict exists $outcomes $name]} {
        puts "listed miss did not run: $name (in no test file)"
        incr failed
        continue
    }
    set outcome [dict get $outcomes $name]
    switch -- [lindex $outcome 0] {
        failed {
            puts "listed miss: $name ($reason)"
            incr failed -1
            incr excused
        }
        passed {
            puts "listed miss passed, remove it from $shown: $name"
        }
        skipped {
            puts "listed miss did not run: $name (skipped: [lindex $outcome 1])"
        }
        unselected {
            puts "listed miss not selected: $name"
        }
    }
}

puts "listed misses: $excused"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
