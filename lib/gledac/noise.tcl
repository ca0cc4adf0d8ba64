package require math::special

namespace eval ::gledac::noise {
    namespace export unit area trnoise

    variable boltzmann 1.380649e-23

    # kit figures: cap_cmim area and edge capacitance at typ, the cap
    # corners (bcs 0.9, wcs 1.1 of the area term), the mismatch term of
    # 1 percent over the square root of the area in um2, and the least
    # MIM (MIM.a, MIM.f)
    variable area_cap 1.5
    variable edge_cap 0.04
    variable bcs 0.9
    variable mismatch 0.01
    variable least_width 1.14
    variable least_area 1.30

    # layout figures of the drawn cells (doc/cells.rst and
    # doc/switch.rst): the site around a MIM of side s is its island,
    # s + 2 MIM.c, and the Metal5 space of M5.e, in both directions; a
    # switch is 30.41 + 0.51 (fingers - 1) um by 12.2 um
    variable site_margin 1.44
    variable switch_base 30.41
    variable switch_finger 0.51
    variable switch_height 12.2
    variable units_per_finger 8
    variable area_limit 100000.0
}

# capacitance of a square MIM of the given side at typ, in fF
proc ::gledac::noise::mim {side} {
    variable area_cap
    variable edge_cap
    expr {$area_cap * $side * $side + 4.0 * $edge_cap * $side}
}

# side of the square MIM of the given capacitance at typ, in um
proc ::gledac::noise::side_of {capacitance} {
    variable area_cap
    variable edge_cap
    set b [expr {4.0 * $edge_cap}]
    expr {(-$b + sqrt($b * $b + 4.0 * $area_cap * $capacitance)) / (2.0 * $area_cap)}
}

# z whose upper tail of the standard normal distribution is share.
# tcllib's math::statistics::Inverse-cdf-normal interpolates a table
# that ends near z = 5.16 (it gives 5.1587 for a share of 1e-10, where
# z is 6.3613), so the quantile comes from math::special::invnorm, a
# rational approximation good to about 1e-9 relative, on the lower tail.
proc ::gledac::noise::z_of {share} {
    expr {-[::math::special::invnorm $share]}
}

# The three bounds on the unit and the unit chosen from them.
# kT/C: the differential sqrt(2 k T / C_t) at temp, with C_t of eq. (35)
# in units and the MIM at bcs, stays below ktc LSB of 2 vref / 2^N.
# Matching: the step error of every switched capacitor, each unit with
# the kit's mismatch, adds up at the major transition to a DNL of
# sigma = sqrt(2 S) sigma_unit LSB, S being the MSB units plus the LSB
# units over k^2; P(|DNL| > 1 LSB) stays below 1 - yield.
# Kit: MIM.a and MIM.f.
proc ::gledac::noise::unit {sizes vref ktc temp yield} {
    variable boltzmann
    variable bcs
    variable mismatch
    variable least_width
    variable least_area
    dict with sizes {}

    set lsb [expr {2.0 * $vref / (1 << $N)}]
    set ct_units [expr {(1 << ($N - 1)) / $mu}]
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set ct_least [expr {2.0 * $kt / pow($ktc * $lsb, 2)}]
    set unit_ktc [expr {$ct_least / $ct_units / $bcs * 1e15}]
    set side_ktc [side_of $unit_ktc]

    set spread [expr {$c_msb + double($c_lsb - $C0 - $Cx) / ($k * $k)}]
    set z [z_of [expr {(1.0 - $yield) / 2.0}]]
    set sigma_unit [expr {1.0 / ($z * sqrt(2.0 * $spread))}]
    set area_match [expr {pow($mismatch / $sigma_unit, 2)}]
    set side_match [expr {sqrt($area_match)}]

    set side_kit [expr {max($least_width, sqrt($least_area))}]

    set bounds [dict create ktc $side_ktc matching $side_match kit $side_kit]
    set largest [lindex [lsort -real -decreasing -stride 2 -index 1 $bounds] 0]
    set side [expr {ceil([dict get $bounds $largest] / 0.05 - 1e-9) * 0.05}]
    set unit_c [mim $side]
    set ct [expr {$ct_units * $unit_c * $bcs * 1e-15}]
    set noise [expr {sqrt(2.0 * $kt / $ct) / $lsb}]
    set sigma_at_side [expr {$mismatch / $side}]

    dict create lsb $lsb ct_units $ct_units ct_least $ct_least unit_ktc $unit_ktc \
        side_ktc $side_ktc spread $spread z $z sigma_unit $sigma_unit \
        area_match $area_match side_match $side_match side_kit $side_kit \
        bound $largest side $side unit_c $unit_c ct_bcs $ct noise_lsb $noise \
        sigma_at_side $sigma_at_side dnl_sigma [expr {sqrt(2.0 * $spread) * $sigma_at_side}]
}

# Active units and sites of both sides. On each side the MSB array, the
# LSB array (with C0 and Cx) and the bridge cells each take a
# near-square block of their own with a ring of dummies one site wide.
proc ::gledac::noise::sites {sizes} {
    dict with sizes {}
    set bridge [expr {int(ceil($Cs - 1e-9))}]
    set active 0
    set total 0
    foreach units [list $c_msb $c_lsb $bridge] {
        set width [expr {int(ceil(sqrt($units)))}]
        set height [expr {($units + $width - 1) / $width}]
        incr active $units
        incr total [expr {($width + 2) * ($height + 2)}]
    }
    list [expr {2 * $active}] [expr {2 * $total}]
}

# Area of the array: sites at the pitch of the unit, 28 switch cells
# with fingers from the units of each capacitor, and a routing channel
# of the given width beside each side's row of switches
proc ::gledac::noise::area {sizes side channel} {
    variable site_margin
    variable switch_base
    variable switch_finger
    variable switch_height
    variable units_per_finger
    dict with sizes {}
    lassign [sites $sizes] active total
    set site [expr {pow($side + $site_margin, 2)}]
    set site_area [expr {$total * $site}]
    set row 0.0
    set fingers {}
    foreach units $C {
        set count [expr {($units + $units_per_finger - 1) / $units_per_finger}]
        lappend fingers $count
        set row [expr {$row + $switch_base + $switch_finger * ($count - 1)}]
    }
    set switch_area [expr {2 * $row * $switch_height}]
    set channel_area [expr {2 * $row * $channel}]
    set total_area [expr {$site_area + $switch_area + $channel_area}]
    dict create active $active sites $total site $site site_area $site_area \
        fingers $fingers row $row switch_area $switch_area \
        channel_area $channel_area area $total_area
}

# Comparator noise for a behavioural comparator: every comparison with
# q_i > 0 keeps 0.75 q_i LSB of redundancy after the settling allowance
# of q_i / 4, and the chance that the noise passes the least of these in
# any of those comparisons stays below rate per conversion.
proc ::gledac::noise::trnoise {sizes vref rate cycle} {
    dict with sizes {}
    lassign [margins $q] least count
    set z [z_of [expr {$rate / (2.0 * $count)}]]
    set sigma_lsb [expr {$least / $z}]
    set lsb [expr {2.0 * $vref / (1 << $N)}]
    dict create least $least comparisons $count z $z sigma_lsb $sigma_lsb \
        rms [expr {$sigma_lsb * $lsb}] step [expr {$cycle / 50.0}]
}

# the least 0.75 q_i over the comparisons with q_i > 0, and their count
proc ::gledac::noise::margins {q} {
    set left {}
    foreach value $q {
        if {$value > 0} {
            lappend left [expr {0.75 * $value}]
        }
    }
    if {[llength $left] == 0} {
        ::gledac::fail "no comparison has redundancy left, so no comparator noise is allowed"
    }
    list [tcl::mathfunc::min {*}$left] [llength $left]
}
