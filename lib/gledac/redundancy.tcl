namespace eval ::gledac::redundancy {
    namespace export describe
}

proc ::gledac::redundancy::describe {N M p} {
    set N [::gledac::integer -n $N 1 24]
    set M [::gledac::integer -m $M $N [expr {2 * $N}]]

    # scale factors
    if {![string is list $p]} {
        ::gledac::fail "-p is not a well-formed Tcl list: \"$p\""
    }
    if {[llength $p] != $M} {
        ::gledac::fail "-p has [llength $p] entries, but -m is $M"
    }
    set half [expr {1 << ($N - 1)}]
    set scales {}
    set i 0
    foreach value $p {
        incr i
        lappend scales [::gledac::integer "p_$i of -p" $value 1 $half]
    }
    set first [lindex $scales 0]
    if {$first != $half} {
        ::gledac::fail "p_1 of -p must be 2^(N-1) = $half, got $first"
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
