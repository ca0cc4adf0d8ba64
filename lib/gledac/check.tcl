namespace eval ::gledac::check {
    variable rules [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] rules]

    # a line of the report of rules/array.py
    variable violation {^violation: (ring|shield|under_plate|keepout_tm1|nofill|lef_obs) .*, box -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ um$}
}

dict set ::gledac::usage check {usage: gledac check ?-only rules? ?-gds FILE? ?-lef FILE?

  -only rules  run the rule checks and not signoff
  -gds         the array's GDS (default build/gds/cdac12.gds)
  -lef         the array's LEF (default build/lef/cdac12.lef)

Runs the project's rule checks on the built array and its switch cells
and then signoff run signoff/cdac12.toml whole, from the project's
root: gledac rules (the wide-metal space rules and LU.b) on the array
and on build/gds/cdac_sw*.gds, and rules/array.py on the array and its
LEF (the dummy ring and the Cx rings, the Metal4 shield under the gaps
of Metal5, no bottom-plate line under another capacitor's plate, VSS
TopMetal1 4.9 um from each LTOP sheet, the NoMetFiller marker over the
arrays and every MIM with no nofill layer drawn, and the LEF's
obstruction on TopMetal2 over the arrays). Prints every violation with
its place and exits with 1 when any check finds one or cannot run, after
signoff has run.}

# the violations and figures of the array's own checks
proc ::gledac::check::array {gds lef} {
    variable violation
    variable rules
    foreach {path kind} [list $gds GDS $lef LEF] {
        if {![file readable $path]} {
            ::gledac::fail "no $kind of the array at $path; run make first"
        }
    }
    set script [file join $rules array.py]
    set klayout [auto_execok klayout]
    if {$klayout eq ""} {
        ::gledac::fail "klayout is not on PATH, and the array's rule check runs in it"
    }
    if {![file readable $script]} {
        ::gledac::fail "the array's rule check $script is missing"
    }
    lassign [::gledac::rules::measure $klayout $script [list -rd gds=[file normalize $gds] -rd lef=[file normalize $lef]] \
        $gds "the array's rule check"] status text
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^VIOLATIONS = ([0-9]+)$} [lindex $lines end] -> count]} {
        ::gledac::fail "the report of the array's rule check does not end with VIOLATIONS = N: \"[lindex $lines end]\""
    }
    set found {}
    set figures {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp $violation $line]} {
            lappend found $line
        } elseif {[regexp {^[A-Z][A-Z0-9_]* = \S.*$} $line]} {
            lappend figures $line
        } else {
            ::gledac::fail "cannot read this line of the report of the array's rule check: \"$line\""
        }
    }
    if {[llength $found] != $count || ($status == 0) != ($count == 0)} {
        ::gledac::fail "the report of the array's rule check lists [llength $found] violations, ends with VIOLATIONS = $count, and klayout exited with $status"
    }
    list $found $figures
}

proc ::gledac::command::check {arguments} {
    lassign [::gledac::options $arguments {} {-gds build/gds/cdac12.gds -lef build/lef/cdac12.lef} {-only}] values
    set signoff 1
    if {[dict exists $values -only]} {
        if {[dict get $values -only] ne "rules"} {
            ::gledac::fail "-only takes rules, got \"[dict get $values -only]\""
        }
        set signoff 0
    }
    set gds [dict get $values -gds]
    set failed {}

    # the rules that hold for any layout, on the array and the switches
    set switches [lsort [glob -nocomplain -directory [file dirname $gds] cdac_sw*.gds]]
    if {[llength $switches] == 0} {
        lappend failed "no switch cell beside $gds"
    }
    foreach path [concat [list $gds] $switches] {
        puts "rules of $path:"
        try {
            ::gledac::command::rules [list $path]
        } trap {GLEDAC INPUT} {message} {
            puts "check: $message"
            lappend failed $message
        }
    }

    # the array's own
    puts "the array's own rules of $gds:"
    try {
        lassign [::gledac::check::array $gds [dict get $values -lef]] found figures
        foreach line [concat $figures $found] {
            puts $line
        }
        ::gledac::print VIOLATIONS [llength $found]
        if {[llength $found] > 0} {
            lappend failed "[llength $found] violations of the array's own rules"
        }
    } trap {GLEDAC INPUT} {message} {
        puts "check: $message"
        lappend failed $message
    }

    if {$signoff} {
        set signoff_command [auto_execok signoff]
        if {$signoff_command eq ""} {
            lappend failed "signoff is not on PATH"
        } elseif {[catch {exec {*}$signoff_command run signoff/cdac12.toml >@ stdout 2>@ stderr}]} {
            lappend failed "signoff run signoff/cdac12.toml failed"
        }
    }
    if {[llength $failed] > 0} {
        ::gledac::fail "check failed: [join $failed {; }]"
    }
}
