namespace eval ::gledac::rules {
    variable script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] rules metal_space.py]

    variable violation {^violation: \S+ \S+, space [0-9.]+ um \(least [0-9.]+ um\) over a run of [0-9.]+ um, box -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ um$}
}

dict set ::gledac::usage rules {usage: gledac rules FILE.gds ?-top CELL?

  FILE.gds  layout in GDS
  -top      cell to check (default the only top cell of the layout)

Checks the drawn metal of the cell and of every cell below it against
the wide-metal space rules of SG13G2, with KLayout in batch mode
(rules/metal_space.py):

  M1.e         0.22 um on Metal1 beside a line wider than 0.3 um
  M2.e..M5.e   0.24 um on Metal2 to Metal5 beside a line wider than
               0.39 um
  M1.f..M5.f   0.6 um on Metal1 to Metal5 beside a line wider than
               10 um
  TM2.bR       5 um on TopMetal2 beside a line wider than 5 um

each where the two run parallel over more than 1 um (10 um for M1.f to
M5.f, 50 um for TM2.bR). Prints one line per violation with its layer,
rule, space, run and box in um, then VIOLATIONS = N, and exits with 1
when N is above 0 or the check cannot run.}

# last line of klayout's stderr, without the script's prefix
proc ::gledac::rules::reason {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    if {[llength $lines] == 0} {
        return ""
    }
    regsub {^metal_space: } [lindex $lines end] {} last
    return $last
}

# the report's lines, each checked, and the count of violations
proc ::gledac::rules::parse {text status gds} {
    variable violation
    set lines [split [string trimright $text \n] \n]
    if {$text eq ""} {
        ::gledac::fail "the wide-metal space check of $gds wrote an empty report"
    }
    set last [lindex $lines end]
    if {![regexp {^VIOLATIONS = ([0-9]+)$} $last -> count]} {
        ::gledac::fail "the report of the wide-metal space check of $gds does not end with VIOLATIONS = N: \"$last\""
    }
    set found [lrange $lines 0 end-1]
    foreach line $found {
        if {![regexp $violation $line]} {
            ::gledac::fail "cannot read this line of the report of the wide-metal space check of $gds: \"$line\""
        }
    }
    set count [scan $count %d]
    if {[llength $found] != $count} {
        ::gledac::fail "the report of the wide-metal space check of $gds lists [llength $found] violations but ends with VIOLATIONS = $count"
    }
    if {($status == 0) != ($count == 0)} {
        ::gledac::fail "klayout exited with status $status while the report of $gds lists $count violations"
    }
    list $found $count
}

proc ::gledac::command::rules {arguments} {
    variable ::gledac::rules::script

    if {[llength $arguments] == 0} {
        ::gledac::fail "missing the GDS file: gledac rules FILE.gds ?-top CELL?"
    }
    set arguments [lassign $arguments gds]
    if {$gds eq "-help"} {
        throw {GLEDAC HELP} help
    }
    if {[string match -* $gds]} {
        ::gledac::fail "the GDS file comes before the options, got \"$gds\""
    }
    lassign [::gledac::options $arguments {} {} {-top}] values

    if {![file exists $gds]} {
        ::gledac::fail "no GDS file $gds"
    }
    if {![file isfile $gds] || ![file readable $gds]} {
        ::gledac::fail "cannot read the GDS file $gds"
    }
    set klayout [auto_execok klayout]
    if {$klayout eq ""} {
        ::gledac::fail "klayout is not on PATH, and the wide-metal space check runs in it"
    }
    if {![file readable $script]} {
        ::gledac::fail "the wide-metal space check $script is missing"
    }

    set defines [list -rd gds=[file normalize $gds]]
    if {[dict exists $values -top]} {
        lappend defines -rd top=[dict get $values -top]
    }
    close [file tempfile report]
    close [file tempfile errors]
    lappend defines -rd report=$report

    try {
        # the report is written last, so a check that stops leaves none
        file delete $report
        set code [catch {exec {*}$klayout -b -r $script {*}$defines 2> $errors} output options]
        set status 0
        if {$code} {
            set details [dict get $options -errorcode]
            switch -- [lindex $details 0] {
                CHILDSTATUS {
                    set status [lindex $details 2]
                }
                CHILDKILLED {
                    ::gledac::fail "klayout was stopped by [lindex $details 2] while checking $gds"
                }
                default {
                    ::gledac::fail "klayout did not run: $output"
                }
            }
        }
        set reason [::gledac::rules::reason $errors]
        if {$status ni {0 1}} {
            if {$reason eq ""} {
                set reason "klayout exited with status $status"
            }
            ::gledac::fail $reason
        }
        if {![file exists $report]} {
            set message "the wide-metal space check of $gds wrote no report (klayout exited with status $status)"
            if {$reason ne ""} {
                append message ": $reason"
            }
            ::gledac::fail $message
        }
        set channel [open $report]
        set text [read $channel]
        close $channel
    } finally {
        file delete $report $errors
    }

    lassign [::gledac::rules::parse $text $status $gds] found count
    foreach line $found {
        puts $line
    }
    ::gledac::print VIOLATIONS $count
    if {$count > 0} {
        ::gledac::fail "$count wide-metal space [expr {$count == 1 ? "violation" : "violations"}] in $gds"
    }
}
