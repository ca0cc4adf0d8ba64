namespace eval ::gledac::rules {
    variable folder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] rules]
    variable script [file join $folder metal_space.py]
    variable latchup [file join $folder latchup.py]

    variable violation {^violation: \S+ \S+, space [0-9.]+ um \(least [0-9.]+ um\) over a run of [0-9.]+ um, box -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ um$}
    variable latchup_violation {^violation: LU\.b, N\+ active [0-9.]+ um from the nearest substrate tie \(most [0-9.]+ um\), box -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ um$}
    variable farthest {^LUB_FARTHEST_UM = ([0-9.]+, N\+ area box -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ um|none, no front-end layer in cell \S+)$}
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
M5.f, 50 um for TM2.bR). Then measures LU.b (rules/latchup.py): every
point of N+ active outside NWell (Activ not under pSD, gates included)
must lie within 20 um of a substrate tie (Activ under pSD outside
NWell). A layout without any front-end layer (Activ, GatPoly, pSD,
NWell) is checked for the metal rules alone, and one that holds
GatPoly, pSD or NWell without Activ is an error. Prints one line per
violation with its layer, rule, space, run and box in um, or for LU.b
its distance and the box of the part beyond 20 um, then
LUB_FARTHEST_UM = D with the box of its N+ area when LU.b was measured,
then VIOLATIONS = N over both checks, and exits with 1 when N is above
0 or a check cannot run.}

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
    regsub {^(metal_space|latchup|array): } [lindex $lines end] {} last
    return $last
}

# the report's lines, the last checked for the count
proc ::gledac::rules::lines {text status gds what} {
    set lines [split [string trimright $text \n] \n]
    if {$text eq ""} {
        ::gledac::fail "$what of $gds wrote an empty report"
    }
    set last [lindex $lines end]
    if {![regexp {^VIOLATIONS = ([0-9]+)$} $last -> count]} {
        ::gledac::fail "the report of $what of $gds does not end with VIOLATIONS = N: \"$last\""
    }
    list [lrange $lines 0 end-1] [scan $count %d]
}

proc ::gledac::rules::agree {found count status gds what} {
    if {[llength $found] != $count} {
        ::gledac::fail "the report of $what of $gds lists [llength $found] violations but ends with VIOLATIONS = $count"
    }
    if {($status == 0) != ($count == 0)} {
        ::gledac::fail "klayout exited with status $status while the report of $gds lists $count violations"
    }
}

# the report's lines, each checked, and the count of violations
proc ::gledac::rules::parse {text status gds} {
    variable violation
    set what "the wide-metal space check"
    lassign [lines $text $status $gds $what] found count
    foreach line $found {
        if {![regexp $violation $line]} {
            ::gledac::fail "cannot read this line of the report of $what of $gds: \"$line\""
        }
    }
    agree $found $count $status $gds $what
    list $found $count
}

# the violations of LU.b, its farthest distance (empty for a layout
# without front-end layers) and the count
proc ::gledac::rules::parse_latchup {text status gds} {
    variable latchup_violation
    variable farthest
    set what "the LU.b check"
    lassign [lines $text $status $gds $what] found count
    if {[llength $found] == 0} {
        ::gledac::fail "the report of $what of $gds has no LUB_FARTHEST_UM line before VIOLATIONS = N"
    }
    set figure [lindex $found end]
    set found [lrange $found 0 end-1]
    if {![regexp $farthest $figure -> value]} {
        ::gledac::fail "the report of $what of $gds does not give LUB_FARTHEST_UM = D before VIOLATIONS = N: \"$figure\""
    }
    foreach line $found {
        if {![regexp $latchup_violation $line]} {
            ::gledac::fail "cannot read this line of the report of $what of $gds: \"$line\""
        }
    }
    agree $found $count $status $gds $what
    if {[string match none,* $value]} {
        if {$count > 0} {
            ::gledac::fail "the report of $what of $gds lists violations in a layout without front-end layers"
        }
        set value ""
    }
    list $found $value $count
}

# Runs one check in klayout and returns its exit status (0 or 1) and
# its report.
proc ::gledac::rules::measure {klayout script defines gds what} {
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
        set reason [reason $errors]
        if {$status ni {0 1}} {
            if {$reason eq ""} {
                set reason "klayout exited with status $status"
            }
            ::gledac::fail $reason
        }
        if {![file exists $report]} {
            set message "$what of $gds wrote no report (klayout exited with status $status)"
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
    list $status $text
}

proc ::gledac::rules::counted {count noun} {
    return "$count $noun [expr {$count == 1 ? "violation" : "violations"}]"
}

proc ::gledac::command::rules {arguments} {
    variable ::gledac::rules::script
    variable ::gledac::rules::latchup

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
    if {![file readable $latchup]} {
        ::gledac::fail "the LU.b check $latchup is missing"
    }

    set defines [list -rd gds=[file normalize $gds]]
    if {[dict exists $values -top]} {
        lappend defines -rd top=[dict get $values -top]
    }

    lassign [::gledac::rules::measure $klayout $script $defines $gds "the wide-metal space check"] status text
    lassign [::gledac::rules::parse $text $status $gds] found count
    foreach line $found {
        puts $line
    }

    lappend defines -rd frontend=optional
    lassign [::gledac::rules::measure $klayout $latchup $defines $gds "the LU.b check"] status text
    lassign [::gledac::rules::parse_latchup $text $status $gds] latchup_found farthest latchup_count
    foreach line $latchup_found {
        puts $line
    }
    if {$farthest ne ""} {
        ::gledac::print LUB_FARTHEST_UM $farthest
    }

    ::gledac::print VIOLATIONS [expr {$count + $latchup_count}]
    set counts {}
    if {$count > 0} {
        lappend counts [::gledac::rules::counted $count "wide-metal space"]
    }
    if {$latchup_count > 0} {
        lappend counts [::gledac::rules::counted $latchup_count LU.b]
    }
    if {[llength $counts] > 0} {
        ::gledac::fail "[join $counts " and "] in $gds"
    }
}
