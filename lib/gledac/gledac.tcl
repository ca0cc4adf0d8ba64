package require Tcl 8.6

namespace eval ::gledac {
    namespace export main options integer
    namespace eval command {}

    # usage of each command, shown by "gledac command -help"
    variable usage [dict create]
    dict set usage weights {usage: gledac weights -n N -m M -p {p_1 ... p_M}

  -n  resolution N in bits
  -m  number of conversion cycles M, at least N
  -p  capacitor scale factors in unit capacitors, p_1 = 2^(N-1)

Prints N, M, p, W, z0, OR, OR_EQ16 and q of the unified description in
the thesis on SAR ADCs with digital redundancy, section 3.1.}
    dict set usage split {usage: gledac split -p {p_1 ... p_M} -msb m-1 -k k -cx px|auto ?-cp units? ?-r R? ?-points count?

  -p       capacitor scale factors in unit capacitors, p_1 = 2^(N-1)
  -msb     capacitors in the MSB array, m - 1, from 1 to M - 2
  -k       scale factor of the LSB array, greater than 1
  -cx      limiting capacitor as px (Cx = k px units), or auto
  -cp      extracted capacitance of LTOP to ground in units, for the trim
  -r       reference R of the excursion study in volts (default 1.32)
  -points  inputs of the excursion and energy sweeps (default 4001)

Prints the split array of the thesis on SAR ADCs with digital
redundancy, sections 5.1 to 5.3: the capacitors, Cs, mu, rho, k_t, z0
and OR, the LSB node excursion from a charge model of the array as
wired (Cx and C0 at VCM, top-plate sampling), with ideal decisions and
with comparator errors of up to 65 percent of each q_i, the bounds of
eq. (44) and (45), the switching energy per side, and the LTOP trim.
With -cx auto, px is the smallest that keeps both LSB nodes within
-0.2 V to 1.4 V, raised until Cs is a whole number of bridge units.}
    dict set usage noise {usage: gledac noise -vref R -ktc Xlsb ?-temp C? ?-yield Y? ?-rate E? ?-cycle T? ?-channel W? ?-p {...} -msb m-1 -k k -cx px?

  -vref     reference in volts; one LSB is 2 vref / 2^N
  -ktc      largest sampled kT/C noise, differential, as a fraction of an
            LSB followed by lsb (for example 0.3lsb)
  -temp     temperature of the kT/C bound in C (default 125)
  -yield    share of Monte Carlo runs with DNL within 1 LSB (default 0.9)
  -rate     decision errors past the redundancy per conversion (default 1e-6)
  -cycle    conversion cycle in seconds (default 50e-9)
  -channel  routing channel beside each row of switches in um (default 5)
  -p -msb -k -cx  the split array as for gledac split (default cdac12, px 39)

Sizes the cap_cmim unit from the largest of the kT/C, matching and kit
bounds, estimates the area of the array with its dummies, switches and
routing channels, refuses an estimate past 100,000 um2, and sizes the
trnoise source of a behavioural comparator.}
}

proc ::gledac::usage {} {
    variable usage
    set lines [list "usage: gledac command ?options?" "" "commands:"]
    foreach name [dict keys $usage] {
        lappend lines "  $name"
    }
    lappend lines "" "Run \"gledac command -help\" for the options of a command."
    join $lines \n
}

# errors the user can mend by changing the command line
proc ::gledac::fail {message} {
    throw {GLEDAC INPUT} $message
}

proc ::gledac::main {argv} {
    variable usage

    if {[llength $argv] == 0} {
        puts stderr [usage]
        return 1
    }
    set arguments [lassign $argv name]
    if {$name eq "-help"} {
        puts [usage]
        return 0
    }
    if {![dict exists $usage $name]} {
        puts stderr "gledac: unknown command \"$name\""
        puts stderr [usage]
        return 1
    }

    try {
        command::$name $arguments
    } trap {GLEDAC HELP} {} {
        puts [dict get $usage $name]
        return 0
    } trap {GLEDAC INPUT} {message} {
        puts stderr "gledac: $message"
        return 1
    } trap {GLEDAC INTERNAL} {message} {
        puts stderr "gledac: internal error: $message"
        return 1
    } on error {message details} {
        puts stderr "gledac: internal error: $message"
        puts stderr [dict get $details -errorinfo]
        return 1
    }
    return 0
}

# parse -name value pairs into a dict keyed by option name
proc ::gledac::options {arguments required {defaults {}}} {
    set known [concat $required [dict keys $defaults]]
    set values $defaults
    set given {}

    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name eq "-help"} {
            throw {GLEDAC HELP} help
        }
        if {$name ni $known} {
            if {[string match -* $name]} {
                fail "unknown option \"$name\", expected one of [join $known {, }]"
            }
            fail "unexpected argument \"$name\", expected one of [join $known {, }]"
        }
        # a following option name means this one was left without a value
        if {[llength $arguments] == 0 || [lindex $arguments 0] in $known} {
            fail "option $name needs a value"
        }
        if {$name in $given} {
            fail "option $name given twice"
        }
        set arguments [lassign $arguments value]
        dict set values $name $value
        lappend given $name
    }

    foreach name $required {
        if {$name ni $given} {
            fail "missing option $name"
        }
    }
    return $values
}

# decimal integer from user text
proc ::gledac::integer {label value} {
    # scan rather than expr, because tclsh 8.6 reads a leading zero as octal
    if {![regexp {^\s*[+-]?[0-9]+\s*$} $value]} {
        fail "$label must be an integer, got \"$value\""
    }
    scan $value %lld
}

# a positive number from user text
proc ::gledac::positive {label value {kind "a positive number"}} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$label must be $kind, got \"$value\""
    }
    expr {double($value)}
}

proc ::gledac::print {name value} {
    puts "$name = $value"
}

proc ::gledac::command::weights {arguments} {
    set values [::gledac::options $arguments {-n -m -p}]
    set result [::gledac::redundancy::describe \
        [dict get $values -n] [dict get $values -m] [dict get $values -p]]

    dict for {name value} $result {
        if {$name in {p W q}} {
            set value "{$value}"
        }
        ::gledac::print $name $value
    }
}

proc ::gledac::command::split {arguments} {
    set values [::gledac::options $arguments {-p -msb -k -cx} {-cp {} -r 1.32 -points 4001}]
    set p [dict get $values -p]
    set msb [::gledac::integer -msb [dict get $values -msb]]
    set k [::gledac::integer -k [dict get $values -k]]
    set R [::gledac::positive -r [dict get $values -r] "a positive number of volts"]
    set points [::gledac::integer -points [dict get $values -points]]
    if {$points < 2} {
        ::gledac::fail "-points must be at least 2, got $points"
    }
    set cx [dict get $values -cx]

    if {$cx eq "auto"} {
        lassign [::gledac::split::choose $p $msb $k $R $points] px least
    } else {
        set px [::gledac::integer -cx $cx]
        set least {}
    }
    set sizes [::gledac::split::sizes $p $msb $k $px]
    dict with sizes {}
    # the trim is checked before the long sweeps, so a bad -cp fails at once
    set cp [dict get $values -cp]
    if {$cp ne ""} {
        lassign [::gledac::split::trim $sizes $cp] trimmed change residual
    }

    foreach name {N M m k} {
        ::gledac::print $name [set $name]
    }
    ::gledac::print C "{$C}"
    ::gledac::print C0 $C0
    ::gledac::print px $px
    if {$least ne ""} {
        ::gledac::print PX_LEAST $least
    }
    ::gledac::print Cx $Cx
    ::gledac::print Cs [format %.2f $Cs]
    ::gledac::print BRIDGE_UNITS [format %.2f [expr {$Cs / $k}]]
    ::gledac::print mu [format %.6f $mu]
    ::gledac::print rho [format %.6f $rho]
    ::gledac::print k_t [format %.6f $k_t]
    ::gledac::print z0 $z0
    ::gledac::print OR $OR
    lassign [::gledac::split::bounds $sizes] bound exact exact_cs
    ::gledac::print PX_EQ45 [format %.2f $bound]
    ::gledac::print PX_EQ44 [format %.2f $exact]
    ::gledac::print CS_EQ44 [format %.2f $exact_cs]

    ::gledac::print R [format %.4g $R]
    ::gledac::print VCM [format %.4g [expr {$R / 2.0}]]
    lassign [::gledac::split::excursion $sizes $R $points 0] high low
    ::gledac::print VLSB_MAX_IDEAL [format %.4f [lindex $high 0]]
    ::gledac::print VLSB_MIN_IDEAL [format %.4f [lindex $low 0]]
    lassign [::gledac::split::excursion $sizes $R $points 1] high low
    ::gledac::print VLSB_MAX [format %.4f [lindex $high 0]]
    ::gledac::print VLSB_MIN [format %.4f [lindex $low 0]]
    lassign $high node x cycle decisions
    ::gledac::print WORST_X [format %.6f $x]
    ::gledac::print WORST_COMPARISON $cycle
    ::gledac::print WORST_D "{$decisions}"
    ::gledac::print EQ34_GAP [format %.3e [::gledac::split::compare34 $sizes $R $points]]
    set plain_cx [::gledac::split::sizes $p $msb $k 0]
    ::gledac::print EQ34_GAP_CX0 [format %.3e [::gledac::split::compare34 $plain_cx $R $points]]

    lassign [::gledac::split::energy $sizes $points] positive negative
    ::gledac::print E_CR2 [format %.2f $positive]
    ::gledac::print E_CR2_BOTH [format %.2f [expr {$positive + $negative}]]

    if {$cp ne ""} {
        ::gledac::print CP $cp
        ::gledac::print C0_CX [expr {$C0 + $Cx}]
        ::gledac::print C0_CX_TRIMMED $trimmed
        ::gledac::print TRIM $change
        ::gledac::print TRIM_RESIDUAL [format %.3f $residual]
    }
}


proc ::gledac::command::noise {arguments} {
    set values [::gledac::options $arguments {-vref -ktc} {
        -temp 125 -yield 0.9 -rate 1e-6 -cycle 50e-9 -channel 5
        -p {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1} -msb 3 -k 4 -cx 39
    }]
    set vref [::gledac::positive -vref [dict get $values -vref]]
    if {![regexp {^([0-9.eE+-]+)lsb$} [dict get $values -ktc] -> ktc]} {
        ::gledac::fail "-ktc must be a fraction of an LSB such as 0.3lsb, got \"[dict get $values -ktc]\""
    }
    set ktc [::gledac::positive -ktc $ktc]
    set temp [dict get $values -temp]
    if {![string is double -strict $temp] || $temp <= -273.15} {
        ::gledac::fail "-temp must be a temperature in C above -273.15, got \"$temp\""
    }
    set yield [::gledac::positive -yield [dict get $values -yield]]
    if {$yield >= 1} {
        ::gledac::fail "-yield must lie between 0 and 1, got $yield"
    }
    set rate [::gledac::positive -rate [dict get $values -rate]]
    set cycle [::gledac::positive -cycle [dict get $values -cycle]]
    set channel [dict get $values -channel]
    if {![string is double -strict $channel] || $channel < 0} {
        ::gledac::fail "-channel must be a width in um of at least 0, got \"$channel\""
    }
    set sizes [::gledac::split::sizes [dict get $values -p] \
        [::gledac::integer -msb [dict get $values -msb]] \
        [::gledac::integer -k [dict get $values -k]] \
        [::gledac::integer -cx [dict get $values -cx]]]

    set unit [::gledac::noise::unit $sizes $vref $ktc $temp $yield]
    set area [::gledac::noise::area $sizes [dict get $unit side] $channel]
    set comparator [::gledac::noise::trnoise $sizes $vref $rate $cycle]

    ::gledac::print VREF $vref
    ::gledac::print LSB [format %.4e [dict get $unit lsb]]
    ::gledac::print CT_UNITS [format %.1f [dict get $unit ct_units]]
    ::gledac::print CT_LEAST [format %.4e [dict get $unit ct_least]]
    ::gledac::print UNIT_KTC_FF [format %.4f [dict get $unit unit_ktc]]
    ::gledac::print SIDE_KTC [format %.4f [dict get $unit side_ktc]]
    ::gledac::print SIGMA_UNIT_MAX [format %.5f [dict get $unit sigma_unit]]
    ::gledac::print AREA_MATCH [format %.4f [dict get $unit area_match]]
    ::gledac::print SIDE_MATCH [format %.4f [dict get $unit side_match]]
    ::gledac::print SIGMA_UNIT [format %.6f [dict get $unit sigma_at_side]]
    ::gledac::print DNL_SIGMA [format %.4f [dict get $unit dnl_sigma]]
    ::gledac::print SIDE_KIT [format %.4f [dict get $unit side_kit]]
    ::gledac::print BOUND [dict get $unit bound]
    ::gledac::print UNIT_SIDE [format %.2f [dict get $unit side]]
    ::gledac::print UNIT_FF [format %.4f [dict get $unit unit_c]]
    ::gledac::print KTC_LSB [format %.4f [dict get $unit noise_lsb]]
    set units [expr {[dict get $sizes c_msb] + [dict get $sizes c_lsb] + [dict get $sizes Cs]}]
    ::gledac::print C_SIDE_PF [format %.4f [expr {$units * [dict get $unit unit_c] / 1000.0}]]
    ::gledac::print CT_PF [format %.4f [expr {[dict get $unit ct_units] * [dict get $unit unit_c] / 1000.0}]]

    ::gledac::print ACTIVE_UNITS [dict get $area active]
    ::gledac::print SITES [dict get $area sites]
    ::gledac::print SITE_UM2 [format %.4f [dict get $area site]]
    ::gledac::print SITE_AREA [format %.0f [dict get $area site_area]]
    ::gledac::print FINGERS "{[dict get $area fingers]}"
    ::gledac::print SWITCH_AREA [format %.0f [dict get $area switch_area]]
    ::gledac::print CHANNEL_AREA [format %.0f [dict get $area channel_area]]
    ::gledac::print AREA [format %.0f [dict get $area area]]

    ::gledac::print TRNOISE_RMS [format %.4e [dict get $comparator rms]]
    ::gledac::print TRNOISE_STEP [format %.4e [dict get $comparator step]]
    set assumption [format "%d comparisons with q_i > 0 keep 0.75 q_i LSB each after settling, the least %g LSB. Gaussian noise of %.4f LSB rms passes it in any of them less than %g times per conversion. The source steps every %g s, far below the cycle of %g s, so each decision sees its own sample." \
        [dict get $comparator comparisons] [dict get $comparator least] \
        [dict get $comparator sigma_lsb] $rate [dict get $comparator step] $cycle]
    ::gledac::print TRNOISE_ASSUMPTION "{$assumption}"

    if {[dict get $area area] > $::gledac::noise::area_limit} {
        ::gledac::fail "the array estimate of [format %.0f [dict get $area area]] um2 is past [format %.0f $::gledac::noise::area_limit] um2"
    }
}

package provide gledac 0.1
