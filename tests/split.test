package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require gledac

source [file join $root tests helpers.tcl]

set cdac12 {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1}
set binary {2048 1024 512 256 128 64 32 16 8 4 2 1}

# printed NAME = VALUE lines of a run as a dict, lists unbraced
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = \{?(.*?)\}?$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc split_run {args} {
    lassign [run split {*}$args] status output errors
    if {$status != 0} {
        error "gledac split failed: $errors"
    }
    figures $output
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# runs shared by several tests
set plain [split_run -p $cdac12 -msb 3 -k 4 -cx 0]
set chosen [split_run -p $cdac12 -msb 3 -k 4 -cx auto -cp 20]
set thesis_binary [split_run -p $binary -msb 3 -k 8 -cx 0 -points 401]

# sizes against the thesis, sections 5.2.1 and 5.2.2
test split-1.1 {cdac12 with Cx = 0: capacitors, C0, Cs, z0 and OR of section 5.2.2} -body {
    dict map {name value} [dict filter $plain key C C0 Cs z0 OR] {set value}
} -result {C {872 501 288 660 380 216 124 72 40 24 12 8 4 4} C0 4 Cs 516.00 z0 0 OR 0}

test split-1.2 {binary 12-bit array with m = 4 and k = 8: Cs = 292.57 (section 5.2.1)} -body {
    list [dict get $thesis_binary C] [dict get $thesis_binary Cs]
} -result {{1024 512 256 1024 512 256 128 64 32 16 8} 292.57}

test split-1.3 {eq. (45) gives px > 135 for the binary case (section 5.3)} -body {
    dict get $thesis_binary PX_EQ45
} -result 135.00

test split-1.4 {the exact solve of eq. (44) beside the thesis's 447.0114 units} -body {
    set cs [dict get $thesis_binary CS_EQ44]
    list [dict get $thesis_binary PX_EQ44] $cs [expr {abs($cs - 447.0114) > 0.01}]
} -result {135.10 446.97 1}

test split-1.5 {mu, rho and k_t at px = 39 by hand from eq. (35)} -body {
    set mu [expr {1.0 / (1.0 + 39 / 2048.0)}]
    set k_t [expr {0.75 / (1.0 - $mu * 1661 / 2048.0)}]
    set rho [expr {1.0 - (1.0 - $mu) * (0.25 + $k_t)}]
    list [near [dict get $chosen mu] $mu 1e-6] [near [dict get $chosen k_t] $k_t 1e-6] \
        [near [dict get $chosen rho] $rho 1e-6]
} -result {1 1 1}

# excursion
test split-2.1 {Cx = 0 with ideal decisions: the node peaks at VCM + 1.128 R / 2} -body {
    near [dict get $plain VLSB_MAX_IDEAL] [expr {0.66 + 1.128 * 1.32 / 2}] 0.002
} -result 1

test split-2.2 {the highest and the lowest node mirror each other about VCM} -body {
    set high [expr {[dict get $chosen VLSB_MAX] - 0.66}]
    set low [expr {0.66 - [dict get $chosen VLSB_MIN]}]
    near $high $low 1e-4
} -result 1

test split-2.6 {with errors the node reaches about 1.422 V at px = 18, as in the review's model} -body {
    set sizes [::gledac::split::sizes $cdac12 3 4 18]
    near [lindex [::gledac::split::excursion $sizes 1.32 4001 1] 0 0] 1.422 0.002
} -result 1

test split-2.7 {with ideal decisions the lowest node mirrors the highest} -body {
    near [expr {[dict get $plain VLSB_MAX_IDEAL] - 0.66}] [expr {0.66 - [dict get $plain VLSB_MIN_IDEAL]}] 1e-4
} -result 1

test split-2.3 {comparator errors drive the node further than ideal decisions} -body {
    expr {[dict get $plain VLSB_MAX] > [dict get $plain VLSB_MAX_IDEAL] + 0.02}
} -result 1

test split-2.4 {the charge model equals eq. (34) where Cx = 0} -body {
    expr {[dict get $plain EQ34_GAP] < 1e-9}
} -result 1

test split-2.5 {with Cx the charge model and eq. (34) differ, since eq. (34) scales the input by rho} -body {
    expr {[dict get $chosen EQ34_GAP] > 0.01 && [dict get $chosen EQ34_GAP_CX0] < 1e-9}
} -result 1

# choice of Cx
test split-3.1 {-cx auto picks px 37 and raises it to 39 for 142 bridge units} -body {
    dict map {name value} [dict filter $chosen key px PX_LEAST Cx Cs BRIDGE_UNITS] {set value}
} -result {px 39 PX_LEAST 37 Cx 156 Cs 568.00 BRIDGE_UNITS 142.00}

test split-3.2 {px 36 is just past the 1.4 V limit and px 37 just within it} -body {
    set sizes36 [::gledac::split::sizes $cdac12 3 4 36]
    set sizes37 [::gledac::split::sizes $cdac12 3 4 37]
    list [expr {[lindex [::gledac::split::excursion $sizes36 1.32 4001 1] 0 0] > 1.4}] \
        [expr {[lindex [::gledac::split::excursion $sizes37 1.32 4001 1] 0 0] <= 1.4}]
} -result {1 1}

test split-3.3 {px is raised to the next whole number of bridge units, and kept where it is one} -body {
    list [::gledac::split::whole_bridge $cdac12 3 4 37] [::gledac::split::whole_bridge $cdac12 3 4 39]
} -result {39 39}

test split-3.4 {the worst path is printed with its input and comparison} -body {
    list [expr {[llength [dict get $chosen WORST_D]] == [dict get $chosen WORST_COMPARISON] - 1}] \
        [string is double -strict [dict get $chosen WORST_X]]
} -result {1 1}

# switching energy
test split-4.1 {non-split binary 12-bit MCS array: eq. (19) per side and twice that for both} -body {
    lassign [::gledac::split::energy [::gledac::split::plain $binary] 4096] positive negative
    list [near $positive 341.08 0.05] [near $negative 341.08 0.05] \
        [near [expr {$positive + $negative}] 682.17 0.1]
} -result {1 1 1}

test split-4.2 {cdac12 at px = 39 draws about 584 C R^2 per side} -body {
    list [near [dict get $chosen E_CR2] 583.8 0.5] \
        [near [dict get $chosen E_CR2_BOTH] [expr {2 * [dict get $chosen E_CR2]}] 0.02]
} -result {1 1}

# LTOP trim
test split-5.1 {Cp of 20 units moves C0 + Cx from 160 to 140} -body {
    dict map {name value} [dict filter $chosen key C0_CX C0_CX_TRIMMED TRIM TRIM_RESIDUAL] {set value}
} -result {C0_CX 160 C0_CX_TRIMMED 140 TRIM -20 TRIM_RESIDUAL 0.000}

test split-5.2 {a Cp of 30 units is just inside the trim range} -body {
    lrange [::gledac::split::trim [::gledac::split::sizes $cdac12 3 4 39] 30] 0 1
} -result {130 -30}

test split-5.3 {a Cp of 30.5 units is past the trim range and refused} -body {
    run split -p $cdac12 -msb 3 -k 4 -cx 39 -cp 30.5 -points 11
} -result {1 {} {gledac: Cp of 30.5 units is past the trim range of 30 units; mend the layout}}

test split-5.4 {a fractional Cp leaves the rounding as a residual} -body {
    lassign [::gledac::split::trim [::gledac::split::sizes $cdac12 3 4 39] 12.4] trimmed change residual
    list $trimmed $change [format %.1f $residual]
} -result {148 -12 -0.4}

test split-5.5 {a negative Cp is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -cp -1 -points 11] 2
} -result {gledac: -cp must not be negative, got -1}

test split-5.6 {a Cp that is no number is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -cp lots -points 11] 2
} -result {gledac: -cp must be a number of units, got "lots"}

# bad input
test split-6.1 {k of 1 is refused} -body {
    run split -p $cdac12 -msb 3 -k 1 -cx 0 -points 11
} -result {1 {} {gledac: k must be greater than 1, got 1}}

test split-6.2 {-msb of 0 and of M - 1 are refused} -body {
    list [lindex [run split -p $cdac12 -msb 0 -k 4 -cx 0 -points 11] 2] \
        [lindex [run split -p $cdac12 -msb 14 -k 4 -cx 0 -points 11] 2]
} -result {{gledac: -msb must lie between 1 and M - 2 = 13, got 0} {gledac: -msb must lie between 1 and M - 2 = 13, got 14}}

test split-6.3 {a p that grows is refused} -body {
    lindex [run split -p {2048 501 872 288 165 95 54 31 18 10 6 3 2 1 1} -msb 3 -k 4 -cx 0] 2
} -result {gledac: p must decrease from p_1 to p_(M-1), but p_3 = 872 follows 501}

test split-6.4 {a k that is no number is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k four -cx 0] 2
} -result {gledac: -k must be an integer, got "four"}

test split-6.5 {a missing option is refused} -body {
    run split -p $cdac12 -msb 3 -k 4
} -result {1 {} {gledac: missing option -cx}}

test split-6.6 {a p adding up to more than 2^(N-1) is refused} -body {
    lindex [run split -p {2048 1200 600 300 100 50 20 10 5 2 1} -msb 3 -k 4 -cx 0] 2
} -result {gledac: p_2 to p_M add up to 2288, more than 2^(N-1) = 2048}

test split-6.7 {a negative px is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k 4 -cx -3 -points 11] 2
} -result {gledac: px must not be negative, got -3}

cleanupTests
