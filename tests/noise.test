package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require gledac

source [file join $root tests helpers.tcl]

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = \{?(.*?)\}?$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc noise_run {args} {
    lassign [run noise {*}$args] status output errors
    if {$status != 0} {
        error "gledac noise failed: $errors"
    }
    figures $output
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set plain [noise_run -vref 1.2 -ktc 0.3lsb]
set kt [expr {1.380649e-23 * (125 + 273.15)}]
set lsb [expr {2.4 / 4096}]

# kT/C
test noise-1.1 {least C_t from 2 k T / (0.3 LSB)^2 by hand} -body {
    near [dict get $plain CT_LEAST] [expr {2.0 * $kt / pow(0.3 * $lsb, 2)}] 1e-4
} -result 1

test noise-1.2 {sampled noise of the chosen unit by sqrt(2 k T / C_t), MIM at bcs} -body {
    set ct [expr {2087.0 * 2.16775e-15 * 0.9}]
    near [dict get $plain KTC_LSB] [expr {sqrt(2.0 * $kt / $ct) / $lsb}] 1e-3
} -result 1

test noise-1.3 {C_t of eq. (35) at px = 39 is 2048 / mu units} -body {
    dict get $plain CT_UNITS
} -result 2087.0

# matching
test noise-2.1 {a MIM of 1.15 um has 1 percent over 1.15 of mismatch} -body {
    near [dict get $plain SIGMA_UNIT] [expr {0.01 / 1.15}] 1e-3
} -result 1

test noise-2.2 {the matching bound by hand: S = 1661 + 1544 / 16, yield 0.9} -body {
    set sigma [expr {1.0 / (1.6448536 * sqrt(2.0 * (1661 + 1544 / 16.0)))}]
    list [near [dict get $plain SIGMA_UNIT_MAX] $sigma 1e-3] \
        [near [dict get $plain AREA_MATCH] [expr {pow(0.01 / $sigma, 2)}] 1e-3]
} -result {1 1}

test noise-2.3 {the normal tail at 1.6448536 is 0.05 and at 5 is 2.8665e-7} -body {
    list [near [::gledac::noise::tail 1.6448536] 0.05 1e-5] [near [::gledac::noise::tail 5.0] 2.8665e-7 1e-4]
} -result {1 1}

# the unit
test noise-3.1 {the kit bound: the side of MIM.f's 1.30 um2 is above MIM.a's 1.14 um} -body {
    list [dict get $plain SIDE_KIT] [dict get $plain BOUND] [dict get $plain UNIT_SIDE] [dict get $plain UNIT_FF]
} -result {1.1402 kit 1.15 2.1678}

set cdac12 [::gledac::split::sizes {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 3 4 39]

test noise-3.2 {a tight kT/C budget makes kT/C the largest bound} -body {
    set result [::gledac::noise::unit $cdac12 1.2 0.02 125 0.9]
    list [dict get $result bound] \
        [expr {[dict get $result side_ktc] > [dict get $result side_match]}] \
        [expr {[dict get $result side] >= [dict get $result side_ktc]}] \
        [expr {[dict get $result side] - [dict get $result side_ktc] < 0.05}]
} -result {ktc 1 1 1}

test noise-3.3 {a tight yield makes matching the largest bound} -body {
    set result [::gledac::noise::unit $cdac12 1.2 0.3 125 0.99999]
    list [dict get $result bound] \
        [expr {[dict get $result side_match] > [dict get $result side_ktc]}] \
        [expr {[dict get $result side] >= [dict get $result side_match]}]
} -result {matching 1 1}

test noise-3.4 {a unit past the kit's least makes the estimate too large, and it is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.02lsb] 0
} -result 1

# area
test noise-4.1 {8,834 sites of 2.80 by 3.05 um, as in the plan} -body {
    list [dict get $plain ACTIVE_UNITS] [dict get $plain SITES] [dict get $plain SITE_UM2] \
        [dict get $plain FINGERS]
} -result {7866 8834 8.5400 {109 63 36 83 48 27 16 9 5 3 2 1 1 1}}

test noise-4.2 {switches by hand from the finger table} -body {
    set row 0.0
    foreach count {109 63 36 83 48 27 16 9 5 3 2 1 1 1} {
        set row [expr {$row + 30.41 + 0.51 * ($count - 1)}]
    }
    near [dict get $plain SWITCH_AREA] [expr {2 * 12.2 * $row}] 1e-4
} -result 1

test noise-4.3 {a channel of 7.4 um stays just within 100,000 um2} -body {
    dict get [noise_run -vref 1.2 -ktc 0.3lsb -channel 7.4] AREA
} -result 99928

test noise-4.4 {a channel of 7.5 um is just past 100,000 um2 and refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -channel 7.5] 0 end
} -result 1

test noise-4.5 {the refusal names the estimate} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -channel 7.5] 2
} -result {gledac: the array estimate of 100053 um2 is past 100000 um2}

test noise-4.6 {the other printed figures by hand} -body {
    set units [expr {1661 + 1544 + 4 + 156 + 568}]
    list [near [dict get $plain LSB] $lsb 1e-4] \
        [near [dict get $plain UNIT_KTC_FF] [expr {[dict get $plain CT_LEAST] / 2087.0 / 0.9 * 1e15}] 1e-3] \
        [near [::gledac::noise::mim [dict get $plain SIDE_KTC]] [dict get $plain UNIT_KTC_FF] 1e-3] \
        [near [dict get $plain DNL_SIGMA] [expr {sqrt(2.0 * (1661 + 1544 / 16.0)) * 0.01 / 1.15}] 1e-3] \
        [near [dict get $plain C_SIDE_PF] [expr {$units * 2.16775e-3}] 1e-4] \
        [near [dict get $plain CT_PF] [expr {2087.0 * 2.16775e-3}] 1e-3] \
        [near [dict get $plain SITE_AREA] [expr {8834 * 2.80 * 3.05}] 1e-4] \
        [near [dict get $plain CHANNEL_AREA] [expr {2 * 5.0 * [dict get $plain SWITCH_AREA] / (2 * 12.2)}] 1e-3]
} -result {1 1 1 1 1 1 1 1}

# comparator noise
test noise-5.1 {trnoise by hand: 0.75 LSB over z of 1e-6 / 26} -body {
    set z [::gledac::noise::z_of [expr {1e-6 / 26.0}]]
    list [near [::gledac::noise::tail $z] [expr {1e-6 / 26.0}] 1e-3] \
        [near [dict get $plain TRNOISE_RMS] [expr {0.75 / $z * $lsb}] 1e-3] \
        [dict get $plain TRNOISE_STEP]
} -result {1 1 1.0000e-09}

test noise-5.2 {the least redundancy is found wherever it stands} -body {
    set one [::gledac::split::sizes {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 3 4 39]
    set first [::gledac::noise::trnoise $one 1.2 1e-6 50e-9]
    set two [dict replace $one p {16 4 6 2 1 1} N 5 M 6]
    set second [::gledac::noise::trnoise $two 1.2 1e-6 50e-9]
    list [dict get $first least] [dict get $first comparisons] \
        [dict get $second least] [dict get $second comparisons]
} -result {0.75 13 0.75 3}

# bad input
test noise-6.1 {-ktc without lsb is refused} -body {
    run noise -vref 1.2 -ktc 0.3
} -result {1 {} {gledac: -ktc must be a fraction of an LSB such as 0.3lsb, got "0.3"}}

test noise-6.2 {a negative reference is refused} -body {
    lindex [run noise -vref -1.2 -ktc 0.3lsb] 2
} -result {gledac: -vref must be a positive number, got "-1.2"}

test noise-6.3 {a yield of 1 or more is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -yield 1.5] 2
} -result {gledac: -yield must lie between 0 and 1, got 1.5}

test noise-6.4 {a missing reference is refused} -body {
    lindex [run noise -ktc 0.3lsb] 2
} -result {gledac: missing option -vref}

test noise-6.5 {a negative channel is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -channel -1] 2
} -result {gledac: -channel must be a width in um of at least 0, got "-1"}

test noise-6.6 {a temperature below absolute zero is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -temp -300] 2
} -result {gledac: -temp must be a temperature in C above -273.15, got "-300"}

test noise-6.7 {a p with a word in it is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -p {2048 872 five 288 165 95 54 31 18 10 6 3 2 1 1}] 2
} -result {gledac: p_3 must be an integer, got "five"}

cleanupTests
