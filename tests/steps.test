package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require gledac

source [file join $root tests helpers.tcl]

# A netlist of a cdac12 with M = 3: one capacitor in the MSB array
# (C2) and one in the LSB array (C3), a bridge MIM, a switch
# subcircuit with a transistor, and extracted pieces of nets joined by
# resistors.
set ports {TOPP TOPN LTOPP LTOPN S2 S3 D2 D3 DB2 DB3 REF VCM VDD VSS}
proc small {{extra {}}} {
    global ports
    join [concat [list "* made by tests/steps.test" ".subckt cdac12 $ports" \
        "X1 TOPP__a1 bp2__b1 cap_cmim l=1.15u w=1.15u" \
        "X2 TOPP bp2__b2 cap_cmim l=1.15u" "+ w=1.15u" \
        "X3 LTOPP BP3 cap_cmim l=1.15u w=1.15u" \
        "X4 LTOPP TOPP cap_cmim l=1.15u w=1.15u" \
        "X5 TOPN BN2 cap_cmim l=1.15u w=1.15u" \
        "X6 LTOPN BN3 cap_cmim l=1.15u w=1.15u" \
        "X7 LTOPN TOPN cap_cmim l=1.15u w=1.15u" \
        "X8 VSS VSS cap_cmim l=1.15u w=1.15u" \
        "X9 BP2 BP3 cap_cmim l=1.15u w=1.15u" \
        "Rw1 TOPP__a1 TOPP 0.1" "Rw2 bp2__b1 bp2__b2 0.1" "Rw3 bp2__b2 BP2 0.1" \
        "C1 TOPP__a1 VSS 1f" "C2 TOPP xsw_g 2f" "C3 LTOPP BP2 0.5f" "C4 LTOPP__z BP2 0.25f" \
        "Rw4 LTOPP__z LTOPP 1" "C5 BP2 BP3 3f" "C6 TOPP TOPP__a1 9f" \
        "XSW S2 D2 BP2 REF VCM VDD VSS sw"] $extra [list ".ends" \
        ".subckt sw S D BOT REF VCM VDD VSS" "XM1 BOT g VCM VSS sg13_lv_nmos w=1u l=0.13u" \
        "C1 g BOT 1f" ".ends"]] \n
}

proc reduce_text {text} {
    set path [makeFile $text cells.spice]
    try {
        ::gledac::steps::reduce $path 3
    } finally {
        removeFile cells.spice
    }
}

# the reduction
test steps-1.1 {the capacitors that touch a floating node are kept, collapsed to one node a net} -body {
    set reduced [reduce_text [small]]
    list [lsort [lmap mim [dict get $reduced mims] {lrange $mim 0 1}]] [dict get $reduced couplings] \
        [dict get $reduced read_mims] [dict get $reduced transistors]
} -result {{{LTOPN BN3} {LTOPN TOPN} {LTOPP BP3} {LTOPP TOPP} {TOPN BN2} {TOPP BP2} {TOPP BP2}} {{TOPP VSS} 3.0 {BP2 LTOPP} 0.75} 9 1}

test steps-1.2 {a node of a switch is static and goes to VSS; a coupling to a node of its own net is dropped} -body {
    set reduced [reduce_text [small]]
    dict get [dict get $reduced couplings] {TOPP VSS}
} -result 3.0

test steps-1.3 {a missing netlist is an error} -body {
    ::gledac::steps::reduce [file join [temporaryDirectory] none.spice] 3
} -returnCodes error -match glob -result {no netlist at */none.spice}

test steps-1.4 {a line that is not read is an error with its number} -body {
    reduce_text [small [list "V1 TOPP 0 1"]]
} -returnCodes error -match glob -result {*cells.spice:24: cannot read "V1 TOPP 0 1"}

test steps-1.5 {a capacitor without a value is an error} -body {
    reduce_text [small [list "C9 TOPP VSS many"]]
} -returnCodes error -match glob -result {*a capacitor needs two nodes and a value*}

test steps-1.6 {a floating node without a MIM is an error} -body {
    reduce_text [string map {"X6 LTOPN BN3" "X6 VCM BN3" "X7 LTOPN TOPN" "X7 VCM TOPN"} [small]]
} -returnCodes error -match glob -result {*no cap_cmim on the floating node LTOPN}

test steps-1.7 {a bottom plate without a MIM is an error} -body {
    reduce_text [string map {"X3 LTOPP BP3" "X3 LTOPP VCM"} [small]]
} -returnCodes error -match glob -result {*no cap_cmim on the bottom plate BP3}

test steps-1.8 {a resistor that joins two nets is an error} -body {
    reduce_text [small [list "Rw9 LTOPP__z TOPP 1"]]
} -returnCodes error -match glob -result {*resistors join the nets*}

test steps-1.9 {a netlist without cdac12 is an error} -body {
    reduce_text [string map {".subckt cdac12 " ".subckt other "} [small]]
} -returnCodes error -match glob -result {*no subcircuit cdac12}

test steps-1.10 {an instance of an unknown subcircuit is an error} -body {
    reduce_text [small [list "X10 TOPP VSS mystery"]]
} -returnCodes error -match glob -result {*no subcircuit or kit device mystery}

test steps-1.11 {a missing port of cdac12 is an error} -body {
    reduce_text [string map {" DB3 REF" " REF"} [small]]
} -returnCodes error -match glob -result {*cdac12 has no port DB3}

test steps-1.12 {the reduced subcircuit has the ports of the bench and every kept element} -body {
    set reduced [reduce_text [small]]
    set path [file join [temporaryDirectory] cdac12_c.spice]
    ::gledac::steps::write_reduced $reduced 3 $path small
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    list [lsearch -inline $lines .subckt*] [llength [lsearch -all $lines XM*]] [lsearch -all -inline $lines CP*]
} -result {{.subckt cdac12_c TOPP TOPN LTOPP LTOPN BP2 BP3 BN2 BN3 S2 S3 D2 D3 DB2 DB3 REF VCM VDD VSS} 7 {{CP1 TOPP VSS 3f} {CP2 BP2 LTOPP 0.75f}}}

# weights from steps
test steps-2.1 {the weights add up to the claimed full scale} -body {
    lmap weight [::gledac::steps::weights {4.0 2.0 1.0 1.0} {8 4 2 1 1}] {format %.4f $weight}
} -result {4.0000 2.0000 1.0000 1.0000}

test steps-2.2 {a gain of the array drops out of the weights} -body {
    lmap weight [::gledac::steps::weights {3.6 1.8 0.9 0.9} {8 4 2 1 1}] {format %.4f $weight}
} -result {4.0000 2.0000 1.0000 1.0000}

test steps-2.3 {a step of zero or below is an error} -body {
    ::gledac::steps::weights {4.0 2.0 0.0 1.0} {8 4 2 1 1}
} -returnCodes error -result {a step of 0.0: every step must be above 0}

test steps-2.4 {a step count that does not match the array is an error} -body {
    ::gledac::steps::weights {4.0 2.0 1.0} {8 4 2 1 1}
} -returnCodes error -result {3 steps for 4 capacitors}

test steps-2.5 {the worst weight is found where it comes first} -body {
    set result [::gledac::steps::compare {4.2 2.04 1.0 1.0} {8 4 2 1 1}]
    list [format %.2f [lindex $result 0]] [lindex $result 1]
} -result {5.00 2}

test steps-2.6 {the worst weight is found where it comes last} -body {
    set result [::gledac::steps::compare {4.04 2.0 1.0 1.05} {8 4 2 1 1}]
    list [format %.2f [lindex $result 0]] [lindex $result 1]
} -result {5.00 5}

# the bench on the schematic netlist at tt, as signoff sim --schematic
# gives it: the netlist of gledac build and the capacitor cells
proc schematic {edit} {
    global root
    set text ""
    foreach file [list [file join $root build spice cdac12.spice] [file join $root cells cdac_unit.spice] \
            [file join $root cells cdac_bridge.spice] [file join $root cells cdac_dummy.spice]] {
        if {![file readable $file]} {
            error "no $file: run make first"
        }
        set channel [open $file]
        append text [read $channel] \n
        close $channel
    }
    {*}$edit $text
}

proc bench {text} {
    global root
    set dir [file join [temporaryDirectory] steps_bench]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir cells.spice] w]
    puts $channel $text
    close $channel
    set kit [::gledac::kit libs.tech ngspice models]
    set channel [open [file join $dir header.spice] w]
    puts $channel [join [list "* tt" ".lib $kit/cornerMOSlv.lib mos_tt" ".lib $kit/cornerCAP.lib cap_typ" \
        ".temp 27" ".param vdd=1.2"] \n]
    close $channel
    set saved [array get ::env]
    set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 1.2
    try {
        lassign [execute [info nameofexecutable] [file join $root benches steps.tcl]] status output errors
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
        file delete -force $dir
    }
    if {$status != 0} {
        error "steps bench: $errors"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test steps-2.7 {the bench command without signoff's environment, or with a garbled netlist, exits 1 with a message} -body {
    global root
    set saved [array get ::env]
    array unset ::env SIGNOFF_*
    try {
        lassign [execute [info nameofexecutable] [file join $root benches steps.tcl]] status output errors
        set result [list $status $errors]
        set dir [file join [temporaryDirectory] steps_garbled]
        file mkdir $dir
        set channel [open [file join $dir cells.spice] w]
        set ports [lsearch -all -inline -not -regexp [::gledac::steps::ports 15] {^B[PN]}]
        puts $channel [join [list "* made by tests/steps.test" ".subckt cdac12 $ports" "C9 TOPP VSS many" ".ends"] \n]
        close $channel
        set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
        set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
        set ::env(SIGNOFF_DIR) $dir
        set ::env(SIGNOFF_VDD) 1.2
        lassign [execute [info nameofexecutable] [file join $root benches steps.tcl]] status output errors
        lappend result $status [regsub {^.*cells.spice} $errors {}] $output
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
        file delete -force [file join [temporaryDirectory] steps_garbled]
    }
    set result
} -result {1 {steps: SIGNOFF_NETLIST is not set: signoff runs this bench} 1 {:3: a capacitor needs two nodes and a value, got "C9 TOPP VSS many"} {}}

# The slot plate: 100 um2 of slots is 1.9309 fF of the kit's TopMetal1
# to Metal4 plate of 19.309 aF/um2
test steps-2.8 {the slot plate is taken from each LTOP's capacitance to VSS, by hand} -body {
    set reduced [dict create mims {} couplings {{LTOPP VSS} 5.0 {LTOPN VSS} 4.0 {TOPP VSS} 3.0}]
    set taken [::gledac::steps::take_slots $reduced {LTOPP 100.0 LTOPN 50.0}]
    list [lmap pair {{LTOPP VSS} {LTOPN VSS} {TOPP VSS}} {format %.5f [dict get $taken couplings $pair]}] \
        [lmap side {LTOPP LTOPN} {format %.5f [dict get $taken slots $side]}]
} -result {{3.06910 3.03455 3.00000} {1.93090 0.96545}}

test steps-2.9 {a slot plate just within LTOP's capacitance to VSS is taken, one just past it or no capacitance to VSS is an error} -body {
    set result {}
    foreach value {1.9310 1.9308} {
        set reduced [dict create mims {} couplings [list {LTOPP VSS} $value {LTOPN VSS} 4.0]]
        if {[catch {::gledac::steps::take_slots $reduced {LTOPP 100.0 LTOPN 100.0}} message]} {
            lappend result $message
        } else {
            lappend result [format %.4f [dict get $message couplings {LTOPP VSS}]]
        }
    }
    lappend result [catch {::gledac::steps::take_slots [dict create mims {} couplings {{LTOPP VSS} 5.0}] {LTOPP 1.0 LTOPN 1.0}} message] $message
} -result {0.0001 {the slot plate of LTOPP (1.9309 fF) exceeds its capacitance to VSS (1.9308 fF)} 1 {the reduced netlist has no capacitance from LTOPN to VSS to take the slots from}}

test steps-2.10 {the bench command refuses an unknown option, and -slots with a missing report exits 1 with a message} -body {
    global root
    set saved [array get ::env]
    try {
        lassign [execute [info nameofexecutable] [file join $root benches steps.tcl] -plate] status output errors
        set result [list $status $errors]
        set dir [file join [temporaryDirectory] steps_slots]
        file mkdir $dir
        set channel [open [file join $dir cells.spice] w]
        puts $channel [small]
        close $channel
        set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
        set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
        set ::env(SIGNOFF_DIR) $dir
        set ::env(SIGNOFF_VDD) 1.2
        lassign [execute [info nameofexecutable] [file join $root benches steps.tcl] -slots [file join $dir none.txt]] status output errors
        lappend result $status [regsub { at .*none.txt} $errors { at none.txt}]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
        file delete -force [file join [temporaryDirectory] steps_slots]
    }
    set result
} -result {1 {usage: tclsh benches/steps.tcl ?-whole | -slots REPORT?} 1 {steps: no report of rules/array.py at none.txt}}

# the weights limit of signoff/cdac12.toml
set limit 2.0

set schematic_figures [bench [schematic {string cat}]]

test steps-3.1 {the steps of the schematic netlist at tt hold the claimed weights} -body {
    expr {[dict get $schematic_figures weight_err_max] < $limit}
} -result 1

test steps-3.1b {the schematic netlist at tt has no missing code} -body {
    dict get $schematic_figures missing_codes
} -result 0

test steps-3.2 {the steps of C2 and C15 agree with a hand calculation of the charge balance} -body {
    # units of one MIM (2.16775 fF); on TOP: C2, C3, C4 and the 14 spares;
    # on LTOP: C5 to C15, C0 and Cx with the committed trim, and the
    # 10.04 fF load; Cs between them
    set trim [::gledac::build::read_trim [file join $root cells cdac12.trim]]
    set msb [expr {872 + 501 + 288 + 14}]
    set lsb [expr {660 + 380 + 216 + 124 + 72 + 40 + 24 + 12 + 8 + 4 + 4 + 4 + 276 + $trim + 10.04 / 2.16775}]
    set cs 608.0
    set det [expr {($msb + $cs) * ($lsb + $cs) - $cs * $cs}]
    # a move of vdd at one side's plate and of -vdd at the other's is
    # 2048 LSB of 2 vdd / 4096
    set c02 [expr {2048.0 * 872 * ($lsb + $cs) / $det}]
    set c15 [expr {2048.0 * 4 * $cs / $det}]
    set figures $schematic_figures
    list [expr {abs([dict get $figures step_c02] / $c02 - 1) < 5e-4}] \
        [expr {abs([dict get $figures step_c15] / $c15 - 1) < 5e-4}]
} -result {1 1}

test steps-3.3 {C13 and C14 swapped in the netlist fail the weights limit} -body {
    set figures [bench [schematic {string map {" BP13 " " BP14 " " BP14 " " BP13 " " BN13 " " BN14 " " BN14 " " BN13 "}}]]
    list [expr {[dict get $figures weight_err_max] >= $limit}] [dict get $figures weight_err_cap]
} -result {1 14}

test steps-3.4 {C9 drawn twice its size fails the weights limit} -body {
    set double [apply {{text} {
        set lines {}
        foreach line [split $text \n] {
            lappend lines $line
            if {[regexp {^X([PN])C9_(\d+) (.*)$} $line -> side n rest]} {
                lappend lines "X${side}C9_d$n $rest"
            }
        }
        join $lines \n
    }} [schematic {string cat}]]
    set figures [bench $double]
    list [expr {[dict get $figures weight_err_max] >= $limit}] [dict get $figures weight_err_cap]
} -result {1 9}

cleanupTests
