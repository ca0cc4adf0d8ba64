namespace eval ::gledac::redundancy {
    namespace export describe
}

proc ::gledac::redundancy::describe {N M p} {
    set N [::gledac::integer N $N]
    set M [::gledac::integer M $M]
    if {$N < 1} {
        ::gledac::fail "N must be at least 1, got $N"
    }
    if {$M < $N} {
        ::gledac::fail "M must be at least N, got M = $M and N = $N"
    }

    # scale factors
    if {![string is list $p]} {
        ::gledac::fail "p is not a well-formed Tcl list: \"$p\""
    }
    if {[llength $p] != $M} {
        ::gledac::fail "the length of p is [llength $p], but M is $M"
    }
    set scales {}
    set i 0
    foreach value $p {
        incr i
        set value [::gledac::integer p_$i $value]
        if {$value < 1} {
            ::gledac::fail "p_$i must be a positive integer, got $value"
        }
        lappend scales $value
    }
    set first [lindex $scales 0]
    if {$first != 1 << ($N - 1)} {
        ::gledac::fail "p_1 must be 2^(N-1) = [expr {1 << ($N - 1)}], got $first"
    }
    set total [tcl::mathop::+ {*}$scales]

    # weights, eq. (10)
    set W {}
    foreach value [lrange $scales 1 end] {
        lappend W [expr {2 * $value}]
    }
    lappend W 1

    # overrange, eq. (11)
    set z0 [expr {$first - ($total - $first) - 1}]
    set OR [expr {$total - ((1 << $N) - 1)}]
    if {$OR != -$z0} {
        throw {GLEDAC INTERNAL} "OR = $OR differs from -z0 = [expr {-$z0}]"
    }

    # redundancy per cycle, eq. (14)
    set q {}
    set tail 0
    foreach value [lreverse [lrange $scales 1 end]] {
        lappend q [expr {1 - $value + $tail}]
        incr tail $value
    }
    set q [lreverse $q]
    lappend q 0

    # the printed eq. (16) gives twice OR (438 instead of 219 for N = 10,
    # M = 12 in section 3.2.1), so the form here drops the factor of 2
    set sum 0
    set weight 1
    foreach value [lrange $q 0 end-1] {
        incr sum [expr {$weight * $value}]
        set weight [expr {2 * $weight}]
    }
    set equation16 [expr {(1 << ($M - 1)) - (1 << ($N - 1)) - $sum}]
    if {$equation16 != $OR} {
        throw {GLEDAC INTERNAL} "eq. (16) gives OR = $equation16, eq. (11) gives $OR"
    }

    dict create N $N M $M p $scales W $W z0 $z0 OR $OR OR_EQ16 $equation16 q $q
}
