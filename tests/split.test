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

test split-1.4 {the exact solve of eq. (44) puts the peak of eq. (43) at R, beside the thesis's 447.0114 units} -body {
    # eq. (43) and (35) by hand for m = 4, k = 8, p_MSB = 1792, p_LSB = 255, p0 = 1
    proc binary_peak {px} {
        set mu [expr {1.0 / (1.0 + $px / 2048.0)}]
        set k_t [expr {(1.0 - 1.0 / 8) / (1.0 - $mu * 1792 / 2048.0)}]
        set rho [expr {1.0 - (1.0 - $mu) * (1.0 / 8 + $k_t)}]
        expr {$rho * 0.75 + $mu * 2.0 / 4096 * ((255 - 1792) / 8.0 + $k_t * 255)}
    }
    set px [dict get $thesis_binary PX_EQ44]
    set cs [dict get $thesis_binary CS_EQ44]
    list [expr {[binary_peak [expr {$px - 0.005}]] > 1.0}] [expr {[binary_peak [expr {$px + 0.005}]] <= 1.0}] \
        [near $cs [expr {8.0 / 7 * (255 + $px + 1)}] 0.006] [expr {abs($cs - 447.0114) > 0.01}]
} -result {1 1 1 1}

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
    near [lindex [::gledac::split::excursion $sizes 1.32 1] 0 0] 1.422 0.002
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

test split-2.5 {with Cx eq. (34) scales the input by rho, so it misses the model by (1 - rho) |x|} -body {
    # the largest input of the sweep is R (1 - 1/4001)
    set expected [expr {(1.0 - [dict get $chosen rho]) * 1.32 * (1.0 - 1.0 / 4001)}]
    list [near [dict get $chosen EQ34_GAP] $expected 1e-4] [expr {[dict get $chosen EQ34_GAP_CX0] < 1e-9}]
} -result {1 1}

# a sweep over sampled inputs, as a second computation of the
# excursion: every path that the error band allows, at each input
proc sweep {sizes R points} {
    lassign [::gledac::split::gains $sizes] top lsb
    dict with sizes {}
    set q [dict get [::gledac::redundancy::describe $N $M $p] q]
    set step [expr {[lindex $top end] * $R / [lindex $p end]}]
    set best -1e9
    for {set s 0} {$s < $points} {incr s} {
        set x [expr {-$R + 2.0 * $R * ($s + 0.5) / $points}]
        set states [list [list $x [expr {$x / 2.0}]]]
        for {set n 1} {$n < $M} {incr n} {
            set band [expr {0.65 * [lindex $q [expr {$n - 1}]] * $step}]
            set next [dict create]
            foreach state $states {
                lassign $state r v
                set best [expr {max($best, $v)}]
                foreach D {0 1} {
                    if {($D && $r < -$band) || (!$D && $r > $band)} {
                        continue
                    }
                    set sign [expr {2 * $D - 1}]
                    set key [expr {round(($r - $sign * [lindex $top [expr {$n - 1}]] * $R) / $step)}]
                    set value [expr {$v - $sign * [lindex $lsb [expr {$n - 1}]] * $R / 2.0}]
                    if {![dict exists $next $key] || [lindex [dict get $next $key] 1] < $value} {
                        dict set next $key [list [expr {$r - $sign * [lindex $top [expr {$n - 1}]] * $R}] $value]
                    }
                }
            }
            set states [dict values $next]
        }
        foreach state $states {
            set best [expr {max($best, [lindex $state 1])}]
        }
    }
    expr {$R / 2.0 + $best}
}

test split-2.8 {a sweep of sampled inputs stays below the excursion over intervals and within a quarter of its input step of it} -body {
    set result {}
    foreach px {18 36 37} {
        set sizes [::gledac::split::sizes $cdac12 3 4 $px]
        set exact [lindex [::gledac::split::excursion $sizes 1.32 1] 0 0]
        set sampled [sweep $sizes 1.32 4001]
        # the node moves at half the input, and the samples lie 2R / 4001 apart
        lappend result [expr {$sampled <= $exact + 1e-12 && $exact - $sampled < 2.0 * 1.32 / 4001 / 4}]
    }
    set result
} -result {1 1 1}

test split-2.9 {the worst path, replayed by hand from its input, reaches the printed node within the error band} -body {
    set sizes [::gledac::split::sizes $cdac12 3 4 39]
    lassign [::gledac::split::gains $sizes] top lsb
    set q {304 174 99 57 32 19 11 6 4 2 2 1 1 0 0}
    set step [expr {[lindex $top end] * 1.32}]
    set r [dict get $chosen WORST_X]
    set v [expr {$r / 2.0}]
    set allowed 1
    set n 0
    foreach D [dict get $chosen WORST_D] {
        set band [expr {0.65 * [lindex $q $n] * $step}]
        if {($D && $r < -$band - 1e-6) || (!$D && $r > $band + 1e-6)} {
            set allowed 0
        }
        set sign [expr {2 * $D - 1}]
        set r [expr {$r - $sign * [lindex $top $n] * 1.32}]
        set v [expr {$v - $sign * [lindex $lsb $n] * 1.32 / 2.0}]
        incr n
    }
    list $allowed [expr {$n + 1 == [dict get $chosen WORST_COMPARISON]}] \
        [near [expr {0.66 + $v}] [dict get $chosen VLSB_MAX] 6e-5]
} -result {1 1 1}

test split-2.10 {the limits are judged on both nodes} -body {
    list [::gledac::split::within {1.4001} {0.0}] [::gledac::split::within {1.0} {-0.2001}] \
        [::gledac::split::within {1.4} {-0.2}] [::gledac::split::within {1.5} {-0.3}]
} -result {0 0 1 0}

test split-2.11 {the node is said to stay within the limits at the chosen px and not with Cx = 0} -body {
    lassign [run split -p $cdac12 -msb 3 -k 4 -cx 0 -points 101] status output
    list [dict get $chosen VLSB_WITHIN_LIMITS] [dict get [figures $output] VLSB_WITHIN_LIMITS] \
        [lindex [split $output \n] end]
} -result {yes no {note: with comparator errors the LSB node reaches 1.4451 V and -0.1251 V at px 0, outside -0.2 V to 1.4 V; -cx auto gives the least px that keeps it within}}

# choice of Cx
test split-3.1 {-cx auto picks px 37 and raises it to 39 for 142 bridge units} -body {
    dict map {name value} [dict filter $chosen key px PX_LEAST Cx Cs BRIDGE_UNITS] {set value}
} -result {px 39 PX_LEAST 37 Cx 156 Cs 568.00 BRIDGE_UNITS 142.00}

test split-3.2 {px 36 is just past the 1.4 V limit and px 37 just within it} -body {
    set sizes36 [::gledac::split::sizes $cdac12 3 4 36]
    set sizes37 [::gledac::split::sizes $cdac12 3 4 37]
    list [expr {[lindex [::gledac::split::excursion $sizes36 1.32 1] 0 0] > 1.4}] \
        [expr {[lindex [::gledac::split::excursion $sizes37 1.32 1] 0 0] <= 1.4}]
} -result {1 1}

test split-3.3 {px is raised to the next whole number of bridge units, and kept where it is one} -body {
    list [::gledac::split::whole_bridge $cdac12 3 4 37] [::gledac::split::whole_bridge $cdac12 3 4 39]
} -result {39 39}

test split-3.4 {-cx auto gives the same px at 101 inputs as at the default, since the excursion is not sampled} -body {
    set few [split_run -p $cdac12 -msb 3 -k 4 -cx auto -points 101]
    list [dict get $few px] [dict get $few PX_LEAST] [dict get $few VLSB_MAX]
} -result {39 37 1.3966}

test split-3.5 {no px up to 2^(N-1) fits where VCM itself is past 1.4 V} -body {
    run split -p $cdac12 -msb 3 -k 4 -cx auto -r 3.6 -points 101
} -result {1 {} {gledac: no px up to 2048 keeps the LSB nodes within -0.2 V to 1.4 V at R = 3.6 V}}

test split-3.6 {eq. (44) is met below px = 2^(N-1) even for the arrays that need the largest px} -body {
    set peaks {}
    foreach {p msb k} {
        {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 1 2048
        {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} 13 2
        {8 4 2 1} 1 8
        {8 4 2 1} 2 2
    } {
        set sizes [::gledac::split::sizes $p $msb $k 0]
        lappend peaks [expr {[::gledac::split::peak $sizes [expr {double([lindex $p 0])}]] < 1.0}]
    }
    set peaks
} -result {1 1 1 1}

# switching energy
test split-4.1 {non-split binary 12-bit MCS array: eq. (19) per side and twice that for both} -body {
    lassign [::gledac::split::energy [::gledac::split::plain $binary] 4096] positive negative
    list [near $positive 341.08 0.05] [near $negative 341.08 0.05] \
        [near [expr {$positive + $negative}] 682.17 0.1]
} -result {1 1 1}

test split-4.2 {cdac12 at px = 39 draws about 584 C R^2 per side (a regression value of the model, which split-4.1 holds to eq. (19))} -body {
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
    run split -p $cdac12 -msb 3 -k 4 -cx 39 -cp 30.5 -points 101
} -result {1 {} {gledac: Cp of 30.5 units is past the trim range of 30 units; mend the layout}}

test split-5.4 {a fractional Cp leaves the rounding as a residual} -body {
    lassign [::gledac::split::trim [::gledac::split::sizes $cdac12 3 4 39] 12.4] trimmed change residual
    list $trimmed $change [format %.1f $residual]
} -result {148 -12 -0.4}

test split-5.5 {a negative Cp is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -cp -1 -points 101] 2
} -result {gledac: -cp must be a capacitance in units at least 0, got -1}

test split-5.6 {a Cp that is no number is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -cp lots -points 101] 2
} -result {gledac: -cp must be a capacitance in units at least 0, got "lots"}

# bad input
test split-6.1 {k of 1 is refused} -body {
    run split -p $cdac12 -msb 3 -k 1 -cx 0 -points 101
} -result {1 {} {gledac: -k must be a whole number from 2 to 2048, got 1}}

test split-6.2 {-msb of 0 and of M - 1 are refused} -body {
    list [lindex [run split -p $cdac12 -msb 0 -k 4 -cx 0 -points 101] 2] \
        [lindex [run split -p $cdac12 -msb 14 -k 4 -cx 0 -points 101] 2]
} -result {{gledac: -msb must be a whole number from 1 to 13, got 0} {gledac: -msb must be a whole number from 1 to 13, got 14}}

test split-6.3 {a p that grows is refused} -body {
    lindex [run split -p {2048 501 872 288 165 95 54 31 18 10 6 3 2 1 1} -msb 3 -k 4 -cx 0] 2
} -result {gledac: -p must fall from p_1 to p_(M-1), but p_3 = 872 follows 501}

test split-6.4 {a k that is no number is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k four -cx 0] 2
} -result {gledac: -k must be a whole number from 2 to 2048, got "four"}

test split-6.5 {a missing option is refused} -body {
    run split -p $cdac12 -msb 3 -k 4
} -result {1 {} {gledac: missing option -cx}}

test split-6.6 {a p adding up to more than 2^(N-1) is refused} -body {
    lindex [run split -p {2048 1000 600 300 150 80 40 20 10 5 3 2 1} -msb 3 -k 4 -cx 0] 2
} -result {gledac: p_2 to p_M of -p add up to 2211, more than 2^(N-1) = 2048, which leaves no room for C0}

test split-6.7 {a negative px is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k 4 -cx -3 -points 101] 2
} -result {gledac: -cx must be a whole number from 0 to 2048, got -3}

test split-5.7 {a trim that would leave C0 + Cx below C0 is refused} -body {
    # C0 + Cx = 4 + 0 units, so a Cp of 5 units asks for -1
    run split -p $cdac12 -msb 3 -k 4 -cx 0 -cp 5 -points 101
} -result {1 {} {gledac: the trim would leave C0 + Cx at -1 units, less than C0 = 4}}

test split-5.8 {an empty -cp is refused, not taken as no -cp} -body {
    run split -p $cdac12 -msb 3 -k 4 -cx 39 -cp {} -points 101
} -result {1 {} {gledac: -cp must be a capacitance in units at least 0, got ""}}

test split-6.8 {-k and -cx of 20 digits are refused} -body {
    list [lindex [run split -p $cdac12 -msb 3 -k 99999999999999999999 -cx 0] 2] \
        [lindex [run split -p $cdac12 -msb 3 -k 4 -cx 99999999999999999999] 2]
} -result {{gledac: -k must be a whole number from 2 to 2048, got 99999999999999999999} {gledac: -cx must be a whole number from 0 to 2048, got 99999999999999999999}}

test split-6.9 {-k and -cx just past 2^(N-1) are refused, at 2^(N-1) taken} -body {
    list [lindex [run split -p $cdac12 -msb 3 -k 2049 -cx 0] 2] \
        [lindex [run split -p $cdac12 -msb 3 -k 4 -cx 2049] 2] \
        [lindex [run split -p $cdac12 -msb 3 -k 2048 -cx 2048 -points 101] 0]
} -result {{gledac: -k must be a whole number from 2 to 2048, got 2049} {gledac: -cx must be a whole number from 0 to 2048, got 2049} 0}

test split-6.10 {NaN, Inf and zero for -r are refused} -body {
    lmap value {NaN Inf -Inf 0} {
        lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -r $value] 2
    }
} -result {{gledac: -r must be a reference in volts above 0 and at most 3.6, got "NaN"} {gledac: -r must be a reference in volts above 0 and at most 3.6, got "Inf"} {gledac: -r must be a reference in volts above 0 and at most 3.6, got "-Inf"} {gledac: -r must be a reference in volts above 0 and at most 3.6, got 0}}

test split-6.11 {-r just past 3.6 V is refused} -body {
    lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -r 3.61] 2
} -result {gledac: -r must be a reference in volts above 0 and at most 3.6, got 3.61}

test split-6.12 {-points of 1, 2 and 100 are refused, 101 taken} -body {
    list {*}[lmap value {1 2 100} {lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -points $value] 2}] \
        [lindex [run split -p $cdac12 -msb 3 -k 4 -cx 39 -points 101] 0]
} -result {{gledac: -points must be a whole number from 101 to 100001, got 1} {gledac: -points must be a whole number from 101 to 100001, got 2} {gledac: -points must be a whole number from 101 to 100001, got 100} 0}

test split-6.13 {a garbled, an empty and a short -p are refused} -body {
    list [lindex [run split -p "\{2048 872" -msb 3 -k 4 -cx 0] 2] \
        [lindex [run split -p {} -msb 3 -k 4 -cx 0] 2] \
        [lindex [run split -p {2048 872} -msb 1 -k 4 -cx 0] 2]
} -result [list "gledac: -p must be a list of at least 3 scale factors, got \"\{2048 872\"" \
    {gledac: -p must be a list of at least 3 scale factors, got ""} \
    {gledac: -p must be a list of at least 3 scale factors, got "2048 872"}]

test split-6.14 {M < N is refused before any figure is printed} -body {
    run split -p {2048 1024 512 256 128 64 32 16 8 4 2} -msb 3 -k 4 -cx 0 -points 101
} -result {1 {} {gledac: -p has 11 entries, but p_1 = 2048 asks for N = 12 bits, so it must have from N = 12 to 2N = 24}}

test split-6.15 {a negative OR is refused before any figure is printed} -body {
    run split -p {2048 800 501 288 165 95 54 31 18 10 6 3 2 1 1} -msb 3 -k 4 -cx 39 -points 101
} -result {1 {} {gledac: -p leaves codes missing, which no split array can mend: OR is -72, so the codes run from 72 to 4023 and codes 0 to 71 and 4024 to 4095 are never produced}}

test split-6.16 {a negative q_i is refused} -body {
    # q_1 = 1 - 6 + 2 + 1 + 1 = -1
    lindex [run split -p {8 6 2 1 1} -msb 1 -k 2 -cx 0 -points 101] 2
} -result {gledac: -p leaves codes missing, which no split array can mend: q is negative in cycle 1 (q_1 = -1), so the capacitors after it cannot reach every residue and codes are missing even with ideal decisions}

test split-6.17 {an entry of -p just past p_1 is refused} -body {
    lindex [run split -p {8 4 2 9} -msb 1 -k 2 -cx 0] 2
} -result {gledac: p_4 of -p must be a whole number from 1 to 8, got 9}

cleanupTests
