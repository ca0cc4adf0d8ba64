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

test noise-2.3 {the normal quantile against tabulated values, down to a tail of 1e-15} -body {
    # sqrt(2) erfinv(1 - 2 share), computed with mpmath to 30 digits
    lmap {share z} {0.05 1.6448536 1e-6 4.7534243 1e-10 6.3613409 1e-15 7.9413453} {
        near [::gledac::noise::z_of $share] $z 1e-7
    }
} -result {1 1 1 1}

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

test noise-3.4 {a unit past the kit's least makes the estimate too large, and it is refused before any figure} -body {
    lassign [run noise -vref 1.2 -ktc 0.02lsb -cx 39] status output errors
    list $status $output [regexp {^gledac: the array estimate of [0-9]+ um2 is past 100000 um2$} $errors]
} -result {1 {} 1}

# area
test noise-4.1 {8,834 sites of 2.59 by 2.59 um, as in the plan} -body {
    list [dict get $plain ACTIVE_UNITS] [dict get $plain SITES] [dict get $plain SITE_UM2] \
        [dict get $plain FINGERS]
} -result {7866 8834 6.7081 {109 63 36 83 48 27 16 9 5 3 2 1 1 1}}

test noise-4.2 {switches by hand from the finger table} -body {
    set row 0.0
    foreach count {109 63 36 83 48 27 16 9 5 3 2 1 1 1} {
        set row [expr {$row + 30.41 + 0.51 * ($count - 1)}]
    }
    near [dict get $plain SWITCH_AREA] [expr {2 * 12.2 * $row}] 1e-4
} -result 1

test noise-4.3 {a channel of 20.4 um stays just within 100,000 um2, by hand from the sites and the finger table} -body {
    set row 0.0
    foreach count {109 63 36 83 48 27 16 9 5 3 2 1 1 1} {
        set row [expr {$row + 30.41 + 0.51 * ($count - 1)}]
    }
    set area [expr {8834 * 2.59 * 2.59 + 2 * $row * (12.2 + 20.4)}]
    list [format %.0f $area] [dict get [noise_run -vref 1.2 -ktc 0.3lsb -channel 20.4 -cx 39] AREA]
} -result {99986 99986}

test noise-4.4 {a channel of 20.5 um is just past 100,000 um2 and refused before any figure, naming the estimate} -body {
    run noise -vref 1.2 -ktc 0.3lsb -channel 20.5 -cx 39
} -result {1 {} {gledac: the array estimate of 100111 um2 is past 100000 um2}}

test noise-4.6 {the other printed figures by hand} -body {
    set units [expr {1661 + 1544 + 4 + 156 + 568}]
    list [near [dict get $plain LSB] $lsb 1e-4] \
        [near [dict get $plain UNIT_KTC_FF] [expr {[dict get $plain CT_LEAST] / 2087.0 / 0.9 * 1e15}] 1e-3] \
        [near [::gledac::noise::mim [dict get $plain SIDE_KTC]] [dict get $plain UNIT_KTC_FF] 1e-3] \
        [near [dict get $plain DNL_SIGMA] [expr {sqrt(2.0 * (1661 + 1544 / 16.0)) * 0.01 / 1.15}] 1e-3] \
        [near [dict get $plain C_SIDE_PF] [expr {$units * 2.16775e-3}] 1e-4] \
        [near [dict get $plain CT_PF] [expr {2087.0 * 2.16775e-3}] 1e-3] \
        [near [dict get $plain SITE_AREA] [expr {8834 * 2.59 * 2.59}] 1e-4] \
        [near [dict get $plain CHANNEL_AREA] [expr {2 * 5.0 * [dict get $plain SWITCH_AREA] / (2 * 12.2)}] 1e-3]
} -result {1 1 1 1 1 1 1 1}

# comparator noise
test noise-5.1 {trnoise by hand: 0.75 LSB over z of 1e-6 / 26, which is 5.37420 by mpmath} -body {
    list [near [dict get $plain TRNOISE_RMS] [expr {0.75 / 5.37420 * $lsb}] 2e-4] \
        [dict get $plain TRNOISE_STEP]
} -result {1 1.0000e-09}

test noise-5.2 {the least margin is found wherever it stands, with unequal values in every order} -body {
    lmap q {{4 1 2 0} {1 4 2 0} {4 2 1 0} {0 2 4 1}} {::gledac::noise::margins $q}
} -result {{0.75 3} {0.75 3} {0.75 3} {0.75 3}}

test noise-5.3 {the margins skip q_i = 0 and keep the least of the rest} -body {
    ::gledac::noise::margins {0 6 0 8 0}
} -result {4.5 2}

test noise-5.4 {cdac12 has 13 comparisons with q_i > 0, the least q_i being 1} -body {
    ::gledac::noise::margins {304 174 99 57 32 19 11 6 4 2 2 1 1 0 0}
} -result {0.75 13}

test noise-5.5 {tiny rates give distinct comparator noise} -body {
    set small [dict get [noise_run -vref 1.2 -ktc 0.3lsb -cx 39 -rate 1e-12] TRNOISE_RMS]
    set smaller [dict get [noise_run -vref 1.2 -ktc 0.3lsb -cx 39 -rate 1e-14] TRNOISE_RMS]
    # z of 1e-12 / 26 and 1e-14 / 26 are 7.47548 and 8.05900 by mpmath
    list [near $small [expr {0.75 / 7.47548 * $lsb}] 2e-4] [near $smaller [expr {0.75 / 8.05900 * $lsb}] 2e-4]
} -result {1 1}

# bad input
test noise-6.1 {-ktc without lsb is refused} -body {
    run noise -vref 1.2 -ktc 0.3
} -result {1 {} {gledac: -ktc must be a fraction of an LSB above 0 and at most 1 followed by lsb (0.3lsb), got "0.3"}}

test noise-6.2 {a negative reference is refused} -body {
    lindex [run noise -vref -1.2 -ktc 0.3lsb] 2
} -result {gledac: -vref must be a reference in volts above 0 and at most 3.6, got -1.2}

test noise-6.3 {a yield of 1 or more is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -yield 1.5] 2
} -result {gledac: -yield must be a share above 0 and below 1, got 1.5}

test noise-6.4 {a missing reference is refused} -body {
    lindex [run noise -ktc 0.3lsb] 2
} -result {gledac: missing option -vref}

test noise-6.5 {a negative channel is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -channel -1] 2
} -result {gledac: -channel must be a width in um at least 0 and at most 100, got -1}

test noise-6.6 {a temperature below absolute zero is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -temp -300] 2
} -result {gledac: -temp must be a temperature in C above -273.15 and at most 200, got -300}

test noise-6.7 {a p with a word in it is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -p {2048 872 five 288 165 95 54 31 18 10 6 3 2 1 1} -msb 3 -k 4] 2
} -result {gledac: p_3 of -p must be a whole number from 1 to 2048, got "five"}

test noise-6.8 {NaN and Inf are refused for every real option, naming it} -body {
    set messages {}
    foreach option {-vref -temp -yield -rate -cycle -channel -r} {
        foreach value {NaN Inf} {
            set arguments [dict create -vref 1.2 -ktc 0.3lsb $option $value]
            lassign [run noise {*}$arguments] status output errors
            lappend messages [list $status $output [string match "gledac: $option must be * got \"$value\"" $errors]]
        }
    }
    lsort -unique $messages
} -result {{1 {} 1}}

test noise-6.9 {NaN and Inf in -ktc are refused} -body {
    lmap value {NaNlsb Inflsb} {lindex [run noise -vref 1.2 -ktc $value] 2}
} -result {{gledac: -ktc must be a fraction of an LSB above 0 and at most 1 followed by lsb (0.3lsb), got "NaNlsb"} {gledac: -ktc must be a fraction of an LSB above 0 and at most 1 followed by lsb (0.3lsb), got "Inflsb"}}

test noise-6.10 {-ktc of 0lsb, 1.01lsb and in another unit are refused, 1lsb taken} -body {
    list {*}[lmap value {0lsb 1.01lsb 0.3mV} {lindex [run noise -vref 1.2 -ktc $value] 2}] \
        [lindex [run noise -vref 1.2 -ktc 1lsb -cx 39] 0]
} -result {{gledac: -ktc must be a fraction of an LSB above 0 and at most 1 followed by lsb (0.3lsb), got "0lsb"} {gledac: -ktc must be a fraction of an LSB above 0 and at most 1 followed by lsb (0.3lsb), got "1.01lsb"} {gledac: -ktc must be a fraction of an LSB above 0 and at most 1 followed by lsb (0.3lsb), got "0.3mV"} 0}

test noise-6.11 {-vref of 0 and just past 3.6 V are refused} -body {
    lmap value {0 3.61} {lindex [run noise -vref $value -ktc 0.3lsb] 2}
} -result {{gledac: -vref must be a reference in volts above 0 and at most 3.6, got 0} {gledac: -vref must be a reference in volts above 0 and at most 3.6, got 3.61}}

test noise-6.12 {-yield of 0 and 1 are refused} -body {
    lmap value {0 1} {lindex [run noise -vref 1.2 -ktc 0.3lsb -yield $value] 2}
} -result {{gledac: -yield must be a share above 0 and below 1, got 0} {gledac: -yield must be a share above 0 and below 1, got 1}}

test noise-6.13 {-temp at absolute zero is refused and just above it taken} -body {
    list [lindex [run noise -vref 1.2 -ktc 0.3lsb -temp -273.15] 2] \
        [lindex [run noise -vref 1.2 -ktc 0.3lsb -temp -273.14 -cx 39] 0]
} -result {{gledac: -temp must be a temperature in C above -273.15 and at most 200, got -273.15} 0}

test noise-6.14 {-rate of 0, 1 and 100 are refused} -body {
    lmap value {0 1 100} {lindex [run noise -vref 1.2 -ktc 0.3lsb -rate $value] 2}
} -result {{gledac: -rate must be a rate per conversion above 0 and below 1, got 0} {gledac: -rate must be a rate per conversion above 0 and below 1, got 1} {gledac: -rate must be a rate per conversion above 0 and below 1, got 100}}

test noise-6.15 {-cycle just outside 10 ps to 1 ms is refused} -body {
    lmap value {0.9e-11 1.1e-3} {lindex [run noise -vref 1.2 -ktc 0.3lsb -cycle $value] 2}
} -result {{gledac: -cycle must be a cycle in seconds at least 1e-11 and at most 1e-3, got 0.9e-11} {gledac: -cycle must be a cycle in seconds at least 1e-11 and at most 1e-3, got 1.1e-3}}

test noise-6.16 {-p without -msb and -k is refused} -body {
    lindex [run noise -vref 1.2 -ktc 0.3lsb -p {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} -k 4] 2
} -result {gledac: option -p needs -msb and -k as well, because the split of another vector has no default}

test noise-6.17 {a -p with a negative OR is refused} -body {
    run noise -vref 1.2 -ktc 0.3lsb -p {2048 800 501 288 165 95 54 31 18 10 6 3 2 1 1} -msb 3 -k 4 -cx 39
} -result {1 {} {gledac: -p leaves codes missing, which no split array can mend: OR is -72, so the codes run from 72 to 4023 and codes 0 to 71 and 4024 to 4095 are never produced}}

test noise-6.18 {a binary -p leaves no redundancy for comparator noise and is refused} -body {
    run noise -vref 1.2 -ktc 0.3lsb -p {2048 1024 512 256 128 64 32 16 8 4 2 1} -msb 3 -k 8 -cx 200
} -result {1 {} {gledac: no comparison has redundancy left, so no comparator noise is allowed}}

test noise-6.19 {-cx auto, the default, takes the px of gledac split for the vector given} -body {
    set given [noise_run -vref 1.2 -ktc 0.3lsb -p {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} -msb 3 -k 4]
    list [dict get $plain px] [dict get $given px] [dict get [noise_run -vref 1.2 -ktc 0.3lsb -cx 20] px]
} -result {39 39 20}

cleanupTests
