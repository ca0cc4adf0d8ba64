set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gledac

# -whole runs benches/steps_whole.sp on the whole netlist, switches and
# resistances included, in place of the capacitors alone; it takes
# about 5 minutes at tt and is run by hand to compare the two. -slots
# takes the plate that the extraction books through the Metal5 slots
# out of each LTOP's capacitance to VSS, with the slot areas from the
# report of rules/array.py.
proc steps_bench {root whole slots} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            ::gledac::fail "$name is not set: signoff runs this bench"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd [::gledac::real SIGNOFF_VDD $::env(SIGNOFF_VDD) "a supply in volts" {> 0} {<= 3.6}]
    set p $::gledac::cdac12
    set M [llength $p]
    set N 12
    set kit [::gledac::kit libs.tech ngspice osdi]
    set models [lsort [glob -nocomplain -directory $kit *.osdi]]
    if {[llength $models] == 0} {
        ::gledac::fail "no compiled models (*.osdi) in $kit"
    }

    if {$whole} {
        if {![file readable $::env(SIGNOFF_NETLIST)]} {
            ::gledac::fail "no netlist at $::env(SIGNOFF_NETLIST)"
        }
        set channel [open [file join $dir cdac12.spice] w]
        puts $channel ".include [file normalize $::env(SIGNOFF_NETLIST)]"
        close $channel
        set deck steps_whole.sp
    } else {
        if {$slots ne ""} {
            set areas [::gledac::build::read_slots $slots]
        }
        set reduced [::gledac::steps::reduce $::env(SIGNOFF_NETLIST) $M]
        if {$slots ne ""} {
            set reduced [::gledac::steps::take_slots $reduced $areas]
        }
        ::gledac::steps::write_reduced $reduced $M [file join $dir cdac12_c.spice] $::env(SIGNOFF_NETLIST)
        set deck steps.sp
    }
    if {[file normalize $::env(SIGNOFF_HEADER)] ne [file normalize [file join $dir header.spice]]} {
        file copy -force $::env(SIGNOFF_HEADER) [file join $dir header.spice]
    }
    set init [list "set num_threads=1"]
    foreach model $models {
        lappend init "osdi '$model'"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $init \n]
    close $channel
    file copy -force [file join $root benches $deck] [file join $dir steps.sp]

    set log [file join $dir steps.log]
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && exec ngspice -b steps.sp -o steps.log" 2>@1} message]} {
        ::gledac::fail "ngspice failed on $dir/steps.sp: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(?:^Error|Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        ::gledac::fail "ngspice: $line (see $log)"
    }

    # The step of each capacitor in LSB of 2 vdd / 2^N, against the mean
    # of the level before and after its move. D = 1 moves the estimate
    # up by the weight of the capacitor and the differential TOP down.
    set lsb [expr {2.0 * $vdd / (1 << $N)}]
    set steps {}
    for {set i 2} {$i <= $M} {incr i} {
        set values {}
        foreach phase {before during after} {
            set name [format %s_c%02d $phase $i]
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
                ::gledac::fail "no measure $name in $log"
            }
            lappend values $value
        }
        lassign $values before during after
        lappend steps [expr {(($before + $after) / 2.0 - $during) / $lsb}]
    }
    set analog [::gledac::steps::weights $steps $p]
    lassign [::gledac::steps::compare $analog $p] error worst
    set figures [::gledac::steps::figures $N $analog $p]

    set i 1
    foreach step $steps {
        ::gledac::print [format step_c%02d [incr i]] [format %.4f $step]
    }
    ::gledac::print gain [format %.6f [expr {[tcl::mathop::+ {*}$steps] / [tcl::mathop::+ {*}[lrange $p 1 end]]}]]
    ::gledac::print weight_err_max [format %.4f $error]
    ::gledac::print weight_err_cap $worst
    ::gledac::print dnl_max [format %.4f [dict get $figures dnl_max]]
    ::gledac::print inl_max [format %.4f [dict get $figures inl_max]]
    ::gledac::print missing_codes [dict get $figures missing]
    ::gledac::print dnl_levels [format %.4f [dict get $figures dnl_levels]]
    ::gledac::print dnl_ok [expr {[dict get $figures dnl_max] <= 1.0 ? 1 : 0}]
}

set whole 0
set slots ""
if {$argv eq "-whole"} {
    set whole 1
} elseif {[llength $argv] == 2 && [lindex $argv 0] eq "-slots"} {
    set slots [lindex $argv 1]
} elseif {$argv ne ""} {
    puts stderr "usage: tclsh benches/steps.tcl ?-whole | -slots REPORT?"
    exit 1
}
if {[catch {steps_bench $root $whole $slots} message]} {
    puts stderr "steps: $message"
    exit 1
}
