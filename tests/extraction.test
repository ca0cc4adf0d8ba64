package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require gledac

source [file join $root tests helpers.tcl]

# A small split array for the measurements: C2 in the MSB array, C3
# and C4 in the LSB array, k = 4. Each MIM of 1.15 um by 1.15 um
# carries 2.16775 fF by the kit's area and edge terms.
set sizes [dict create M 4 m 2 k 4]
set mim 2.16775

# A netlist of side P: two MIMs of C2 on TOPP, one of C3 and one of C4
# on LTOPP, four bridge MIMs and two on VCM; parasitics in fF
proc netlist {parasitics} {
    set lines {"* made by tests/extraction.test" ".subckt cdac12 TOPP LTOPP VSS"}
    foreach {name top bottom} {1 TOPP BP2 2 TOPP BP2 3 LTOPP BP3 4 LTOPP BP4 5 LTOPP TOPP 6 LTOPP TOPP 7 LTOPP TOPP 8 LTOPP TOPP 9 LTOPP VCM 10 LTOPP VCM} {
        lappend lines "X$name ${top}__a$name ${bottom}__b$name cap_cmim l=1.15u w=1.15u"
    }
    set n 0
    dict for {pair value} $parasitics {
        lassign $pair a b
        lappend lines "Cw[incr n] ${a}__p$n ${b} ${value}f"
    }
    lappend lines "R1 LTOPP__a3 LTOPP__a4 0.5" ".ends"
    join $lines \n
}

proc measure_text {text {slots 0}} {
    global sizes
    set path [makeFile $text extracted.spice]
    try {
        ::gledac::extraction::measure [::gledac::extraction::read $path] P $sizes 0 $slots
    } finally {
        removeFile extracted.spice
    }
}

proc read_text {text} {
    set path [makeFile $text extracted.spice]
    try {
        ::gledac::extraction::read $path
    } finally {
        removeFile extracted.spice
    }
}

# parasitics that give the MSB and the LSB unit the same capacitance
set even {{TOPP BP2} 0.4 {LTOPP BP3} 0.2 {LTOPP BP4} 0.2}

# reading
test extraction-1.1 {a missing extracted netlist is an error, never a Cp of zero} -body {
    ::gledac::extraction::read [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {no extracted netlist at */none.spice}

test extraction-1.2 {a capacitor without a readable value is an error with its line} -body {
    read_text [string map {"0.2f" "0.2ff x"} [netlist $even]]
} -returnCodes error -match glob -result {*extracted.spice:14: a capacitor needs two nodes and a value, got "Cw2 LTOPP__p2 BP3 0.2ff x"}

test extraction-1.3 {a garbled value is an error} -body {
    read_text [string map {"0.2f" "two"} [netlist $even]]
} -returnCodes error -match glob -result {*extracted.spice:14: a capacitor needs two nodes and a value, got "Cw2 LTOPP__p2 BP3 two"}

test extraction-1.4 {a cap_cmim without w is an error} -body {
    read_text [string map {"X3 LTOPP__a3 BP3__b3 cap_cmim l=1.15u w=1.15u" "X3 LTOPP__a3 BP3__b3 cap_cmim l=1.15u"} [netlist $even]]
} -returnCodes error -match glob -result {*extracted.spice:5: a cap_cmim needs its two plates, w and l, got "X3 LTOPP__a3 BP3__b3 cap_cmim l=1.15u"}

test extraction-1.5 {a continued line and an unknown line are errors} -body {
    set result {}
    foreach extra {"+ 1.0f" "V1 a b 1"} {
        catch {read_text [string map [list ".ends" "$extra\n.ends"] [netlist $even]]} message
        lappend result [regsub {^.*extracted.spice:} $message {}]
    }
    set result
} -result {{17: continued lines are not read} {17: cannot read "V1 a b 1"}}

test extraction-1.6 {a file with no subcircuit is an error} -body {
    read_text "* nothing\nC1 a b 1f\n"
} -returnCodes error -match glob -result {*extracted.spice: expected one subcircuit, found 0}

test extraction-1.7 {an LTOP net that is not in the netlist is an error} -body {
    measure_text [string map {LTOPP LTOPX} [netlist $even]]
} -returnCodes error -result {the extracted netlist has no net LTOPP}

test extraction-1.8 {values in farads, femtofarads and picofarads; pieces of a net add up} -body {
    set text [string map {"Cw1 TOPP__p1 BP2 0.4f" "Cw1 TOPP__p1 BP2 2e-16\nCw9 TOPP__q BP2__r 0.0002p"} [netlist $even]]
    set data [read_text $text]
    list [format %.4f [::gledac::extraction::coupling $data TOPP BP2]] [::gledac::extraction::devices $data TOPP BP2]
} -result {0.4000 {2 4.3355}}

# per-MIM agreement: C2 carries 0.2 fF per MIM; the LSB units 0.2 fF
# plus a share of the unit that puts them just inside or just past 0.1%
proc lsb_parasitic {share} {
    global mim
    expr {0.2 + ($mim + 0.2) * $share}
}

test extraction-2.1 {equal units agree} -body {
    set figures [measure_text [netlist $even]]
    list [format %.4f [dict get $figures unit_msb]] [format %.4f [dict get $figures unit_lsb]] \
        [format %.4f [dict get $figures difference]] [::gledac::extraction::verdicts $figures]
} -result {2.3678 2.3678 0.0000 {1 1 1}}

test extraction-2.2 {an LSB unit 0.099% larger passes, 0.101% larger fails} -body {
    set result {}
    foreach share {0.00099 0.00101} {
        set value [lsb_parasitic $share]
        set figures [measure_text [netlist [list {TOPP BP2} 0.4 {LTOPP BP3} $value {LTOPP BP4} $value]]]
        lappend result [format %.3f [dict get $figures difference]] [lindex [::gledac::extraction::verdicts $figures] 0]
    }
    set result
} -result {0.099 1 0.101 0}

test extraction-2.3 {an LSB unit 0.101% smaller fails as well} -body {
    set value [lsb_parasitic -0.00101]
    set figures [measure_text [netlist [list {TOPP BP2} 0.4 {LTOPP BP3} $value {LTOPP BP4} $value]]]
    list [format %.3f [dict get $figures difference]] [lindex [::gledac::extraction::verdicts $figures] 0]
} -result {-0.101 0}

# direct coupling to TOP, in units of the MSB unit (2.36775 fF here)
test extraction-3.1 {the worst coupling is found in either order, and 0.0495 unit passes, 0.0505 fails} -body {
    set unit 2.36775
    set result {}
    foreach {c3 c4} {0.0505 0.02 0.02 0.0505 0.0495 0.01} {
        set figures [measure_text [netlist [dict merge $even [list {BP3 TOPP} [expr {$c3 * $unit}] {BP4 TOPP} [expr {$c4 * $unit}]]]]]
        lassign [dict get $figures worst] name value
        lappend result $name [format %.4f $value] [lindex [::gledac::extraction::verdicts $figures] 1]
    }
    set result
} -result {C3 0.0505 0 C4 0.0505 0 C3 0.0495 1}

# Three MSB capacitors on TOPP, C2 of 4 MIMs, C3 of 2 and C4 of 1, with
# their parasitics per MIM in fF; C5 on LTOPP, the bridge and two VCM
# MIMs as above
set three [dict create M 5 m 4 k 4]
proc msb_netlist {c2 c3 c4} {
    set lines {"* made by tests/extraction.test" ".subckt cdac12 TOPP LTOPP VSS"}
    set n 0
    foreach {top bottom count} {TOPP BP2 4 TOPP BP3 2 TOPP BP4 1 LTOPP BP5 1 LTOPP TOPP 4 LTOPP VCM 2} {
        for {set i 0} {$i < $count} {incr i} {
            incr n
            lappend lines "X$n ${top}__a$n ${bottom}__b$n cap_cmim l=1.15u w=1.15u"
        }
    }
    foreach {bottom count value} [list BP2 4 $c2 BP3 2 $c3 BP4 1 $c4] {
        lappend lines "Cw$bottom TOPP__p$bottom $bottom [format %.9f [expr {$count * $value}]]f"
    }
    lappend lines "CwBP5 LTOPP__p BP5 0.2f" ".ends"
    join $lines \n
}

proc measure_three {text} {
    global three
    set path [makeFile $text extracted.spice]
    try {
        ::gledac::extraction::measure [::gledac::extraction::read $path] P $three 0 0
    } finally {
        removeFile extracted.spice
    }
}

# C3 off by x of 2.4 fF per MIM against C2 and C4: the MSB unit is
# 2.4 (1 + 2 x / 7) fF and the spread 100 x / (1 + 2 x / 7) percent
test extraction-2.4 {a spread of C2 to C4 per MIM of 0.0099 percent passes, 0.0101 percent fails} -body {
    set result {}
    foreach x {0.000099 0.000101} {
        set wiring [expr {2.4 - 2.16775}]
        set figures [measure_three [msb_netlist $wiring [expr {2.4 * (1 + $x) - 2.16775}] $wiring]]
        lappend result [format %.5f [dict get $figures spread]] [dict get $figures greatest] [dict get $figures least] \
            [lindex [::gledac::extraction::verdicts $figures] 2]
    }
    set result
} -result {0.00990 C3 C2 1 0.01010 C3 C2 0}

# by hand: 0.02 fF over the MSB unit of (4 C2 + 2 C3 + C4) / 7 with
# 2.16775 fF of MIM each, 2.412036, 2.403464 and 2.406321 fF
test extraction-2.5 {the greatest and the least per MIM are picked from unequal values in both orders} -body {
    set result {}
    foreach {c2 c3 c4} {0.25 0.24 0.23 0.23 0.24 0.25 0.24 0.23 0.25} {
        set figures [measure_three [msb_netlist $c2 $c3 $c4]]
        lappend result [dict get $figures greatest] [dict get $figures least] [format %.3f [dict get $figures spread]]
    }
    set result
} -result {C2 C4 0.829 C4 C2 0.832 C4 C3 0.831}

test extraction-2.6 {an MSB capacitor without its MIMs, or a garbled line, in the extraction is an error, never a spread of zero} -body {
    set result {}
    set text [string map {" BP3__b5 " " BP9__b5 " " BP3__b6 " " BP9__b6 "} [msb_netlist 0.2 0.2 0.2]]
    lappend result [catch {measure_three $text} message] $message
    set text [string map {"CwBP3 TOPP__pBP3 BP3 " "CwBP3 TOPP__pBP3 BP3 x"} [msb_netlist 0.2 0.2 0.2]]
    lappend result [catch {measure_three $text} message] [regsub {^.*extracted.spice} $message {}]
} -result {1 {the extracted netlist has no MIM from TOPP to BP3} 1 {:18: a capacitor needs two nodes and a value, got "CwBP3 TOPP__pBP3 BP3 x0.400000000f"}}

# The spread limit against the SAR model (case 30 of the design review):
# C2 off by the whole spread from C3 and C4, which gives the largest
# DNL of the patterns tried, with 256 points per code
test extraction-2.7 {the SAR model reads DNL and INL of about 0.09 LSB at a spread of 0.01 percent and 0.18 LSB at 0.02 percent} -body {
    set p {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1}
    set result {}
    foreach spread {0.0001 0.0002} {
        set analog [lrange $p 1 end]
        lset analog 0 [expr {872 * (1 - $spread)}]
        set figures [::gledac::steps::figures 12 [::gledac::steps::weights $analog $p] $p]
        lappend result [format %.3f [dict get $figures dnl_max]] [format %.3f [dict get $figures inl_max]]
    }
    set result
} -result {0.086 0.086 0.176 0.176}

# Cp by hand, in LSB units of 2.36775 fF: 10 fF of load is 4.2234
# units and 4.7355 fF to VSS 2 units. The two VCM MIMs carry no
# parasitic, 4.3355 fF or 1.8311 units, so -0.1689. The bridge carries
# 0.4 fF on four MIMs, 9.071 fF or 3.8311 units, so (k - 1) times
# 0.1689 = 0.5068 is added.
test extraction-4.1 {Cp and its parts against a hand calculation} -body {
    set figures [measure_text [netlist [dict merge $even {{LTOPP VSS} 4.7355 {LTOPP TOPP} 0.4}]]]
    lmap name {cp_load cp_static cp_vcm cp_bridge cp} {format %.4f [dict get $figures $name]}
} -result {4.2234 2.0000 -0.1689 0.5068 6.5613}

test extraction-4.2 {a Cx unit with less parasitic than an LSB unit lowers Cp by the difference} -body {
    set figures [measure_text [netlist [dict merge $even {{LTOPP VCM} 0.2}]]]
    list [format %.4f [dict get $figures cp_vcm]] [format %.4f [expr {(2 * 2.16775 + 0.2) / 2.36775 - 2}]]
} -result {-0.0845 -0.0845}

# The slots: 100 um2 of gap under LTOPP over Metal4 is 1.9309 fF,
# 0.8155 units of 2.36775 fF, which Cp leaves out and the extracted Cp
# keeps; 4.7355 fF to VSS are 2 units.
test extraction-4.3 {Cp leaves out the plate through the slots, by hand} -body {
    set figures [measure_text [netlist [dict merge $even {{LTOPP VSS} 4.7355 {LTOPP TOPP} 0.4}]] 100]
    lmap name {cp_slot cp_extracted cp} {format %.4f [dict get $figures $name]}
} -result {-0.8155 6.5613 5.7458}

test extraction-4.4 {slots of just past the static capacitance are an error, just within it are not} -body {
    set result {}
    foreach area {245.2 245.3} {
        if {[catch {measure_text [netlist [dict merge $even {{LTOPP VSS} 4.7355}]] $area} message]} {
            lappend result $message
        } else {
            lappend result [format %.4f [dict get $message cp_static]] [format %.4f [dict get $message cp_slot]]
        }
    }
    set result
} -result {2.0000 -1.9996 {the slots of LTOPP (2.00 units) exceed its extracted capacitance to static nets (2.00 units)}}

test extraction-4.5 {a slot area that is not a number from 0 is an error} -body {
    set result {}
    foreach area {-1 many {}} {
        catch {measure_text [netlist $even] $area} message
        lappend result $message
    }
    set result
} -result {{the slot area of LTOPP must be a number of um2 from 0, got "-1"} {the slot area of LTOPP must be a number of um2 from 0, got "many"} {the slot area of LTOPP must be a number of um2 from 0, got ""}}

test extraction-4.6 {the slot areas are read from the report of rules/array.py; a missing side, a garbled or a second line, or no report is an error} -body {
    set result {}
    foreach text [list "X = 1\nSLOT_UM2_LTOPP = 2840.868\nSLOT_UM2_LTOPN = 12\n" "SLOT_UM2_LTOPP = 2840.868\n" \
            "SLOT_UM2_LTOPP = 1e3\nSLOT_UM2_LTOPN = 1\n" "SLOT_UM2_LTOPP = 1\nSLOT_UM2_LTOPN = 1\nSLOT_UM2_LTOPP = 2\n"] {
        set path [makeFile $text array.txt]
        catch {::gledac::build::read_slots $path} message
        lappend result [regsub {^.*array.txt} $message {}]
        removeFile array.txt
    }
    catch {::gledac::build::read_slots [file join [temporaryDirectory] none.txt]} message
    lappend result [string match "no report of rules/array.py at */none.txt" $message]
} -result {{LTOPP 2840.868 LTOPN 12} {: no SLOT_UM2_LTOPN line} {:1: expected "SLOT_UM2_LTOPP = AREA" once a side, got "SLOT_UM2_LTOPP = 1e3"} {:3: expected "SLOT_UM2_LTOPP = AREA" once a side, got "SLOT_UM2_LTOPP = 2"} 1}

# The tech file gives the plate for the default variant first (19.309),
# then for the variants of high and low capacitance (21.240, 17.378);
# signoff's extraction sets no style, so Magic takes the default.
test extraction-4.7 {the slot coefficient is the kit's Magic plate of TopMetal1 over Metal4 in the default variant} -body {
    set kit [::gledac::kit libs.tech magic ihp-sg13g2-extract.tech]
    set channel [open $kit]
    set text [read $channel]
    close $channel
    set values [lmap {line value} [regexp -all -inline -line {^\s*defaultoverlap\s+allm6\s+metal6\s+allm4\s+metal4\s+(\S+)\s*$} $text] {set value}]
    list $values [expr {$::gledac::extraction::slot_overlap * 1000}]
} -result {{19.309 21.240 17.378} 19.309}

test extraction-4.8 {gledac build takes -extracted and -slots together only, and exits 1 otherwise} -body {
    set out [file join [temporaryDirectory] build_slots]
    set result {}
    foreach options {{-extracted none.spice} {-slots none.txt}} {
        lassign [run build -trim [file join $root cells cdac12.trim] {*}$options -out $out] status output errors
        lappend result $status $errors
    }
    file delete -force $out
    set result
} -result {1 {gledac: options -extracted and -slots go together: the extracted array and the report of rules/array.py on it} 1 {gledac: options -extracted and -slots go together: the extracted array and the report of rules/array.py on it}}

# the trim view
test extraction-5.1 {a trim view is read; a missing, empty or garbled one is an error} -body {
    set result {}
    foreach text [list "# x\ntrim -16\n" "# x\n" "trim 1.5\n" "trim 3\ntrim 4\n"] {
        set path [makeFile $text view.trim]
        catch {::gledac::build::read_trim $path} message
        lappend result [regsub {^.*view.trim} $message {}]
        removeFile view.trim
    }
    catch {::gledac::build::read_trim [file join [temporaryDirectory] none.trim]} message
    lappend result [string match "no trim view at */none.trim" $message]
} -result {-16 {: no trim line} {:1: expected one line "trim UNITS", got "trim 1.5"} {:2: expected one line "trim UNITS", got "trim 4"} 1}

set plan [::gledac::build::plan {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 3 4 1.32]

test extraction-5.2 {a trim of 30 units either way is drawn, 31 is refused} -body {
    set sheet [dict get $plan sheet]
    set result {}
    foreach trim {-30 30 -31 31} {
        if {[catch {::gledac::build::apply_trim $sheet $trim} message]} {
            lappend result $message
        } else {
            set tally [dict create]
            dict for {key name} [dict get $message sites] {
                dict incr tally $name
            }
            lappend result [expr {[dict get $tally ring] + [dict get $tally cx]}] [dict get $tally empty]
        }
    }
    set result
} -result {250 46 {a trim of 30 units needs 30 empty sites, and the sheet has 16} {a trim of -31 units is past the trim range of 30 units} {a trim of 31 units is past the trim range of 30 units}}

test extraction-5.3 {the trim removes MIMs from the netlist and keeps every site} -body {
    set trimmed [::gledac::build::plan {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 3 4 1.32 -16]
    set text [::gledac::build::netlist $trimmed test]
    list [llength [regexp -all -inline -line {^XPC[0X]_\d+ LTOPP VCM VSS cdac_unit$} $text]] \
        [dict size [dict get $trimmed sheet sites]]
} -result {264 2448}

# The array as extracted by make measure: the capacitance per MIM
# against the kit's area and edge terms (2.168 fF) plus the
# top-to-bottom wiring of a unit inside a sheet, 0.236 fF in the
# extraction of cdac_abut (doc/cells.rst), so 2.404 fF; for both
# arrays and for C2, C3 and C4 alone. make test measures before the
# tests; without the extraction this test fails.
test extraction-6.1 {the extracted capacitance per MIM of both arrays and of C2 to C4 against the hand value of 2.404 fF, within 2 percent} -body {
    set data [::gledac::extraction::read [file join $root build extracted cdac12.spice]]
    set trim [::gledac::build::read_trim [file join $root cells cdac12.trim]]
    set sizes [dict get [::gledac::build::plan {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 3 4 1.32 $trim] sizes]
    set result {}
    foreach side {P N} {
        set figures [::gledac::extraction::measure $data $side $sizes $trim 0]
        set values [list [dict get $figures unit_msb] [dict get $figures unit_lsb]]
        foreach name {C2 C3 C4} {
            lappend values [dict get $figures capacitors $name per_mim]
        }
        foreach value $values {
            lappend result [expr {abs($value / 2.404 - 1.0) < 0.02}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

# the same extraction: C2 to C4 agree per MIM within 0.01 percent on
# each side
test extraction-6.2 {the extracted spread of C2 to C4 per MIM is within 0.01 percent on both sides} -body {
    set data [::gledac::extraction::read [file join $root build extracted cdac12.spice]]
    set trim [::gledac::build::read_trim [file join $root cells cdac12.trim]]
    set sizes [dict get [::gledac::build::plan {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 3 4 1.32 $trim] sizes]
    lmap side {P N} {
        lindex [::gledac::extraction::verdicts [::gledac::extraction::measure $data $side $sizes $trim 0]] 2
    }
} -result {1 1}

cleanupTests
