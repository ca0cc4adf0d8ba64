package require Tcl 8.6

namespace eval ::gledac {
    namespace export main options integer
    namespace eval command {}

    # usage of each command, shown by "gledac command -help"
    variable usage [dict create]
    dict set usage weights {usage: gledac weights -n N -m M -p {p_1 ... p_M}

  -n  resolution N in bits
  -m  number of conversion cycles M, at least N
  -p  capacitor scale factors in unit capacitors, p_1 = 2^(N-1)

Prints N, M, p, W, z0, OR, OR_EQ16 and q of the unified description in
the thesis on SAR ADCs with digital redundancy, section 3.1.}
}

proc ::gledac::usage {} {
    variable usage
    set lines [list "usage: gledac command ?options?" "" "commands:"]
    foreach name [dict keys $usage] {
        lappend lines "  $name"
    }
    lappend lines "" "Run \"gledac command -help\" for the options of a command."
    join $lines \n
}

# errors the user can mend by changing the command line
proc ::gledac::fail {message} {
    throw {GLEDAC INPUT} $message
}

proc ::gledac::main {argv} {
    variable usage

    if {[llength $argv] == 0} {
        puts stderr [usage]
        return 1
    }
    set arguments [lassign $argv name]
    if {$name eq "-help"} {
        puts [usage]
        return 0
    }
    if {![dict exists $usage $name]} {
        puts stderr "gledac: unknown command \"$name\""
        puts stderr [usage]
        return 1
    }

    try {
        command::$name $arguments
    } trap {GLEDAC HELP} {} {
        puts [dict get $usage $name]
        return 0
    } trap {GLEDAC INPUT} {message} {
        puts stderr "gledac: $message"
        return 1
    } trap {GLEDAC INTERNAL} {message} {
        puts stderr "gledac: internal error: $message"
        return 1
    } on error {message details} {
        puts stderr "gledac: internal error: $message"
        puts stderr [dict get $details -errorinfo]
        return 1
    }
    return 0
}

# parse -name value pairs into a dict keyed by option name
proc ::gledac::options {arguments required {defaults {}}} {
    set known [concat $required [dict keys $defaults]]
    set values $defaults
    set given {}

    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name eq "-help"} {
            throw {GLEDAC HELP} help
        }
        if {$name ni $known} {
            if {[string match -* $name]} {
                fail "unknown option \"$name\", expected one of [join $known {, }]"
            }
            fail "unexpected argument \"$name\", expected one of [join $known {, }]"
        }
        # a following option name means this one was left without a value
        if {[llength $arguments] == 0 || [lindex $arguments 0] in $known} {
            fail "option $name needs a value"
        }
        if {$name in $given} {
            fail "option $name given twice"
        }
        set arguments [lassign $arguments value]
        dict set values $name $value
        lappend given $name
    }

    foreach name $required {
        if {$name ni $given} {
            fail "missing option $name"
        }
    }
    return $values
}

# decimal integer from user text
proc ::gledac::integer {label value} {
    # scan rather than expr, because tclsh 8.6 reads a leading zero as octal
    if {![regexp {^\s*[+-]?[0-9]+\s*$} $value]} {
        fail "$label must be an integer, got \"$value\""
    }
    scan $value %lld
}

proc ::gledac::print {name value} {
    puts "$name = $value"
}

proc ::gledac::command::weights {arguments} {
    set values [::gledac::options $arguments {-n -m -p}]
    set result [::gledac::redundancy::describe \
        [dict get $values -n] [dict get $values -m] [dict get $values -p]]

    dict for {name value} $result {
        if {$name in {p W q}} {
            set value "{$value}"
        }
        ::gledac::print $name $value
    }
}

package provide gledac 0.1
