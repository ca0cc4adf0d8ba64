package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require gledac

source [file join $root tests helpers.tcl]

proc describe {args} {
    ::gledac::redundancy::describe {*}$args
}

# select entries of a describe result
proc pick {result args} {
    lmap name $args {dict get $result $name}
}

proc binary {N} {
    set p {}
    for {set i [expr {$N - 1}]} {$i >= 0} {incr i -1} {
        lappend p [expr {1 << $i}]
    }
    return $p
}

set example {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1}

# results of the thesis examples
test weights-1.1 {N = 12, M = 15 through the command line} -body {
    run weights -n 12 -m 15 -p $example
} -result [list 0 [join [list \
    "N = 12" \
    "M = 15" \
    "p = {$example}" \
    "W = {1744 1002 576 330 190 108 62 36 20 12 6 4 2 2 1}" \
    "z0 = 0" \
    "OR = 0" \
    "OR_EQ16 = 0" \
    "q = {304 174 99 57 32 19 11 6 4 2 2 1 1 0 0}"] \n] {}]

test weights-1.2 {N = 12, M = 15 by describe} -body {
    pick [describe 12 15 $example] W z0 OR OR_EQ16 q
} -result {{1744 1002 576 330 190 108 62 36 20 12 6 4 2 2 1} 0 0 0 {304 174 99 57 32 19 11 6 4 2 2 1 1 0 0}}

test weights-1.3 {binary 12 bit has no redundancy} -body {
    pick [describe 12 12 [binary 12]] p W z0 OR OR_EQ16 q
} -result {{2048 1024 512 256 128 64 32 16 8 4 2 1} {2048 1024 512 256 128 64 32 16 8 4 2 1} 0 0 0 {0 0 0 0 0 0 0 0 0 0 0 0}}

test weights-1.4 {N = 10, M = 12 of section 3.2.1} -body {
    pick [describe 10 12 {512 321 181 101 57 32 17 10 5 3 2 1}] z0 OR OR_EQ16 q
} -result {-219 219 219 {89 48 27 14 7 5 2 2 1 0 0 0}}

test weights-1.5 {N = 10, M = 13 through the command line} -body {
    lassign [run weights -n 10 -m 13 -p {512 192 128 64 56 32 16 8 7 4 2 1 1}] status output
    list $status [lsearch -inline -all -regexp [split $output \n] {^(OR|OR_EQ16|q) }]
} -result {0 {{OR = 0} {OR_EQ16 = 0} {q = {128 64 64 16 8 8 8 2 1 1 1 0 0}}}}

test weights-1.6 {negative overrange} -body {
    pick [describe 4 4 {8 3 2 1}] W z0 OR OR_EQ16 q
} -result {{6 4 2 1} 1 -1 -1 {1 0 0 0}}

test weights-1.7 {single cycle} -body {
    describe 1 1 1
} -result {N 1 M 1 p 1 W 1 z0 0 OR 0 OR_EQ16 0 q 0}

test weights-1.8 {binary 24 bit, the largest N, is taken} -body {
    set result [describe 24 24 [binary 24]]
    list [lindex [dict get $result p] 0] [dict get $result OR] [lsort -unique [dict get $result q]]
} -result {8388608 0 0}

test weights-1.9 {entries with a leading zero are decimal} -body {
    pick [describe 010 010 {0512 256 128 64 32 16 8 4 2 1}] N M p
} -result {10 10 {512 256 128 64 32 16 8 4 2 1}}

test weights-1.10 {binary 12 bit through the command line} -body {
    lassign [run weights -n 12 -m 12 -p [binary 12]] status output
    list $status [lsearch -inline -all -regexp [split $output \n] {^(OR|q) }]
} -result {0 {{OR = 0} {q = {0 0 0 0 0 0 0 0 0 0 0 0}}}}

# input errors
set small {-n 4 -m 4}

test weights-2.1 {p one entry short} -body {
    run weights {*}$small -p {8 4 2}
} -result {1 {} {gledac: -p has 3 entries, but -m is 4}}

test weights-2.2 {p one entry long} -body {
    run weights {*}$small -p {8 4 2 1 1}
} -result {1 {} {gledac: -p has 5 entries, but -m is 4}}

test weights-2.3 {entry not a number} -body {
    run weights {*}$small -p {8 4 two 1}
} -result {1 {} {gledac: p_3 of -p must be a whole number from 1 to 8, got "two"}}

test weights-2.4 {missing option} -body {
    run weights {*}$small
} -result {1 {} {gledac: missing option -p}}

test weights-2.5 {unknown option} -body {
    run weights {*}$small -p {8 4 2 1} -x 1
} -result {1 {} {gledac: unknown option "-x", expected one of -n, -m, -p}}

test weights-2.6 {option without value at the end} -body {
    run weights -p {8 4 2 1} -n 4 -m
} -result {1 {} {gledac: option -m needs a value}}

test weights-2.7 {option followed by another option} -body {
    run weights -n -m 4 -p {8 4 2 1}
} -result {1 {} {gledac: option -n needs a value}}

test weights-2.8 {garbled list} -body {
    run weights {*}$small -p "\{1 2"
} -result [list 1 {} "gledac: -p is not a well-formed Tcl list: \"\{1 2\""]

test weights-2.9 {p_1 not 2^(N-1)} -body {
    run weights {*}$small -p {7 4 2 1}
} -result {1 {} {gledac: p_1 of -p must be 2^(N-1) = 8, got 7}}

test weights-2.10 {M below N} -body {
    run weights -n 4 -m 3 -p {8 4 2}
} -result {1 {} {gledac: -m must be a whole number from 4 to 8, got 3}}

test weights-2.11 {zero entry} -body {
    run weights {*}$small -p {8 4 0 1}
} -result {1 {} {gledac: p_3 of -p must be a whole number from 1 to 8, got 0}}

test weights-2.12 {negative entry} -body {
    run weights {*}$small -p {8 4 2 -1}
} -result {1 {} {gledac: p_4 of -p must be a whole number from 1 to 8, got -1}}

test weights-2.13 {N not an integer} -body {
    run weights -n 4.5 -m 4 -p {8 4 2 1}
} -result {1 {} {gledac: -n must be a whole number from 1 to 24, got "4.5"}}

test weights-2.14 {N below 1} -body {
    run weights -n 0 -m 1 -p {1}
} -result {1 {} {gledac: -n must be a whole number from 1 to 24, got 0}}

test weights-2.15 {option given twice} -body {
    run weights {*}$small -n 4 -p {8 4 2 1}
} -result {1 {} {gledac: option -n given twice}}

test weights-2.16 {describe raises an input error} -body {
    catch {describe 4 4 {8 4 2}} message options
    list [dict get $options -errorcode] $message
} -result {{GLEDAC INPUT} {-p has 3 entries, but -m is 4}}

test weights-2.17 {unknown command} -body {
    lassign [run sizes] status output errors
    list $status $output [lindex [split $errors \n] 0]
} -result {1 {} {gledac: unknown command "sizes"}}

# usage
test weights-3.1 {gledac -help} -body {
    lassign [run -help] status output errors
    list $status [string match usage:* $output] $errors
} -result {0 1 {}}

test weights-3.2 {gledac weights -help} -body {
    lassign [run weights -help] status output errors
    list $status [string match {usage: gledac weights *} $output] $errors
} -result {0 1 {}}

test weights-3.3 {no arguments print usage to stderr} -body {
    lassign [run] status output errors
    list $status $output [string match usage:* $errors]
} -result {1 {} 1}

test weights-3.4 {bin/gledac runs by its shebang} -constraints unix -body {
    exec [file join $root bin gledac] -help
} -match glob -result usage:*

# ranges and codes that the array cannot produce
test weights-4.1 {N of 25 is just past the range and refused} -body {
    run weights -n 25 -m 25 -p [binary 25]
} -result {1 {} {gledac: -n must be a whole number from 1 to 24, got 25}}

test weights-4.2 {M of 2N + 1 is just past the range, 2N is taken} -body {
    list [run weights -n 4 -m 9 -p {8 4 2 1 1 1 1 1 1}] \
        [lindex [run weights -n 4 -m 8 -p {8 4 2 1 1 1 1 1}] 0]
} -result {{1 {} {gledac: -m must be a whole number from 4 to 8, got 9}} 0}

test weights-4.3 {an entry just past p_1 is refused, one equal to it is taken} -body {
    list [run weights -n 4 -m 4 -p {8 9 2 1}] [lindex [run weights -n 4 -m 4 -p {8 8 2 1}] 0]
} -result {{1 {} {gledac: p_2 of -p must be a whole number from 1 to 8, got 9}} 0}

test weights-4.4 {20 digits, NaN and Inf for -n are refused} -body {
    list [lindex [run weights -n 99999999999999999999 -m 4 -p {8 4 2 1}] 2] \
        [lindex [run weights -n NaN -m 4 -p {8 4 2 1}] 2] \
        [lindex [run weights -n 4 -m Inf -p {8 4 2 1}] 2]
} -result {{gledac: -n must be a whole number from 1 to 24, got 99999999999999999999} {gledac: -n must be a whole number from 1 to 24, got "NaN"} {gledac: -m must be a whole number from 4 to 8, got "Inf"}}

test weights-4.5 {a negative OR prints the figures and names the codes never produced} -body {
    lassign [run weights -n 12 -m 15 -p {2048 800 501 288 165 95 54 31 18 10 6 3 2 1 1}] status output errors
    # OR = 2048 + 1975 - 4095 = -72 by eq. (11), so z runs from 72 to 4023
    list $status [lsearch -inline [split $output \n] {OR = *}] [lindex [split $output \n] end] $errors
} -result {0 {OR = -72} {note: OR is -72, so the codes run from 72 to 4023 and codes 0 to 71 and 4024 to 4095 are never produced} {}}

test weights-4.6 {a negative q_i prints the figures and names its cycle} -body {
    lassign [run weights -n 4 -m 4 -p {8 5 1 1}] status output errors
    # q_1 = 1 - 5 + 1 + 1 = -2 by eq. (14)
    list $status [lsearch -inline [split $output \n] {q = *}] [lindex [split $output \n] end] $errors
} -result {0 {q = {-2 1 0 0}} {note: q is negative in cycle 1 (q_1 = -2), so the capacitors after it cannot reach every residue and codes are missing even with ideal decisions} {}}

test weights-4.7 {an array without a shortfall prints no note} -body {
    lassign [run weights -n 12 -m 15 -p $example] status output
    lsearch -all -inline [split $output \n] note:*
} -result {}

test weights-4.8 {an empty -p is refused} -body {
    run weights -n 4 -m 4 -p {}
} -result {1 {} {gledac: -p has 0 entries, but -m is 4}}

cleanupTests
