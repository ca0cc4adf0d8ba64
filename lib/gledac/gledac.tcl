package require Tcl 8.6

namespace eval ::gledac {
    namespace export main options integer real
    namespace eval command {}

    # usage of each command, shown by "gledac command -help"
    variable usage [dict create]
    dict set usage weights {usage: gledac weights -n N -m M -p {p_1 ... p_M}

  -n  resolution N in bits, from 1 to 24
  -m  number of conversion cycles M, from N to 2N
  -p  capacitor scale factors in unit capacitors, p_1 = 2^(N-1) and
      every other entry from 1 to p_1

Prints N, M, p, W, z0, OR, OR_EQ16 and q of the unified description in
the thesis on SAR ADCs with digital redundancy, section 3.1. Where OR or
a q_i is negative, a note names the missing codes or the cycles.}
    dict set usage split {usage: gledac split -p {p_1 ... p_M} -msb m-1 -k k -cx px|auto ?-ring sites? ?-cp units? ?-r R? ?-points count?

  -p       capacitor scale factors in unit capacitors, p_1 = 2^(N-1),
           falling from p_1 to p_(M-1), with no negative q_i or OR
  -msb     capacitors in the MSB array, m - 1, from 1 to M - 2
  -k       scale factor of the LSB array, from 2 to 2^(N-1)
  -cx      limiting capacitor as px (Cx = k px units) from 0 to
           2^(N-1), or auto
  -cp      extracted capacitance of LTOP to ground in units, for the
           trim, from 0 to 30
  -ring    Cx sites that ring the LTOP sheet and its bridge block, as
           gledac build reports them; with -cx auto, Cx is then at
           least the ring plus the trim range of 30 units
  -r       reference R of the excursion study in volts, above 0 and at
           most 3.6 (default 1.32)
  -points  inputs of the energy sweep and of the comparison with
           eq. (34), from 101 to 100001 (default 4001)

Prints the split array of the thesis on SAR ADCs with digital
redundancy, sections 5.1 to 5.3: the capacitors, Cs, mu, rho, k_t, z0
and OR, the LSB node excursion from a charge model of the array as
wired (Cx and C0 at VCM, top-plate sampling), with ideal decisions and
with comparator errors of up to 65 percent of each q_i, whether the LSB
node stays within -0.2 V to 1.4 V, the bounds of eq. (44) and (45), the
switching energy per side, and the LTOP trim. The excursion is the
highest and the lowest node over every input of the full scale, found
on intervals of the input rather than on a sweep. With -cx auto, px is
the smallest that keeps both LSB nodes within the limits, raised until
Cs is a whole number of bridge units.}
    dict set usage build {usage: gledac build ?-p {p_1 ... p_M} -msb m-1 -k 4? ?-r R? ?-out DIR? ?-trim FILE? ?-extracted FILE -slots FILE?

  -p -msb -k  the split array as for gledac split; -msb and -k must be
            given with -p (default cdac12, -msb 3 -k 4); the bridge
            units are 2 by 2 MIMs, so -k must be 4
  -r        reference R of the excursion study in volts (default 1.32)
  -out      folder of the outputs (default build)
  -trim     trim view to draw with (cells/cdac12.trim): the units of
            C0 + Cx removed or restored on the designated Cx sites
  -extracted  flat netlist extracted from the array drawn with -trim;
            build then measures it and writes DIR/cdac12.trim
  -slots    report of rules/array.py on the same array, for the area
            of the Metal5 gaps under each LTOP sheet (SLOT_UM2)

Plans the differential array: the LTOP sheet of each side with its
bridge block and Cx ring, Cx from the larger of the excursion bound
and the ring plus the trim range (as split -cx auto -ring), the MSB
block in common centroid inside its dummy ring with its ring sides
dealt in proportion to the units and its taps at two corners between
spare sites, and the switches in rows. Prints the sizes, the ring
count, the ring sides of each MSB capacitor (count and per unit), the
centroid error of each capacitor, the floorplan and its area, and
refuses a floorplan past 100,000 um2. Writes the netlist to
DIR/spice/cdac12.spice and the Magic script that draws the array to
DIR/cdac12/tile.tcl; make runs it. With -extracted it prints the
capacitance per MIM of the MSB and the LSB array of each side (to
agree within 0.1 percent) and of each capacitor, the spread of C2 to
Cm per MIM (within 0.01 percent of the MSB unit), the direct
coupling of each LSB capacitor to TOP (below 0.05 unit), and Cp of
LTOP with the external load of 10 fF, and writes the trim for that Cp
as split -cp computes it. Cp leaves out the plate that the extraction
books from TopMetal1 through the gaps of Metal5 to Metal4, which the
gaps block (CP_SLOT); CP_EXTRACTED keeps it.}
    dict set usage sar {usage: gledac sar -n N -m M -p {p_1 ... p_M} ?-analog {a_2 ... a_M}? ?-offset {o_1 ... o_M}? ?-noise rms? ?-seed S? ?-points P?

  -n -m -p  the array as for gledac weights
  -analog   analog scale factor of each capacitor C_2 .. C_M in the
            units of p, above 0 (default p_2 .. p_M)
  -offset   comparator offset of each cycle 1 .. M in LSB (default 0)
  -noise    rms of Gaussian comparator noise in LSB, from 0 to 100,
            a new sample in every comparison (default 0)
  -seed     seed of the noise, a whole number (default 1)
  -points   inputs of the ramp per code, from 1 to 1024 (default 64)

Runs the behavioural SAR loop: a ramp over the whole range with the
points per code, and a coherent full-scale sine of 4096 samples and
2003 periods. Prints dnl_max and inl_max (codes 1 to 2^N - 2, endpoint
fit, from code density), missing_codes, enob, and dnl_code and
inl_code, the codes of the largest DNL and INL.}
    dict set usage noise {usage: gledac noise -vref R -ktc Xlsb ?-temp C? ?-yield Y? ?-rate E? ?-cycle T? ?-channel W? ?-p {...} -msb m-1 -k k? ?-cx px|auto? ?-r R?

  -vref     reference in volts, above 0 and at most 3.6; one LSB is
            2 vref / 2^N
  -ktc      largest sampled kT/C noise, differential, as a fraction of
            an LSB above 0 and at most 1, followed by lsb (0.3lsb)
  -temp     temperature of the kT/C bound in C, above -273.15 and at
            most 200 (default 125)
  -yield    share of Monte Carlo runs with DNL within 1 LSB, between 0
            and 1 (default 0.9)
  -rate     decision errors past the redundancy per conversion, between
            0 and 1 (default 1e-6)
  -cycle    conversion cycle in seconds, from 1e-11 to 1e-3 (default
            50e-9)
  -channel  routing channel beside each row of switches in um, from 0
            to 100 (default 5)
  -p -msb -k  the split array as for gledac split; -msb and -k must be
            given with -p (default cdac12, -msb 3 -k 4)
  -cx -r    the limiting capacitor as for gledac split (default auto,
            -r 1.32)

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

# a path inside the ihp-sg13g2 kit, under PDK_ROOT or /opt/pdk as the
# Makefile takes it
proc ::gledac::kit {args} {
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file join $root ihp-sg13g2 {*}$args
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


# Parse -name value pairs into a dict keyed by option name. Options in
# optional have no default and are in the dict only when given. The
# second element of the result lists the options given.
proc ::gledac::options {arguments required {defaults {}} {optional {}}} {
    set known [concat $required [dict keys $defaults] $optional]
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
    list $values $given
}

proc ::gledac::range_words {low high} {
    if {$low ne "" && $high ne ""} {
        return " from $low to $high"
    }
    if {$low ne ""} {
        return " of at least $low"
    }
    if {$high ne ""} {
        return " of at most $high"
    }
    return ""
}

# decimal whole number from user text, within low and high where given
proc ::gledac::integer {option value {low {}} {high {}}} {
    set wanted "$option must be a whole number[range_words $low $high]"
    # leading zeros are dropped, because expr reads them as octal
    if {![regexp {^\s*([+-]?)0*([0-9]+)\s*$} $value -> sign digits]} {
        fail "$wanted, got \"$value\""
    }
    set number [expr {$sign eq "-" ? -$digits : $digits}]
    if {($low ne "" && $number < $low) || ($high ne "" && $number > $high)} {
        fail "$wanted, got $value"
    }
    return $number
}

# Finite decimal number from user text. low and high are each empty or
# a comparison and a bound, such as {> 0} or {<= 3.6}. NaN, Inf and
# hexadecimal are refused, though string is double takes them.
proc ::gledac::real {option value what low high} {
    set words {> above >= "at least" < below <= "at most"}
    set bounds {}
    foreach limit [list $low $high] {
        if {$limit ne ""} {
            lappend bounds "[dict get $words [lindex $limit 0]] [lindex $limit 1]"
        }
    }
    set wanted "$option must be $what"
    if {[llength $bounds] > 0} {
        append wanted " " [join $bounds " and "]
    }
    set pattern {^\s*[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?\s*$}
    if {![regexp $pattern $value]} {
        fail "$wanted, got \"$value\""
    }
    set number [expr {double($value)}]
    if {abs($number) > 1.7976931348623157e308} {
        fail "$wanted, got \"$value\""
    }
    foreach limit [list $low $high] {
        if {$limit ne "" && ![expr [list $number {*}$limit]]} {
            fail "$wanted, got $value"
        }
    }
    return $number
}

proc ::gledac::print {name value} {
    puts "$name = $value"
}

# plain notes on codes that the array cannot produce
proc ::gledac::shortfalls {result} {
    dict with result {}
    set notes {}
    if {$OR < 0} {
        set top [expr {(1 << $N) - 1}]
        lappend notes "OR is $OR, so the codes run from [expr {-$OR}] to [expr {$top + $OR}] and codes 0 to [expr {-$OR - 1}] and [expr {$top + $OR + 1}] to $top are never produced"
    }
    set cycles {}
    set i 0
    foreach value $q {
        incr i
        if {$value < 0} {
            lappend cycles "$i (q_$i = $value)"
        }
    }
    if {[llength $cycles] == 1} {
        lappend notes "q is negative in cycle [lindex $cycles 0], so the capacitors after it cannot reach every residue and codes are missing even with ideal decisions"
    } elseif {[llength $cycles] > 1} {
        lappend notes "q is negative in cycles [join $cycles {, }], so the capacitors after each cannot reach every residue and codes are missing even with ideal decisions"
    }
    return $notes
}

proc ::gledac::command::weights {arguments} {
    lassign [::gledac::options $arguments {-n -m -p}] values
    set result [::gledac::redundancy::describe \
        [dict get $values -n] [dict get $values -m] [dict get $values -p]]

    dict for {name value} $result {
        if {$name in {p W q}} {
            set value "{$value}"
        }
        ::gledac::print $name $value
    }
    foreach note [::gledac::shortfalls $result] {
        puts "note: $note"
    }
}

# the scale factors of cdac12, section 3.2.1
set ::gledac::cdac12 {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1}

# -p of another vector has no default split
proc ::gledac::split_given {given} {
    if {"-p" in $given} {
        foreach name {-msb -k} {
            if {$name ni $given} {
                fail "option -p needs -msb and -k as well, because the split of another vector has no default"
            }
        }
    }
}

# The split array of -p -msb -k -cx, with -cx auto chosen at -r.
# Returns the sizes and the least px that fits, empty for a given px.
proc ::gledac::split_of {values} {
    set R [::gledac::real -r [dict get $values -r] "a reference in volts" {> 0} {<= 3.6}]
    set p [dict get $values -p]
    set msb [dict get $values -msb]
    set k [dict get $values -k]
    set cx [dict get $values -cx]
    if {$cx eq "auto"} {
        lassign [::gledac::split::choose $p $msb $k $R] px least
        if {[dict exists $values -ring]} {
            set ring [::gledac::integer -ring [dict get $values -ring] 0 100000]
            set px [::gledac::split::auto_px $p $msb $k $px $ring]
        }
    } else {
        if {[dict exists $values -ring]} {
            ::gledac::fail "option -ring needs -cx auto, because a given px is not changed"
        }
        set px $cx
        set least {}
    }
    list [::gledac::split::sizes $p $msb $k $px] $least $R
}

proc ::gledac::command::split {arguments} {
    lassign [::gledac::options $arguments {-p -msb -k -cx} {-r 1.32 -points 4001} {-cp -ring}] values
    set points [::gledac::integer -points [dict get $values -points] 101 100001]
    lassign [::gledac::split_of $values] sizes least R
    dict with sizes {}
    if {[dict exists $values -cp]} {
        set cp [dict get $values -cp]
        lassign [::gledac::split::trim $sizes $cp] trimmed change residual
    }
    lassign [::gledac::split::bounds $sizes] bound exact exact_cs
    lassign [::gledac::split::excursion $sizes $R 0] high_ideal low_ideal
    lassign [::gledac::split::excursion $sizes $R 1] high low
    set within [::gledac::split::within $high $low]
    set gap [::gledac::split::compare34 $sizes $R $points]
    set gap_plain [::gledac::split::compare34 [::gledac::split::sizes $p [expr {$m - 1}] $k 0] $R $points]
    lassign [::gledac::split::energy $sizes $points] positive negative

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
    ::gledac::print PX_EQ45 [format %.2f $bound]
    ::gledac::print PX_EQ44 [format %.2f $exact]
    ::gledac::print CS_EQ44 [format %.2f $exact_cs]

    ::gledac::print R [format %.4g $R]
    ::gledac::print VCM [format %.4g [expr {$R / 2.0}]]
    ::gledac::print VLSB_MAX_IDEAL [format %.4f [lindex $high_ideal 0]]
    ::gledac::print VLSB_MIN_IDEAL [format %.4f [lindex $low_ideal 0]]
    ::gledac::print VLSB_MAX [format %.4f [lindex $high 0]]
    ::gledac::print VLSB_MIN [format %.4f [lindex $low 0]]
    lassign $high node x cycle decisions
    ::gledac::print WORST_X [format %.6f $x]
    ::gledac::print WORST_COMPARISON $cycle
    ::gledac::print WORST_D "{$decisions}"
    ::gledac::print VLSB_WITHIN_LIMITS [expr {$within ? "yes" : "no"}]
    ::gledac::print EQ34_GAP [format %.3e $gap]
    ::gledac::print EQ34_GAP_CX0 [format %.3e $gap_plain]
    ::gledac::print E_CR2 [format %.2f $positive]
    ::gledac::print E_CR2_BOTH [format %.2f [expr {$positive + $negative}]]

    if {[dict exists $values -cp]} {
        ::gledac::print CP $cp
        ::gledac::print C0_CX [expr {$C0 + $Cx}]
        ::gledac::print C0_CX_TRIMMED $trimmed
        ::gledac::print TRIM $change
        ::gledac::print TRIM_RESIDUAL [format %.3f $residual]
    }
    if {!$within} {
        puts [format "note: with comparator errors the LSB node reaches %.4f V and %.4f V at px %d, outside %g V to %g V; -cx auto gives the least px that keeps it within" \
            [lindex $high 0] [lindex $low 0] $px $::gledac::split::low_limit $::gledac::split::high_limit]
    }
}

proc ::gledac::command::build {arguments} {
    variable ::gledac::cdac12
    lassign [::gledac::options $arguments {} [list -p $cdac12 -msb 3 -k 4 -r 1.32 -out build] {-trim -extracted -slots}] values given
    ::gledac::split_given $given
    set R [::gledac::real -r [dict get $values -r] "a reference in volts" {> 0} {<= 3.6}]
    set out [dict get $values -out]
    set trim 0
    if {[dict exists $values -trim]} {
        set trim [::gledac::build::read_trim [dict get $values -trim]]
    } elseif {[dict exists $values -extracted]} {
        ::gledac::fail "option -extracted needs -trim, the trim view that the extracted array was built with"
    }
    if {[dict exists $values -extracted] != [dict exists $values -slots]} {
        ::gledac::fail "options -extracted and -slots go together: the extracted array and the report of rules/array.py on it"
    }
    if {[dict exists $values -extracted]} {
        set slot_areas [::gledac::build::read_slots [dict get $values -slots]]
        set data [::gledac::extraction::read [dict get $values -extracted]]
    }
    set plan [::gledac::build::plan [dict get $values -p] [dict get $values -msb] [dict get $values -k] $R $trim]
    set layout [::gledac::floorplan::layout $plan]
    set command [concat gledac build $arguments]

    dict with plan {}
    ::gledac::print C "{[dict get $sizes C]}"
    ::gledac::print C0 [dict get $sizes C0]
    ::gledac::print PX_EXCURSION $px_excursion
    ::gledac::print RING_SITES $ring
    ::gledac::print px [dict get $sizes px]
    ::gledac::print Cx [dict get $sizes Cx]
    ::gledac::print Cs [format %.2f [dict get $sizes Cs]]
    ::gledac::print BRIDGE_UNITS $slots
    ::gledac::print SHEET_SITES "{$sheet_width $sheet_height}"
    ::gledac::print BRIDGE_BLOCK "{$across $up}"
    lassign [::gledac::build::trim_sites $sheet] removable restorable
    ::gledac::print TRIM_APPLIED $trim
    ::gledac::print C0_CX_SITES [expr {[dict get $sizes C0] + [dict get $sizes Cx] + $trim}]
    ::gledac::print CX_TRIM_SITES [llength $removable]
    ::gledac::print EMPTY_SITES [llength $restorable]
    ::gledac::print MSB_SITES "{[dict get $msb width] [dict get $msb height]}"
    # sides of each MSB capacitor that face the dummy ring, per unit
    set sides [::gledac::build::ring_sides $msb]
    for {set i 2} {$i <= [dict get $sizes m]} {incr i} {
        set count [expr {[dict exists $sides C$i] ? [dict get $sides C$i] : 0}]
        ::gledac::print RING_SIDES_C$i [format "{%d %.4f}" $count [expr {$count / double([lindex [dict get $sizes C] [expr {$i - 2}]])}]]
    }
    ::gledac::print MSB_TAPS "{[dict get $msb taps]}"
    # centroid errors in sites, from the centre of the MSB block and of
    # the LTOP sheet
    set sheet_block [dict create width $sheet_width height $sheet_height sites [dict get $sheet sites]]
    foreach block [list $msb $sheet_block] {
        dict for {name centroid} [::gledac::build::centroids $block] {
            lassign $centroid units dx dy
            if {[string match C* $name] || $name eq "spare"} {
                ::gledac::print CENTROID_$name [format "{%.4f %.4f}" $dx $dy]
            }
        }
    }
    ::gledac::print FINGERS "{$fingers}"
    ::gledac::print SWITCH_ROWS "{[dict get $layout rows]}"
    ::gledac::print WIDTH_UM [format %.2f [dict get $layout width]]
    ::gledac::print HEIGHT_UM [format %.2f [dict get $layout height]]
    ::gledac::print AREA_UM2 [format %.0f [dict get $layout area]]

    ::gledac::build::write [file join $out spice cdac12.spice] [::gledac::build::netlist $plan $command]
    ::gledac::build::write [file join $out cdac12 tile.tcl] [::gledac::build::script $plan $layout $command]
    if {[dict exists $values -extracted]} {
        ::gledac::build::report_extraction $data $plan $trim $out $slot_areas
    }
}

# a list of count finite numbers, each passing the check of real
proc ::gledac::numbers {option text count what low high} {
    if {![string is list $text]} {
        fail "$option is not a well-formed Tcl list: \"$text\""
    }
    if {[llength $text] != $count} {
        fail "$option has [llength $text] entries, but the array asks for $count"
    }
    set i 0
    lmap value $text {
        incr i
        real "entry $i of $option" $value $what $low $high
    }
}

proc ::gledac::command::sar {arguments} {
    lassign [::gledac::options $arguments {-n -m -p} {-noise 0 -seed 1 -points 64} {-analog -offset}] values
    set described [::gledac::redundancy::describe [dict get $values -n] [dict get $values -m] [dict get $values -p]]
    foreach note [::gledac::shortfalls $described] {
        puts "note: $note"
    }
    dict with described {}
    if {[dict exists $values -analog]} {
        set analog [::gledac::numbers -analog [dict get $values -analog] [expr {$M - 1}] "a scale factor" {> 0} {}]
    } else {
        set analog [lmap value [lrange $p 1 end] {expr {double($value)}}]
    }
    if {[dict exists $values -offset]} {
        set offsets [::gledac::numbers -offset [dict get $values -offset] $M "an offset in LSB" {>= -1e6} {<= 1e6}]
    } else {
        set offsets [lrepeat $M 0.0]
    }
    set noise [::gledac::real -noise [dict get $values -noise] "an rms in LSB" {>= 0} {<= 100}]
    set seed [::gledac::integer -seed [dict get $values -seed] 0 2147483647]
    set points [::gledac::integer -points [dict get $values -points] 1 1024]

    set counts [::gledac::sar::ramp $N $analog $p $offsets $points $noise $seed]
    set figures [::gledac::sar::density $counts $points]
    set enob [::gledac::sar::enob $N $analog $p $offsets 4096 2003 $noise $seed]
    ::gledac::print dnl_max [format %.4f [dict get $figures dnl_max]]
    ::gledac::print inl_max [format %.4f [dict get $figures inl_max]]
    ::gledac::print missing_codes [dict get $figures missing]
    ::gledac::print enob [format %.3f $enob]
    ::gledac::print dnl_code [dict get $figures dnl_code]
    ::gledac::print inl_code [dict get $figures inl_code]
}

proc ::gledac::command::noise {arguments} {
    variable ::gledac::cdac12
    lassign [::gledac::options $arguments {-vref -ktc} [list \
        -temp 125 -yield 0.9 -rate 1e-6 -cycle 50e-9 -channel 5 \
        -p $cdac12 -msb 3 -k 4 -cx auto -r 1.32]] values given
    ::gledac::split_given $given
    set vref [::gledac::real -vref [dict get $values -vref] "a reference in volts" {> 0} {<= 3.6}]
    set text [dict get $values -ktc]
    set ktc_words "a fraction of an LSB above 0 and at most 1 followed by lsb (0.3lsb)"
    if {![regexp {^(.*)lsb$} $text -> ktc]} {
        ::gledac::fail "-ktc must be $ktc_words, got \"$text\""
    }
    if {[catch {::gledac::real -ktc $ktc x {> 0} {<= 1}} ktc]} {
        ::gledac::fail "-ktc must be $ktc_words, got \"$text\""
    }
    set temp [::gledac::real -temp [dict get $values -temp] "a temperature in C" {> -273.15} {<= 200}]
    set yield [::gledac::real -yield [dict get $values -yield] "a share" {> 0} {< 1}]
    set rate [::gledac::real -rate [dict get $values -rate] "a rate per conversion" {> 0} {< 1}]
    set cycle [::gledac::real -cycle [dict get $values -cycle] "a cycle in seconds" {>= 1e-11} {<= 1e-3}]
    set channel [::gledac::real -channel [dict get $values -channel] "a width in um" {>= 0} {<= 100}]
    lassign [::gledac::split_of $values] sizes

    set unit [::gledac::noise::unit $sizes $vref $ktc $temp $yield]
    set area [::gledac::noise::area $sizes [dict get $unit side] $channel]
    set comparator [::gledac::noise::trnoise $sizes $vref $rate $cycle]
    if {[dict get $area area] > $::gledac::noise::area_limit} {
        ::gledac::fail "the array estimate of [format %.0f [dict get $area area]] um2 is past [format %.0f $::gledac::noise::area_limit] um2"
    }

    ::gledac::print VREF $vref
    ::gledac::print px [dict get $sizes px]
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
}

package provide gledac 0.1
