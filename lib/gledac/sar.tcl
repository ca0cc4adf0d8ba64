namespace eval ::gledac::sar {
    namespace export convert ramp density transitions linearity enob

    # share of each redundancy interval that the offset tests use, and
    # how far past the interval the catching test goes
    variable inside 0.65
    variable past 1.10
}

# Inputs are in LSB from the middle of the range, -2^(N-1) to 2^(N-1).
# The first comparison is against 0, each decision D_i moves the
# estimate by the analog weight a_(i+1) of its capacitor (analog holds
# a_2 .. a_M), and the code is z = p_1 + sum (2 D_i - 1) p_(i+1) +
# (D_M - 1), eq. (9). A comparison decides 1 when the input is above
# the estimate plus the offset of its cycle (offsets holds M entries).
proc ::gledac::sar::convert {x analog p offsets} {
    set estimate 0.0
    set code [lindex $p 0]
    foreach weight $analog digital [lrange $p 1 end] offset [lrange $offsets 0 end-1] {
        if {$x > $estimate + $offset} {
            set estimate [expr {$estimate + $weight}]
            incr code $digital
        } else {
            set estimate [expr {$estimate - $weight}]
            incr code -$digital
        }
    }
    if {!($x > $estimate + [lindex $offsets end])} {
        incr code -1
    }
    return $code
}

# a sample of uniform comparator error from -amplitude to amplitude
proc ::gledac::sar::uniform {amplitude} {
    expr {$amplitude * (2.0 * rand() - 1.0)}
}

# Gaussian samples of rms sigma from expr's generator, seeded once
proc ::gledac::sar::gaussian {sigma} {
    set u [expr {rand()}]
    while {$u == 0.0} {
        set u [expr {rand()}]
    }
    expr {$sigma * sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}
}

# Histogram of the codes of a ramp over the whole range with points
# inputs per code, each in the middle of its share of the code. With a
# noise above 0, every comparison adds a Gaussian sample of that rms to
# its offset, from a generator seeded with seed.
proc ::gledac::sar::ramp {N analog p offsets points {noise 0.0} {seed 1}} {
    set codes [expr {1 << $N}]
    set counts [lrepeat $codes 0]
    set start [expr {-double(1 << ($N - 1))}]
    set step [expr {1.0 / $points}]
    set first [lindex $p 0]
    set digital [lrange $p 1 end]
    set early [lrange $offsets 0 end-1]
    set last [lindex $offsets end]
    set total [expr {$codes * $points}]
    set noisy [expr {$noise > 0}]
    if {$noisy} {
        expr {srand($seed)}
    }
    for {set j 0} {$j < $total} {incr j} {
        set x [expr {$start + ($j + 0.5) * $step}]
        set estimate 0.0
        set code $first
        foreach weight $analog value $digital offset $early {
            if {$x > $estimate + $offset + ($noisy ? [gaussian $noise] : 0.0)} {
                set estimate [expr {$estimate + $weight}]
                incr code $value
            } else {
                set estimate [expr {$estimate - $weight}]
                incr code -$value
            }
        }
        if {!($x > $estimate + $last + ($noisy ? [gaussian $noise] : 0.0))} {
            incr code -1
        }
        if {$code >= 0 && $code < $codes} {
            lset counts $code [expr {[lindex $counts $code] + 1}]
        }
    }
    return $counts
}

# DNL and INL of codes 1 to 2^N - 2 from the widths of the codes in
# LSB, with an endpoint fit: the mean width of these codes is one LSB.
# Returns a dict: dnl and inl (lists for codes 1 to 2^N - 2), dnl_max
# and inl_max (largest magnitudes), dnl_code and inl_code (their codes),
# and missing (codes of zero width among them).
proc ::gledac::sar::linearity {widths} {
    set inner [lrange $widths 1 end-1]
    set count [llength $inner]
    if {$count < 2} {
        error "linearity needs at least four codes"
    }
    set mean [expr {[tcl::mathop::+ {*}$inner] / double($count)}]
    if {$mean <= 0} {
        error "the codes have no width"
    }
    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    set dnl_max -1.0
    set inl_max -1.0
    set code 0
    foreach width $inner {
        incr code
        set value [expr {$width / $mean - 1.0}]
        # INL at the lower edge of the code, against the fitted line
        set level $sum
        set sum [expr {$sum + $value}]
        lappend dnl $value
        lappend inl $level
        if {$width <= 0} {
            incr missing
        }
        if {abs($value) > $dnl_max} {
            set dnl_max [expr {abs($value)}]
            set dnl_code $code
        }
        if {abs($level) > $inl_max} {
            set inl_max [expr {abs($level)}]
            set inl_code $code
        }
    }
    dict create dnl $dnl inl $inl dnl_max $dnl_max inl_max $inl_max \
        dnl_code $dnl_code inl_code $inl_code missing $missing
}

# code-density linearity of a ramp histogram
proc ::gledac::sar::density {counts points} {
    linearity [lmap count $counts {expr {double($count) / $points}}]
}

# Exact widths of codes 0 to 2^N - 1 over the range, from the levels
# at which the code changes, each found by bisection to within
# tolerance LSB. The range is sampled every grid LSB first, and an
# interval whose ends differ is halved until each change stands alone,
# so a code that the transfer reaches more than once, as it does where
# the array is not monotonic, adds up all of its pieces.
proc ::gledac::sar::widths {N analog p offsets {grid 0.125} {tolerance 1e-7}} {
    set codes [expr {1 << $N}]
    set widths [lrepeat $codes 0.0]
    set low [expr {-double(1 << ($N - 1))}]
    set high [expr {-$low}]
    set steps [expr {int(round(($high - $low) / $grid))}]
    set start $low
    set current [convert $low $analog $p $offsets]
    set a $low
    set code_a $current
    for {set j 1} {$j <= $steps} {incr j} {
        set b [expr {$low + $j * $grid}]
        set code_b [convert $b $analog $p $offsets]
        if {$code_b != $code_a} {
            foreach {level before after} [changes $a $b $code_a $code_b $analog $p $offsets $tolerance] {
                if {$before >= 0 && $before < $codes} {
                    lset widths $before [expr {[lindex $widths $before] + $level - $start}]
                }
                set start $level
                set current $after
            }
        }
        set a $b
        set code_a $code_b
    }
    if {$current >= 0 && $current < $codes} {
        lset widths $current [expr {[lindex $widths $current] + $high - $start}]
    }
    return $widths
}

# the changes of code between a and b as {level before after} triples
proc ::gledac::sar::changes {a b code_a code_b analog p offsets tolerance} {
    if {$b - $a <= $tolerance} {
        return [list [expr {($a + $b) / 2.0}] $code_a $code_b]
    }
    set middle [expr {($a + $b) / 2.0}]
    set code_m [convert $middle $analog $p $offsets]
    set result {}
    if {$code_m != $code_a} {
        lappend result {*}[changes $a $middle $code_a $code_m $analog $p $offsets $tolerance]
    }
    if {$code_m != $code_b} {
        lappend result {*}[changes $middle $b $code_m $code_b $analog $p $offsets $tolerance]
    }
    return $result
}

# Effective number of bits from a full-scale sine of samples points
# and cycles periods (coherent: cycles and samples share no factor),
# from the power left after the fit at its own frequency
proc ::gledac::sar::enob {N analog p offsets samples cycles {noise 0.0} {seed 1} {kind gaussian}} {
    set half [expr {double(1 << ($N - 1))}]
    set amplitude [expr {$half - 0.5}]
    set codes {}
    expr {srand($seed)}
    for {set j 0} {$j < $samples} {incr j} {
        set phase [expr {6.283185307179586 * $cycles * $j / $samples}]
        set x [expr {$amplitude * sin($phase)}]
        if {$noise > 0} {
            set shifted {}
            foreach offset $offsets {
                lappend shifted [expr {$offset + [$kind $noise]}]
            }
            lappend codes [convert $x $analog $p $shifted]
        } else {
            lappend codes [convert $x $analog $p $offsets]
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($samples)}]
    set in 0.0
    set quadrature 0.0
    set j 0
    foreach code $codes {
        set phase [expr {6.283185307179586 * $cycles * $j / $samples}]
        set in [expr {$in + ($code - $mean) * sin($phase)}]
        set quadrature [expr {$quadrature + ($code - $mean) * cos($phase)}]
        incr j
    }
    set in [expr {2.0 * $in / $samples}]
    set quadrature [expr {2.0 * $quadrature / $samples}]
    set signal [expr {($in * $in + $quadrature * $quadrature) / 2.0}]
    set rest 0.0
    set j 0
    foreach code $codes {
        set phase [expr {6.283185307179586 * $cycles * $j / $samples}]
        set error [expr {$code - $mean - $in * sin($phase) - $quadrature * cos($phase)}]
        set rest [expr {$rest + $error * $error}]
        incr j
    }
    set rest [expr {$rest / $samples}]
    set sinad [expr {10.0 * log10($signal / $rest)}]
    expr {($sinad - 1.76) / 6.02}
}

# Analog weights a_2 .. a_M of a split array in units of p, from the
# change of the top node for each capacitor (split::gains), scaled so
# that the first MSB capacitor weighs p_2. Cs may be given in place of
# the sizing's own, for an array whose bridge differs from its design.
proc ::gledac::sar::weights {sizes {Cs ""}} {
    if {$Cs ne ""} {
        dict set sizes Cs [expr {double($Cs)}]
    }
    set top [lindex [::gledac::split::gains $sizes] 0]
    set scale [expr {[lindex [dict get $sizes p] 1] / [lindex $top 0]}]
    lmap gain $top {expr {$gain * $scale}}
}

# The code of an ideal converter for input x. A comparison decides 0
# when the input equals the estimate, so an input on a transition
# takes the lower code.
proc ::gledac::sar::ideal {N x} {
    set code [expr {int(ceil($x)) - 1 + (1 << ($N - 1))}]
    expr {max(0, min((1 << $N) - 1, $code))}
}

# Estimates that comparison cycle (from 1) compares against, over an
# input in the middle of every code, with ideal decisions before it
proc ::gledac::sar::estimates {N analog cycle} {
    set found [dict create]
    set half [expr {1 << ($N - 1)}]
    for {set code 0} {$code < 2 * $half} {incr code} {
        set x [expr {$code - $half + 0.5}]
        set estimate 0.0
        foreach weight [lrange $analog 0 [expr {$cycle - 2}]] {
            set estimate [expr {$x > $estimate ? $estimate + $weight : $estimate - $weight}]
        }
        dict set found $estimate 1
    }
    lsort -real [dict keys $found]
}

# Inputs at the far side of an offset in one cycle: for every estimate
# of that cycle, the input just inside the offset from the estimate, and
# the input just past the estimate on the same side. Returns the count
# of inputs tried within the range and those that gave another code
# than the ideal one, with the first of them.
proc ::gledac::sar::offset_test {N analog p cycle offset} {
    set M [llength $p]
    set offsets [lrepeat $M 0.0]
    lset offsets [expr {$cycle - 1}] $offset
    set half [expr {double(1 << ($N - 1))}]
    set sign [expr {$offset < 0 ? -1.0 : 1.0}]
    set tried 0
    set wrong 0
    set first {}
    foreach estimate [estimates $N $analog $cycle] {
        foreach x [list [expr {$estimate + $offset * (1.0 - 1e-9)}] [expr {$estimate + $sign * 1e-9}]] {
            if {$x < -$half || $x >= $half} {
                continue
            }
            incr tried
            set code [convert $x $analog $p $offsets]
            if {$code != [ideal $N $x]} {
                if {$wrong == 0} {
                    set first [list $x $code [ideal $N $x]]
                }
                incr wrong
            }
        }
    }
    list $tried $wrong $first
}
