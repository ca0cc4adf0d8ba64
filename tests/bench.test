package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# the summary measures of the switch testbenches, taken from the decks
set decks [dict create]
foreach {deck name} {switch_dead.sp dead_min switch.sp tau_vcm_max} {
    set channel [open [file join $root benches $deck]]
    dict set decks $name [lsearch -all -inline -regexp [split [read $channel] \n] "^\\.meas tran $name "]
    close $channel
}
set summaries [concat {*}[dict values $decks]]

set dead_inputs {}
set tau_inputs {}
foreach cell {small large} {
    foreach edge {rise_d0 fall_d0 rise_d1 fall_d1} {
        lappend dead_inputs ${cell}_dead_$edge
    }
    foreach path {from_ref from_vss} {
        lappend tau_inputs ${cell}_tau_vcm_$path
    }
}

# run the summaries on given input values in ngspice; a value of
# "fails" makes that input a measure that finds nothing
proc summarise {values} {
    global summaries
    set lines [list "summary measures" "r1 a 0 1k" "v1 a 0 1" ".tran 1n 10n" ".meas tran level avg v(a) from=0 to=10n"]
    dict for {name value} $values {
        if {$value eq "fails"} {
            lappend lines ".meas tran $name find v(a) when v(a)=7"
        } else {
            lappend lines ".meas tran $name param='$value'"
        }
    }
    lappend lines {*}$summaries .end
    set path [makeFile [join $lines \n] summary.sp]
    catch {exec ngspice -b $path 2>@1} output
    removeFile summary.sp
    set result [dict create]
    foreach name {dead_min tau_vcm_max} {
        if {[regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
            dict set result $name $value
        } else {
            dict set result $name missing
        }
    }
    return $result
}

proc values {names low high position} {
    set values [dict create]
    set i 0
    foreach name $names {
        dict set values $name [expr {$i == $position ? $low : $high + $i}]
        incr i
    }
    return $values
}

test bench-1.1 {each summary is in its own deck, once} -body {
    list [llength [dict get $decks dead_min]] [llength [dict get $decks tau_vcm_max]]
} -result {1 1}

test bench-1.2 {dead_min is the least of the eight dead times, wherever it stands} -body {
    set found {}
    for {set position 0} {$position < 8} {incr position} {
        set values [dict merge [values $dead_inputs -40 200 $position] [values $tau_inputs 1 2 -1]]
        lappend found [expr {[dict get [summarise $values] dead_min]}]
    }
    set found
} -result {-40.0 -40.0 -40.0 -40.0 -40.0 -40.0 -40.0 -40.0}

test bench-1.3 {tau_vcm_max is the greatest of the four time constants, wherever it stands} -body {
    set found {}
    for {set position 0} {$position < 4} {incr position} {
        set values [dict merge [values $dead_inputs 100 200 -1] [values $tau_inputs 9.5 1 $position]]
        lappend found [expr {[dict get [summarise $values] tau_vcm_max]}]
    }
    set found
} -result {9.5 9.5 9.5 9.5}

test bench-1.4 {two unequal dead times swapped give the same least} -body {
    set values [dict merge [values $dead_inputs 100 200 -1] [values $tau_inputs 1 2 -1]]
    dict set values small_dead_rise_d1 150
    dict set values large_dead_fall_d0 120
    set first [dict get [summarise $values] dead_min]
    dict set values small_dead_rise_d1 120
    dict set values large_dead_fall_d0 150
    list [expr {$first}] [expr {[dict get [summarise $values] dead_min]}]
} -result {120.0 120.0}

test bench-1.5 {a dead time that was not measured leaves dead_min unmeasured} -body {
    set values [dict merge [values $dead_inputs 100 200 -1] [values $tau_inputs 1 2 -1]]
    dict set values large_dead_rise_d1 fails
    dict get [summarise $values] dead_min
} -result failed

test bench-1.6 {a time constant that was not measured leaves tau_vcm_max unmeasured} -body {
    set values [dict merge [values $dead_inputs 100 200 -1] [values $tau_inputs 1 2 -1]]
    dict set values small_tau_vcm_from_vss fails
    dict get [summarise $values] tau_vcm_max
} -result failed

test bench-1.7 {a failed first argument of min leaves dead_min unmeasured} -body {
    set values [dict merge [values $dead_inputs 100 200 -1] [values $tau_inputs 1 2 -1]]
    dict set values small_dead_rise_d0 fails
    dict get [summarise $values] dead_min
} -result failed

test bench-1.8 {a failed first argument of max leaves tau_vcm_max unmeasured} -body {
    set values [dict merge [values $dead_inputs 100 200 -1] [values $tau_inputs 1 2 -1]]
    dict set values small_tau_vcm_from_ref fails
    dict get [summarise $values] tau_vcm_max
} -result failed

cleanupTests
