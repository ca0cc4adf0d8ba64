namespace eval ::gledac::extraction {
    namespace export read measure

    # the fixed external load on each LTOP node, in fF
    variable load 10.0
    # largest difference of the capacitance per MIM between the MSB and
    # the LSB array, in percent, and largest direct coupling of an LSB
    # capacitor to TOP, in units
    variable agreement_limit 0.1
    variable coupling_limit 0.05
    # largest spread of the capacitance per MIM over the MSB capacitors,
    # in percent of the MSB unit
    variable spread_limit 0.01
    # Magic's plate capacitance of TopMetal1 over Metal4, in fF per um2
    # (the kit's ihp-sg13g2-extract.tech, defaultoverlap allm6 metal6
    # allm4 metal4 19.309), which the extraction books for TopMetal1
    # over a 0.24 um gap between Metal5 islands with Metal4 under it
    variable slot_overlap 0.019309
}

# a SPICE value with an optional scale suffix, in fF
proc ::gledac::extraction::femto {text} {
    set scales {f 1.0 p 1e3 n 1e6 u 1e9 a 1e-3}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([fpnua]?)f?$} $text -> number suffix]} {
        return ""
    }
    set scale [expr {$suffix eq "" ? 1e15 : [dict get $scales [string tolower $suffix]]}]
    expr {$number * $scale}
}

# the net of an extracted node: its name before the first "__", which
# starts the name of each piece of a net with resistance
proc ::gledac::extraction::net {node} {
    set index [string first __ $node]
    if {$index >= 0} {
        set node [string range $node 0 [expr {$index - 1}]]
    }
    string toupper $node
}

# Reads a flat extracted netlist. Returns a dict: couplings, the total
# capacitance in fF of each pair of nets ("A B", sorted), and mims, a
# dict of "top bottom" -> {count fF} of the cap_cmim devices with their
# capacitance from the kit's area and edge terms. A line that is not
# read is an error with its number.
proc ::gledac::extraction::read {path} {
    if {![file readable $path]} {
        ::gledac::fail "no extracted netlist at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set couplings [dict create]
    set mims [dict create]
    set number 0
    set subcircuits 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {set words [split [regsub -all {\s+} $line " "] " "]}] || [llength $words] == 0} {
            ::gledac::fail "$path:$number: cannot read \"$line\""
        }
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt { incr subcircuits }
            .ends - .end - r* - m* - d* {}
            c* {
                if {[llength $words] != 4 || [set value [femto [lindex $words 3]]] eq ""} {
                    ::gledac::fail "$path:$number: a capacitor needs two nodes and a value, got \"$line\""
                }
                set pair [lsort [list [net [lindex $words 1]] [net [lindex $words 2]]]]
                if {[lindex $pair 0] ne [lindex $pair 1]} {
                    dict set couplings $pair [expr {[value_of $couplings $pair 0.0] + $value}]
                }
            }
            x* {
                if {"cap_cmim" ni $words} {
                    continue
                }
                if {![regexp {\sw=([0-9.e+-]+)u?\s} "$line " -> width] || ![regexp {\sl=([0-9.e+-]+)u?\s} "$line " -> length] ||
                    ![string is double -strict $width] || ![string is double -strict $length] || [lindex $words 3] ne "cap_cmim"} {
                    ::gledac::fail "$path:$number: a cap_cmim needs its two plates, w and l, got \"$line\""
                }
                set value [expr {$::gledac::noise::area_cap * $width * $length + $::gledac::noise::edge_cap * 2 * ($width + $length)}]
                set key [list [net [lindex $words 1]] [net [lindex $words 2]]]
                lassign [value_of $mims $key {0 0.0}] count total
                dict set mims $key [list [incr count] [expr {$total + $value}]]
            }
            + {
                ::gledac::fail "$path:$number: continued lines are not read"
            }
            default {
                ::gledac::fail "$path:$number: cannot read \"$line\""
            }
        }
    }
    if {$subcircuits != 1} {
        ::gledac::fail "$path: expected one subcircuit, found $subcircuits"
    }
    dict create couplings $couplings mims $mims
}

proc ::gledac::extraction::value_of {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc ::gledac::extraction::coupling {data a b} {
    value_of [dict get $data couplings] [lsort [list $a $b]] 0.0
}

# MIM count and device capacitance between a top and a bottom net
proc ::gledac::extraction::devices {data top bottom} {
    value_of [dict get $data mims] [list $top $bottom] {0 0.0}
}

# Figures of one side (P or N) from an extraction: for each capacitor
# C2 .. CM its MIMs and its capacitance per MIM (device and parasitic
# to its own bottom plate), the capacitance per MIM of the MSB and the
# LSB array and their difference, the direct coupling of each LSB
# capacitor to TOP in units, the bridge and the rest of LTOP, and the
# Cp that the trim compensates, in units of an LSB MIM. slots is the
# area in um2 of the gaps between the Metal5 islands of the side's LTOP
# sheet under its TopMetal1 with Metal4 under them (SLOT_UM2 of
# rules/array.py): the extraction takes each as a plate of TopMetal1
# over Metal4, which the slot, 0.24 um wide in Metal5 0.49 um thick,
# blocks (doc/slot_field.py), so Cp leaves that plate out; cp_extracted
# keeps it.
proc ::gledac::extraction::measure {data side sizes trim slots} {
    variable load
    variable slot_overlap
    dict with sizes {}
    set top TOP$side
    set ltop LTOP$side
    set nets {}
    foreach pair [dict keys [dict get $data couplings]] {
        lappend nets {*}$pair
    }
    foreach pair [dict keys [dict get $data mims]] {
        lappend nets {*}$pair
    }
    foreach name [list $top $ltop] {
        if {$name ni $nets} {
            ::gledac::fail "the extracted netlist has no net $name"
        }
    }

    set capacitors [dict create]
    set array [dict create msb {0 0.0} lsb {0 0.0}]
    for {set i 2} {$i <= $M} {incr i} {
        set bottom B$side$i
        set plate [expr {$i <= $m ? $top : $ltop}]
        lassign [devices $data $plate $bottom] count device
        if {$count == 0} {
            ::gledac::fail "the extracted netlist has no MIM from $plate to $bottom"
        }
        set total [expr {$device + [coupling $data $plate $bottom]}]
        set part [expr {$i <= $m ? "msb" : "lsb"}]
        lassign [dict get $array $part] n sum
        dict set array $part [list [expr {$n + $count}] [expr {$sum + $total}]]
        dict set capacitors C$i [dict create mims $count per_mim [expr {$total / $count}] \
            top [expr {$i <= $m ? 0.0 : [coupling $data $top $bottom]}]]
    }
    lassign [dict get $array msb] n sum
    set unit_msb [expr {$sum / $n}]
    lassign [dict get $array lsb] n sum
    set unit_lsb [expr {$sum / $n}]
    set lsb_mims $n
    set difference [expr {100.0 * ($unit_lsb - $unit_msb) / $unit_msb}]
    lassign [spread $capacitors $m $unit_msb] spread greatest least

    # LTOP: the bridge to TOP, and the rest
    lassign [devices $data $ltop $top] bridge_mims bridge_device
    set bridge [expr {$bridge_device + [coupling $data $ltop $top]}]
    lassign [devices $data $ltop VCM] vcm_mims vcm_device
    set vcm [expr {$vcm_device + [coupling $data $ltop VCM]}]
    set static 0.0
    dict for {pair value} [dict get $data couplings] {
        if {$ltop ni $pair} {
            continue
        }
        set other [lindex [lsearch -inline -all -not -exact $pair $ltop] 0]
        if {$other ne $top && $other ne "VCM" && ![regexp "^B$side\\d+\$" $other]} {
            set static [expr {$static + $value}]
        }
    }

    # in units of an LSB MIM; the terms add up to Cp
    set bridge_units [expr {$bridge / $unit_lsb}]
    set cp_load [expr {$load / $unit_lsb}]
    set cp_static [expr {$static / $unit_lsb}]
    set cp_vcm [expr {$vcm / $unit_lsb - $vcm_mims}]
    set cp_bridge [expr {-($k - 1) * ($bridge_units - $bridge_mims)}]
    set cp_ratio [expr {-$k * $bridge_units * ($unit_lsb / $unit_msb - 1.0)}]
    if {![string is double -strict $slots] || $slots < 0} {
        ::gledac::fail "the slot area of LTOP$side must be a number of um2 from 0, got \"$slots\""
    }
    set cp_slot [expr {-$slots * $slot_overlap / $unit_lsb}]
    if {$cp_static + $cp_slot < 0} {
        ::gledac::fail "the slots of LTOP$side ([format %.2f [expr {-$cp_slot}]] units) exceed its extracted capacitance to static nets ([format %.2f $cp_static] units)"
    }
    set cp_extracted [expr {$cp_load + $cp_static + $cp_vcm + $cp_bridge + $cp_ratio}]
    set cp [expr {$cp_extracted + $cp_slot}]

    # direct coupling of each LSB capacitor to TOP, the worst of them
    set worst ""
    for {set i [expr {$m + 1}]} {$i <= $M} {incr i} {
        set value [expr {[dict get $capacitors C$i top] / $unit_msb}]
        dict set capacitors C$i top_units $value
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list C$i $value]
        }
    }
    dict create capacitors $capacitors unit_msb $unit_msb unit_lsb $unit_lsb \
        difference $difference spread $spread greatest $greatest least $least \
        worst $worst bridge_mims $bridge_mims vcm_mims $vcm_mims \
        bridge_units $bridge_units cp $cp cp_load $cp_load cp_static $cp_static \
        cp_vcm $cp_vcm cp_bridge $cp_bridge cp_ratio $cp_ratio cp_slot $cp_slot \
        cp_extracted $cp_extracted lsb_mims $lsb_mims
}

# The spread of the capacitance per MIM over C2 .. Cm, in percent of
# unit, with the capacitors of the greatest and the least
proc ::gledac::extraction::spread {capacitors m unit} {
    set greatest ""
    set least ""
    for {set i 2} {$i <= $m} {incr i} {
        set value [dict get $capacitors C$i per_mim]
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list C$i $value]
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list C$i $value]
        }
    }
    list [expr {100.0 * ([lindex $greatest 1] - [lindex $least 1]) / $unit}] [lindex $greatest 0] [lindex $least 0]
}

# whether the per-MIM capacitance agrees, the couplings stay low and
# the MSB capacitors agree per MIM
proc ::gledac::extraction::verdicts {figures} {
    variable agreement_limit
    variable coupling_limit
    variable spread_limit
    list [expr {abs([dict get $figures difference]) <= $agreement_limit}] \
        [expr {[lindex [dict get $figures worst] 1] < $coupling_limit}] \
        [expr {[dict get $figures spread] <= $spread_limit}]
}
