package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require gledac

source [file join $root tests helpers.tcl]

set cdac12 {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1}
set q {304 174 99 57 32 19 11 6 4 2 2 1 1 0 0}
set ideal [lmap value [lrange $cdac12 1 end] {expr {double($value)}}]
set zero [lrepeat 15 0.0]

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc rounded {figures names} {
    lmap name $names {format %.4f [dict get $figures $name]}
}

# ideal weights
test sar-1.1 {ideal weights: DNL 0, INL 0 and no missing codes, by code density and by bisection} -body {
    set density [::gledac::sar::density [::gledac::sar::ramp 12 $ideal $cdac12 $zero 64] 64]
    set exact [::gledac::sar::linearity [::gledac::sar::widths 12 $ideal $cdac12 $zero]]
    list [rounded $density {dnl_max inl_max}] [dict get $density missing] \
        [rounded $exact {dnl_max inl_max}] [dict get $exact missing]
} -result {{0.0000 0.0000} 0 {0.0000 0.0000} 0}

test sar-1.2 {the ideal transfer is the floor of the input from the middle of the range} -body {
    lmap x {-2048.0 -2047.5 -0.5 0.25 1.75 2047.9} {::gledac::sar::convert $x $ideal $cdac12 $zero}
} -result {0 0 2047 2048 2049 4095}

# One weight off by a known amount, in a binary 4-bit converter: a_2
# = 4 + d moves every transition of the upper half up by d and of the
# lower half down by d, so codes 7 and 8 are 1 + d wide and the other
# inner codes 1 wide. With the endpoint fit (mean width 1 + d/7) the
# DNL of code 7 is 6d / (7 + d) and the INL at its lower edge
# -6d / (7 + d), and the INL at the lower edge of code 9 6d / (7 + d):
# 0.4, -0.4 and 0.4 for d = 0.5, -0.4615, 0.4615 and -0.4615 for
# d = -0.5.
proc binary4 {d} {
    set p {8 4 2 1}
    set analog [list [expr {4.0 + $d}] 2.0 1.0]
    set offsets {0.0 0.0 0.0 0.0}
    set density [::gledac::sar::density [::gledac::sar::ramp 4 $analog $p $offsets 1000] 1000]
    set exact [::gledac::sar::linearity [::gledac::sar::widths 4 $analog $p $offsets]]
    set result {}
    foreach figures [list $density $exact] {
        lappend result [format %.4f [lindex [dict get $figures dnl] 6]] [format %.4f [lindex [dict get $figures inl] 6]] \
            [format %.4f [lindex [dict get $figures inl] 8]] [dict get $figures dnl_code]
    }
    return $result
}

test sar-2.1 {a weight 0.5 LSB high: DNL 0.4 and INL -0.4 at code 7, INL 0.4 at code 9, both ways} -body {
    binary4 0.5
} -result {0.4000 -0.4000 0.4000 7 0.4000 -0.4000 0.4000 7}

test sar-2.2 {a weight 0.5 LSB low: DNL -0.4615 and INL 0.4615 at code 7, INL -0.4615 at code 9, both ways} -body {
    binary4 -0.5
} -result {-0.4615 0.4615 -0.4615 7 -0.4615 0.4615 -0.4615 7}

test sar-2.3 {the worst DNL is found in either order of two unequal errors} -body {
    set one [::gledac::sar::linearity {1 1 1.3 1 0.6 1 1 1}]
    set two [::gledac::sar::linearity {1 1 0.6 1 1.3 1 1 1}]
    list [dict get $one dnl_code] [dict get $two dnl_code] [format %.4f [dict get $one dnl_max]] [format %.4f [dict get $two dnl_max]]
} -result {4 2 0.3898 0.3898}

test sar-2.4 {a code of zero width is missing, one of a thousandth of an LSB is not} -body {
    list [dict get [::gledac::sar::linearity {1 1 0 2 1 1}] missing] [dict get [::gledac::sar::linearity {1 1 0.001 1.999 1 1}] missing]
} -result {1 0}

test sar-2.5 {too few codes, or codes of no width, are refused} -body {
    list [catch {::gledac::sar::linearity {1 1 1}} one] $one [catch {::gledac::sar::linearity {1 0 0 1}} two] $two
} -result {1 {linearity needs at least four codes} 1 {the codes have no width}}

# The bridge one bridge unit short (Cs 564 instead of 568 at px = 39,
# and 512 instead of 516 at px = 0): the design review gives a true DNL
# of 0.991 LSB and an INL near 3 LSB, and a code-density DNL of 0.994 to
# 1.018 by the points per code.
proc short_bridge {px Cs} {
    global cdac12 zero
    set analog [::gledac::sar::weights [::gledac::split::sizes $cdac12 3 4 $px] $Cs]
    set exact [::gledac::sar::linearity [::gledac::sar::widths 12 $analog $cdac12 $zero]]
    set density [::gledac::sar::density [::gledac::sar::ramp 12 $analog $cdac12 $zero 64] 64]
    list [format %.3f [dict get $exact dnl_max]] [expr {abs([dict get $exact inl_max] - 3.0) < 0.2}] \
        [expr {[dict get $density dnl_max] > 0.98 && [dict get $density dnl_max] < 1.02}] \
        [expr {abs([dict get $density inl_max] - 3.0) < 0.2}] [dict get $exact missing]
}

test sar-3.1 {the bridge one unit short at px 39: true DNL 0.991, INL near 3, code density near 1} -body {
    short_bridge 39 564
} -result {0.991 1 1 1 0}

test sar-3.2 {the bridge one unit short at px 0: true DNL 0.991, INL near 3} -body {
    short_bridge 0 512
} -result {0.991 1 1 1 0}

test sar-3.3 {the analog weights of the sized split array equal p} -body {
    set analog [::gledac::sar::weights [::gledac::split::sizes $cdac12 3 4 69]]
    expr {max([tcl::mathfunc::max {*}[lmap a $analog b [lrange $cdac12 1 end] {expr {abs($a - $b)}}]], 0) < 1e-9}
} -result 1

# ENOB
test sar-4.1 {an ideal 12-bit quantiser gives an ENOB within 0.05 bit of 12} -body {
    set enob [::gledac::sar::enob 12 $ideal $cdac12 $zero 4096 2003]
    expr {abs($enob - 12.0) < 0.05}
} -result 1

test sar-4.2 {cdac12 with uniform comparator errors of up to half its redundancy in every cycle gives the ideal code of every sample of the sine (section 3.2.1)} -body {
    # a per-cycle amplitude: half of q_i, as in the thesis
    expr {srand(3)}
    set worst 0.0
    for {set j 0} {$j < 4096} {incr j} {
        set x [expr {2047.5 * sin(6.283185307179586 * 2003 * $j / 4096.0)}]
        set offsets [lmap value $q {expr {0.5 * $value * (2.0 * rand() - 1.0)}}]
        if {[::gledac::sar::convert $x $ideal $cdac12 $offsets] != [::gledac::sar::ideal 12 $x]} {
            set worst 1.0
        }
    }
    set worst
} -result 0.0

# redundancy: an offset of 65 percent of q_i in one cycle, of either
# sign, at the inputs where it turns the decision, gives the ideal code
proc redundancy {share} {
    global ideal cdac12 q
    set result {}
    for {set cycle 1} {$cycle <= 15} {incr cycle} {
        set size [lindex $q [expr {$cycle - 1}]]
        if {$size == 0} {
            continue
        }
        foreach sign {1 -1} {
            lassign [::gledac::sar::offset_test 12 $ideal $cdac12 $cycle [expr {$sign * $share * $size}]] tried wrong
            lappend result [expr {$wrong > 0}]
        }
    }
    return $result
}

test sar-5.1 {offsets of 65 percent of q_i, either sign, in each cycle with q_i > 0 give the ideal code} -body {
    redundancy 0.65
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test sar-5.2 {offsets 10 percent past q_i, either sign, in each cycle with q_i > 0 give a wrong code somewhere} -body {
    redundancy 1.10
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sar-5.3 {the offset test reaches inputs of every estimate of the cycle} -body {
    lassign [::gledac::sar::offset_test 12 $ideal $cdac12 3 [expr {0.65 * 99}]] tried wrong
    list $tried [llength [::gledac::sar::estimates 12 $ideal 3]]
} -result {8 4}

# the command
test sar-6.1 {gledac sar on cdac12 prints the figures as NAME = VALUE} -body {
    lassign [run sar -n 12 -m 15 -p $cdac12 -points 8] status output errors
    list $status [figures $output]
} -result {0 {dnl_max 0.0000 inl_max 0.0000 missing_codes 0 enob 12.008 dnl_code 1 inl_code 1}}

test sar-6.2 {gledac sar with the analog weights of a short bridge} -body {
    set analog [::gledac::sar::weights [::gledac::split::sizes $cdac12 3 4 39] 564]
    lassign [run sar -n 12 -m 15 -p $cdac12 -analog $analog -points 64] status output errors
    set figures [figures $output]
    list $status [dict get $figures dnl_max] [dict get $figures missing_codes]
} -result {0 1.0020 0}

test sar-6.3 {bad input to gledac sar is refused with exit 1} -body {
    set result {}
    foreach arguments [list \
        [list -n 12 -m 15 -p $cdac12 -analog {1 2 3}] \
        [list -n 12 -m 15 -p $cdac12 -offset [lrepeat 14 0]] \
        [list -n 12 -m 15 -p $cdac12 -analog [lreplace [lrange $cdac12 1 end] 3 3 x]] \
        [list -n 12 -m 15 -p $cdac12 -noise -1] \
        [list -n 12 -m 15 -p $cdac12 -points 0] \
        [list -n 12 -p $cdac12] \
        [list -n 12 -m 15 -p $cdac12 -analog {1 "2}]] {
        lassign [run sar {*}$arguments] status output errors
        lappend result $status $errors
    }
    set result
} -result {1 {gledac: -analog has 3 entries, but the array asks for 14} 1 {gledac: -offset has 14 entries, but the array asks for 15} 1 {gledac: entry 4 of -analog must be a scale factor above 0, got "x"} 1 {gledac: -noise must be an rms in LSB at least 0 and at most 100, got -1} 1 {gledac: -points must be a whole number from 1 to 1024, got 0} 1 {gledac: missing option -m} 1 {gledac: -analog is not a well-formed Tcl list: "1 "2"}}

# The binary 12-bit split array of section 5.2.1 (m = 4, k = 8, Cx = 0)
# with random comparator errors: the thesis gives 9.02 bits without
# naming the size of the errors; here each comparison has a uniform
# offset of up to 4 LSB. Printed beside the thesis, not judged.
set binary {2048 1024 512 256 128 64 32 16 8 4 2 1}
set weights [::gledac::sar::weights [::gledac::split::sizes $binary 3 8 0]]
set enob [::gledac::sar::enob 12 $weights $binary [lrepeat 12 0.0] 4096 2003 4.0 7 uniform]
puts [format "sar.test: ENOB of the binary 12-bit split array with uniform comparator errors of up to 4 LSB: %.2f bits (section 5.2.1 gives 9.02)" $enob]

cleanupTests
