namespace eval ::gledac::split {
    namespace export sizes excursion energy trim

    # LSB node limits at the reference of the excursion study
    variable low_limit -0.2
    variable high_limit 1.4
    # share of each redundancy interval taken up by comparator errors
    variable error_share 0.65
    # largest change of C0 + Cx that the LTOP trim may make, and the Cp
    # of LTOP that the layout must keep to, with the external load, in
    # units
    variable trim_range 30
    variable cp_budget 20
}

# Capacitors of the split array in units, eq. (29) and (31), and the
# closed-form parameters of eq. (33), (35) and (40).
proc ::gledac::split::sizes {p msb k px} {
    if {![string is list $p] || [llength $p] < 3} {
        ::gledac::fail "-p must be a list of at least 3 scale factors, got \"$p\""
    }
    set first [::gledac::integer "p_1 of -p" [lindex $p 0] 1]
    set N 1
    while {(1 << ($N - 1)) < $first} {
        incr N
    }
    if {(1 << ($N - 1)) != $first} {
        ::gledac::fail "p_1 of -p must be a power of 2, got $first"
    }
    if {$N > 24} {
        ::gledac::fail "p_1 of -p asks for N = $N bits, more than 24"
    }
    set M [llength $p]
    if {$M < $N || $M > 2 * $N} {
        ::gledac::fail "-p has $M entries, but p_1 = $first asks for N = $N bits, so it must have from N = $N to 2N = [expr {2 * $N}]"
    }
    set checked [list $first]
    foreach value [lrange $p 1 end] {
        set i [expr {[llength $checked] + 1}]
        set value [::gledac::integer "p_$i of -p" $value 1 $first]
        if {$i < $M && $value >= [lindex $checked end]} {
            ::gledac::fail "-p must fall from p_1 to p_(M-1), but p_$i = $value follows [lindex $checked end]"
        }
        lappend checked $value
    }
    set p $checked
    set half [expr {1 << ($N - 1)}]
    set msb [::gledac::integer -msb $msb 1 [expr {$M - 2}]]
    set k [::gledac::integer -k $k 2 $half]
    set px [::gledac::integer -cx $px 0 $half]
    set m [expr {$msb + 1}]

    # missing codes: eq. (11) and (14)
    set description [::gledac::redundancy::describe $N $M $p]
    set notes [::gledac::shortfalls $description]
    if {[llength $notes] > 0} {
        ::gledac::fail "-p leaves codes missing, which no split array can mend: [join $notes {; }]"
    }

    set C {}
    for {set i 2} {$i <= $M} {incr i} {
        set value [lindex $p [expr {$i - 1}]]
        lappend C [expr {$i <= $m ? $value : $k * $value}]
    }
    set p_msb [tcl::mathop::+ {*}[lrange $p 1 [expr {$m - 1}]]]
    set p_lsb [tcl::mathop::+ {*}[lrange $p $m end]]
    set p0 [expr {$half - $p_msb - $p_lsb}]
    if {$p0 < 0} {
        ::gledac::fail "p_2 to p_M of -p add up to [expr {$p_msb + $p_lsb}], more than 2^(N-1) = $half, which leaves no room for C0"
    }
    set C0 [expr {$k * $p0}]
    set Cx [expr {$k * $px}]
    set c_msb [tcl::mathop::+ {*}[lrange $C 0 [expr {$m - 2}]]]
    set c_lsb [expr {[tcl::mathop::+ {*}[lrange $C [expr {$m - 1}] end]] + $C0 + $Cx}]
    set Cs [expr {double($c_lsb) / ($k - 1)}]

    # eq. (35)
    set half [expr {double(1 << ($N - 1))}]
    set mu [expr {1.0 / (1.0 + $px / $half)}]
    set k_t [expr {(1.0 - 1.0 / $k) / (1.0 - $mu * $p_msb / $half)}]
    set rho [expr {1.0 - (1.0 - $mu) * (1.0 / $k + $k_t)}]

    dict create N $N M $M m $m k $k px $px p $p C $C C0 $C0 Cx $Cx Cs $Cs \
        c_msb $c_msb c_lsb $c_lsb p_msb $p_msb p_lsb $p_lsb p0 $p0 \
        mu $mu rho $rho k_t $k_t z0 [expr {$p0 - 1}] OR [expr {1 - $p0}] \
        q [dict get $description q]
}

# Change of the top node and of the LSB node of one side for a bottom
# plate moved by 1 V, for each capacitor C_2 .. C_M, from the charge
# balance of the two floating nodes; Cx and C0 stay at VCM.
proc ::gledac::split::gains {array} {
    dict with array {}
    if {$Cs == 0} {
        set top [lmap c $C {expr {double($c) / $c_msb}}]
        return [list $top [lrepeat [llength $C] 0.0]]
    }
    set a [expr {$c_msb + $Cs}]
    set d [expr {$c_lsb + $Cs}]
    set det [expr {$a * $d - $Cs * $Cs}]
    set top {}
    set lsb {}
    set i 2
    foreach c $C {
        if {$i <= $m} {
            lappend top [expr {$d * $c / $det}]
            lappend lsb [expr {$Cs * $c / $det}]
        } else {
            lappend top [expr {$Cs * $c / $det}]
            lappend lsb [expr {$a * $c / $det}]
        }
        incr i
    }
    list $top $lsb
}

# Excursion of the LSB nodes over every differential input x in
# [-R, R], at every comparison, with comparator errors of up to
# error_share of each q_i when errors is 1 (a tie or an error at the
# edge of the band may go either way). The step of C_i at the comparator
# is p_i LSB, so a decision path leaves the residue x - a LSB for a whole
# number a, and the path is taken exactly for x in an interval [L, U].
# States keyed by a, L and U keep the lowest and the highest offset b of
# the positive side's LSB node, x / 2 - b above VCM, which rises with x:
# its extremes lie at U and at L, so no input is missed between samples.
# Returns the highest and the lowest node of the positive side (the
# negative side mirrors it about VCM), each with its input, comparison
# and decisions.
proc ::gledac::split::excursion {array R errors} {
    variable error_share
    dict with array {}
    lassign [gains $array] top lsb
    set step [expr {[lindex $top end] * $R / [lindex $p end]}]
    # intervals that meet within rounding count as met
    set slack [expr {1e-9 * $step}]
    set vcm [expr {$R / 2.0}]

    set states [dict create [list 0 [expr {-$R}] $R] [list 0.0 {} 0.0 {}]]
    set high [list -1e9 {} {} {}]
    set low [list 1e9 {} {} {}]
    for {set n 1} {$n <= $M} {incr n} {
        dict for {key value} $states {
            lassign $key a L U
            lassign $value b_low path_low b_high path_high
            set node [expr {$vcm + $U / 2.0 - $b_low}]
            if {$node > [lindex $high 0]} {
                set high [list $node $U $n $path_low]
            }
            set node [expr {$vcm + $L / 2.0 - $b_high}]
            if {$node < [lindex $low 0]} {
                set low [list $node $L $n $path_high]
            }
        }
        if {$n == $M} {
            break
        }

        set band [expr {$errors ? $error_share * [lindex $q [expr {$n - 1}]] * $step : 0.0}]
        set weight [lindex $p $n]
        set g_lsb [expr {[lindex $lsb [expr {$n - 1}]] * $R / 2.0}]
        set next [dict create]
        dict for {key value} $states {
            lassign $key a L U
            lassign $value b_low path_low b_high path_high
            set centre [expr {$a * $step}]
            # D = 1 where the residue is above -band, D = 0 below +band
            foreach D {1 0} l [list [expr {max($L, $centre - $band)}] $L] \
                    u [list $U [expr {min($U, $centre + $band)}]] {
                if {$l > $u + $slack} {
                    continue
                }
                set sign [expr {2 * $D - 1}]
                set child [list [expr {$a + $sign * $weight}] $l $u]
                set down [expr {$b_low + $sign * $g_lsb}]
                set up [expr {$b_high + $sign * $g_lsb}]
                if {![dict exists $next $child]} {
                    dict set next $child [list $down [concat $path_low $D] $up [concat $path_high $D]]
                    continue
                }
                set kept [dict get $next $child]
                if {$down < [lindex $kept 0]} {
                    lset kept 0 $down
                    lset kept 1 [concat $path_low $D]
                }
                if {$up > [lindex $kept 2]} {
                    lset kept 2 $up
                    lset kept 3 [concat $path_high $D]
                }
                dict set next $child $kept
            }
        }
        set states $next
    }
    list $high $low
}

# eq. (34): differential LSB-node voltage before comparison n, for the
# decisions D_1 .. D_(n-1)
proc ::gledac::split::eq34 {array x R decisions} {
    dict with array {}
    set Qe [expr {2.0 * $R / (1 << $N)}]
    set msb_sum 0.0
    set lsb_sum 0.0
    set i 1
    foreach D $decisions {
        set term [expr {(2 * $D - 1) * [lindex $p $i]}]
        set msb_sum [expr {$msb_sum + $term}]
        if {$i >= $m} {
            set lsb_sum [expr {$lsb_sum + $term}]
        }
        incr i
    }
    expr {-$rho * $x + $mu * $Qe * ($msb_sum / $k + $k_t * $lsb_sum)}
}

# largest difference between the charge model and eq. (34) along the
# ideal decision path of every input of the sweep, in volts
proc ::gledac::split::compare34 {array R points} {
    dict with array {}
    lassign [gains $array] top lsb
    set worst 0.0
    for {set s 0} {$s < $points} {incr s} {
        set x [expr {-$R + 2.0 * $R * ($s + 0.5) / $points}]
        set residue $x
        set differential $x
        set decisions {}
        for {set n 1} {$n <= $M} {incr n} {
            # eq. (34) counts the comparator input as negative minus positive
            set gap [expr {abs(-$differential - [eq34 $array $x $R $decisions])}]
            set worst [expr {max($worst, $gap)}]
            if {$n == $M} {
                break
            }
            set D [expr {$residue > 0 ? 1 : 0}]
            set sign [expr {2 * $D - 1}]
            set residue [expr {$residue - $sign * [lindex $top [expr {$n - 1}]] * $R}]
            set differential [expr {$differential - $sign * [lindex $lsb [expr {$n - 1}]] * $R}]
            lappend decisions $D
        }
    }
    return $worst
}

# Energy drawn from REF in one conversion by each side, averaged over a
# uniform sweep of inputs, in units of C R^2. Each capacitor whose bottom
# plate is at REF after a step draws the change of its charge. Returns
# the positive and the negative side.
proc ::gledac::split::energy {array points} {
    dict with array {}
    lassign [gains $array] top lsb
    set count [llength $C]
    set totals {}
    foreach polarity {1 -1} {
        set total 0.0
        for {set s 0} {$s < $points} {incr s} {
            set x [expr {-1.0 + 2.0 * ($s + 0.5) / $points}]
            # bottom plates and the two nodes of this side, relative to
            # VCM, with R = 1
            set bottom [lrepeat $count 0.0]
            set v_top [expr {$polarity * $x / 2.0}]
            set v_lsb $v_top
            set residue $x
            for {set n 1} {$n < $M} {incr n} {
                set D [expr {$residue > 0 ? 1 : 0}]
                set sign [expr {2 * $D - 1}]
                set index [expr {$n - 1}]
                set g_top [lindex $top $index]
                set g_lsb [lindex $lsb $index]
                set residue [expr {$residue - $sign * $g_top}]
                set step [expr {-$polarity * $sign * 0.5}]
                set after_top [expr {$v_top + $g_top * $step}]
                set after_lsb [expr {$v_lsb + $g_lsb * $step}]
                set before $bottom
                lset bottom $index $step
                for {set j 0} {$j < $count} {incr j} {
                    if {[lindex $bottom $j] != 0.5} {
                        continue
                    }
                    set on_top [expr {$j + 2 <= $m}]
                    set node_before [expr {$on_top ? $v_top : $v_lsb}]
                    set node_after [expr {$on_top ? $after_top : $after_lsb}]
                    set charge [expr {[lindex $C $j] * ((0.5 - $node_after) - ([lindex $before $j] - $node_before))}]
                    set total [expr {$total + $charge}]
                }
                set v_top $after_top
                set v_lsb $after_lsb
            }
        }
        lappend totals [expr {$total / $points}]
    }
    return $totals
}

# A plain array without a bridge: C_2 .. C_M and C0 all on the top
# node, for the comparison of the energy model with eq. (19)
proc ::gledac::split::plain {p} {
    set array [sizes $p [expr {[llength $p] - 2}] 2 0]
    set C [lrange $p 1 end]
    set C0 [dict get $array p0]
    dict set array m [llength $p]
    dict set array C $C
    dict set array C0 $C0
    dict set array c_msb [expr {[tcl::mathop::+ {*}$C] + $C0}]
    dict set array c_lsb 0
    dict set array Cs 0.0
    return $array
}

# peak LSB excursion of eq. (43) in units of R, for a given px
proc ::gledac::split::peak {array trial} {
    dict with array {}
    set a [expr {1.0 - 1.0 / (1 << ($m - 2))}]
    set half [expr {double(1 << ($N - 1))}]
    set mu [expr {1.0 / (1.0 + $trial / $half)}]
    set k_t [expr {(1.0 - 1.0 / $k) / (1.0 - $mu * $p_msb / $half)}]
    set rho [expr {1.0 - (1.0 - $mu) * (1.0 / $k + $k_t)}]
    expr {$rho * $a + $mu * 2.0 / (1 << $N) * (($p_lsb - $p_msb) / double($k) + $k_t * $p_lsb)}
}

# eq. (45), the bound on px, and the px that meets eq. (44) with
# equality, found by bisection on the forms of eq. (35)
proc ::gledac::split::bounds {array} {
    dict with array {}
    set a [expr {1.0 - 1.0 / (1 << ($m - 2))}]
    set half [expr {double(1 << ($N - 1))}]
    set bound [expr {$a * $half - $p0 - ($a + (1.0 - $a) / $k) * $p_msb}]

    # At px = 2^(N-1), mu = 1/2 and rho = 1 - (1/k + k_t) / 2, while the
    # second term of eq. (43) is at most (1/k + k_t) p_LSB / 2^N with
    # p_LSB < 2^(N-1), so the peak there stays below 1 and the bisection
    # always has a bracket.
    set low 0.0
    set high $half
    if {[peak $array $low] <= 1.0} {
        set exact 0.0
    } elseif {[peak $array $high] > 1.0} {
        throw {GLEDAC INTERNAL} "eq. (44) is not met at px = [expr {int($high)}]"
    } else {
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {($low + $high) / 2.0}]
            if {[peak $array $middle] > 1.0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set exact $high
    }
    set cs [expr {double($k) / ($k - 1) * ($p_lsb + $exact + $p0)}]
    list $bound $exact $cs
}

# C0 + Cx after the trim for an extracted LTOP capacitance of cp units,
# so that Cs = (C_LSB + Cp) / (k - 1) holds with Cs unchanged
proc ::gledac::split::trim {array cp} {
    variable trim_range
    dict with array {}
    set text $cp
    set cp [::gledac::real -cp $cp "a capacitance in units" {>= 0} {}]
    if {$cp > $trim_range} {
        ::gledac::fail "Cp of [string trim $text] units is past the trim range of $trim_range units; mend the layout"
    }
    set others [expr {$c_lsb - $C0 - $Cx}]
    set target [expr {($k - 1) * $Cs - $others - $cp}]
    set trimmed [expr {round($target)}]
    if {$trimmed < $C0} {
        ::gledac::fail "the trim would leave C0 + Cx at $trimmed units, less than C0 = $C0"
    }
    set residual [expr {($k - 1) * $Cs - ($others + $trimmed + $cp)}]
    list $trimmed [expr {$trimmed - $C0 - $Cx}] $residual
}

# whether the highest and the lowest node of excursion stay within
# the limits
proc ::gledac::split::within {high low} {
    variable low_limit
    variable high_limit
    expr {[lindex $high 0] <= $high_limit && [lindex $low 0] >= $low_limit}
}

# whether both LSB nodes stay within the limits with comparator errors
proc ::gledac::split::fits {p msb k R px} {
    within {*}[excursion [sizes $p $msb $k $px] $R 1]
}

# Smallest px that fits, found by bisection (the excursion falls as px
# grows), then raised until Cs is a whole number of bridge units.
# Returns that px and the smallest that fits.
proc ::gledac::split::choose {p msb k R} {
    variable low_limit
    variable high_limit
    set limit [lindex [dict get [sizes $p $msb $k 0] p] 0]
    set least 0
    if {![fits $p $msb $k $R 0]} {
        set low 0
        set high 1
        while {![fits $p $msb $k $R $high]} {
            if {$high >= $limit} {
                ::gledac::fail "no px up to $limit keeps the LSB nodes within $low_limit V to $high_limit V at R = $R V"
            }
            set low $high
            set high [expr {min(2 * $high, $limit)}]
        }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[fits $p $msb $k $R $middle]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set least $high
    }
    set px [whole_bridge $p $msb $k $least]
    if {$px > $limit} {
        ::gledac::fail "px $least fits, but the next px with a whole number of bridge units, $px, is past $limit"
    }
    list $px $least
}

# the first px from px on for which Cs is a whole number of bridge units
proc ::gledac::split::whole_bridge {p msb k px} {
    set sizes [sizes $p $msb $k $px]
    while {([dict get $sizes p_lsb] + $px + [dict get $sizes p0]) % ($k - 1) != 0} {
        incr px
    }
    return $px
}

# px of -cx auto: the larger of the excursion's px and the px that
# gives the Cx ring of ring sites plus the trim range, raised until Cs
# is a whole number of bridge units
proc ::gledac::split::auto_px {p msb k px_excursion ring} {
    variable trim_range
    set px [expr {max($px_excursion, ($ring + $trim_range + $k - 1) / $k)}]
    whole_bridge $p $msb $k $px
}
