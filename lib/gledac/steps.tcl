namespace eval ::gledac::steps {
    namespace export reduce write_reduced weights compare figures

    # the floating nodes, whose capacitors the steps bench keeps
    variable floating {TOPP TOPN LTOPP LTOPN}
    # kit devices that the reduction drops: their terminals are driven
    # nodes or nodes of the switches, never a floating node
    variable dropped {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# The ports of the reduced array for M cycles: the floating nodes, the
# bottom plates of both sides, the switch inputs and the supplies.
proc ::gledac::steps::ports {M} {
    variable floating
    set ports $floating
    foreach prefix {BP BN S D DB} {
        for {set i 2} {$i <= $M} {incr i} {
            lappend ports $prefix$i
        }
    }
    concat $ports {REF VCM VDD VSS}
}

# Lines of a netlist with continuations joined, each with the number of
# its first line.
proc ::gledac::steps::lines {path} {
    if {![file readable $path]} {
        ::gledac::fail "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                ::gledac::fail "$path:$number: a continued line with nothing before it"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }
    return $joined
}

# a node of an instance: the outer node of a port, VSS for ground, or
# the node under the instance's path
proc ::gledac::steps::inner {map prefix node} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node eq "0"} {
        return VSS
    }
    return $prefix$node
}

# the nets of a capacitor's plates, or none where both are one net or
# neither plate is floating
proc ::gledac::steps::kept {resolved a b} {
    variable floating
    set a [dict get $resolved $a]
    set b [dict get $resolved $b]
    if {$a eq $b || ($a ni $floating && $b ni $floating)} {
        return {}
    }
    list $a $b
}

# Reads a netlist of cdac12, flat as signoff extracts it or with
# subcircuits as gledac build writes it, and keeps what decides the
# steps: every capacitor with a plate on a floating node. Resistors are
# collapsed, so each net becomes one node; the switches' transistors are
# dropped, their gates and drains being driven; a net that is neither a
# port of the reduced array nor floating is static and goes to VSS.
# Returns a dict: mims, a list of {plus minus parameters} of the
# cap_cmim devices, couplings, a dict of "A B" -> fF of the other
# capacitors summed per pair of nets, and counts of what was read. A
# line that is not read, a resistor between two named nets, a port with
# no capacitor or a subcircuit that is not defined is an error.
proc ::gledac::steps::reduce {path M} {
    variable floating
    variable dropped
    set subcircuits [dict create]
    set current ""
    foreach entry [lines $path] {
        lassign $entry number line
        # a line of plain words reads as a list; one that does not is
        # split at white space
        if {[catch {llength $line}]} {
            set words [regexp -all -inline {\S+} $line]
        } else {
            set words $line
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                ::gledac::fail "$path:$number: .subckt inside .subckt $current"
            }
            set current [lindex $words 1]
            dict set subcircuits $current ports [lrange $words 2 end]
            dict set subcircuits $current body {}
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {$first in {.end .global .option .options}} {
            continue
        }
        if {$current eq ""} {
            ::gledac::fail "$path:$number: a line outside every subcircuit: \"$line\""
        }
        lappend body($current) [list $number $words]
    }
    foreach name [dict keys $subcircuits] {
        if {[info exists body($name)]} {
            dict set subcircuits $name body $body($name)
            unset body($name)
        }
    }
    if {![dict exists $subcircuits cdac12]} {
        ::gledac::fail "$path: no subcircuit cdac12"
    }
    set top_ports [dict get $subcircuits cdac12 ports]
    foreach port [ports $M] {
        if {![regexp {^B[PN]\d+$} $port] && $port ni $top_ports} {
            ::gledac::fail "$path: cdac12 has no port $port"
        }
    }

    # flatten from cdac12; a node inside an instance is named by the
    # instance path unless it is a port
    array set parent {}
    set mims {}
    set capacitors {}
    set resistors 0
    set transistors 0
    set stack [list [list cdac12 {} ""]]
    while {[llength $stack]} {
        set stack [lassign $stack frame]
        lassign $frame name map prefix
        foreach item [dict get $subcircuits $name body] {
            lassign $item number words
            set nodes {}
            switch -- [string tolower [string index [lindex $words 0] 0]] {
                r {
                    if {[llength $words] < 4} {
                        ::gledac::fail "$path:$number: a resistor needs two nodes and a value"
                    }
                    set pair {}
                    foreach node [lrange $words 1 2] {
                        set node [inner $map $prefix $node]
                        set group $node
                        while {[info exists parent($group)]} {
                            set group $parent($group)
                        }
                        while {$node ne $group} {
                            set next $parent($node)
                            set parent($node) $group
                            set node $next
                        }
                        lappend pair $group
                    }
                    lassign $pair a b
                    if {$a ne $b} {
                        set parent($a) $b
                    }
                    incr resistors
                }
                c {
                    if {[llength $words] != 4 || [set value [::gledac::extraction::femto [lindex $words 3]]] eq ""} {
                        ::gledac::fail "$path:$number: a capacitor needs two nodes and a value, got \"[join $words]\""
                    }
                    foreach node [lrange $words 1 2] {
                        set node [inner $map $prefix $node]
                        lappend nodes $node
                    }
                    lappend capacitors [list {*}$nodes $value]
                }
                m - d {
                    incr transistors
                }
                x {
                    set index [lsearch -not -all -glob $words *=*]
                    if {[llength $index] < 3} {
                        ::gledac::fail "$path:$number: cannot read \"[join $words]\""
                    }
                    set last [lindex $index end]
                    set model [lindex $words $last]
                    if {$model in $dropped} {
                        incr transistors
                        continue
                    }
                    foreach node [lrange $words 1 [expr {$last - 1}]] {
                        set node [inner $map $prefix $node]
                        lappend nodes $node
                    }
                    if {$model eq "cap_cmim"} {
                        if {[llength $nodes] != 2} {
                            ::gledac::fail "$path:$number: a cap_cmim needs two plates, got \"[join $words]\""
                        }
                        lappend mims [list {*}$nodes [lsearch -all -inline -glob $words *=*]]
                    } elseif {[dict exists $subcircuits $model]} {
                        set ports [dict get $subcircuits $model ports]
                        if {[llength $ports] != [llength $nodes]} {
                            ::gledac::fail "$path:$number: $model has [llength $ports] ports, the instance gives [llength $nodes]"
                        }
                        set bound [dict create]
                        foreach port $ports outer $nodes {
                            dict set bound $port $outer
                        }
                        lappend stack [list $model $bound "$prefix[lindex $words 0]/"]
                    } else {
                        ::gledac::fail "$path:$number: no subcircuit or kit device $model"
                    }
                }
                default {
                    ::gledac::fail "$path:$number: cannot read \"[join $words]\""
                }
            }
        }
    }

    # each group of nodes joined by resistors is one net, named by the
    # net of its members; two named nets joined are an error
    set named [ports $M]
    set names [dict create]
    foreach node [array names parent] {
        set group $node
        while {[info exists parent($group)]} {
            set group $parent($group)
        }
        if {$node ne $group} {
            set parent($node) $group
        }
        set name [::gledac::extraction::net $node]
        if {$name ni $named} {
            continue
        }
        if {[dict exists $names $group] && [dict get $names $group] ne $name} {
            ::gledac::fail "$path: resistors join the nets [dict get $names $group] and $name"
        }
        dict set names $group $name
    }
    # the net of every node, static nets as VSS
    set resolved [dict create]
    foreach element [concat $mims $capacitors] {
        foreach node [lrange $element 0 1] {
            if {[dict exists $resolved $node]} {
                continue
            }
            set group $node
            while {[info exists parent($group)]} {
                set group $parent($group)
            }
            if {[dict exists $names $group]} {
                dict set resolved $node [dict get $names $group]
            } else {
                set name [::gledac::extraction::net $node]
                dict set resolved $node [expr {$name in $named ? $name : "VSS"}]
            }
        }
    }

    set kept_mims {}
    set seen [dict create]
    foreach mim $mims {
        lassign $mim plus minus parameters
        set plates [kept $resolved $plus $minus]
        if {[llength $plates] == 0} {
            continue
        }
        lappend kept_mims [list {*}$plates $parameters]
        foreach plate $plates {
            dict incr seen $plate
        }
    }
    set couplings [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set plates [kept $resolved $a $b]
        if {[llength $plates] == 0} {
            continue
        }
        set pair [lsort $plates]
        if {[dict exists $couplings $pair]} {
            dict set couplings $pair [expr {[dict get $couplings $pair] + $value}]
        } else {
            dict set couplings $pair $value
        }
    }
    foreach name $floating {
        if {![dict exists $seen $name]} {
            ::gledac::fail "$path: no cap_cmim on the floating node $name"
        }
    }
    foreach side {P N} {
        for {set i 2} {$i <= $M} {incr i} {
            if {![dict exists $seen B$side$i]} {
                ::gledac::fail "$path: no cap_cmim on the bottom plate B$side$i"
            }
        }
    }
    dict create mims $kept_mims couplings $couplings \
        read_mims [llength $mims] read_capacitors [llength $capacitors] \
        resistors $resistors transistors $transistors
}

# The reduced array with the plate that the extraction books from each
# LTOP sheet through the Metal5 slots to the Metal4 shield taken out of
# its capacitance to VSS. slots is a dict LTOPP -> um2, as
# build::read_slots reads it from the report of rules/array.py. The
# plate may not exceed what the extraction gives LTOP to VSS.
proc ::gledac::steps::take_slots {reduced slots} {
    set overlap $::gledac::extraction::slot_overlap
    set couplings [dict get $reduced couplings]
    set taken [dict create]
    foreach ltop {LTOPP LTOPN} {
        set pair [lsort [list $ltop VSS]]
        if {![dict exists $couplings $pair]} {
            ::gledac::fail "the reduced netlist has no capacitance from $ltop to VSS to take the slots from"
        }
        set plate [expr {[dict get $slots $ltop] * $overlap}]
        set value [dict get $couplings $pair]
        if {$plate > $value} {
            ::gledac::fail "the slot plate of $ltop ([format %.4f $plate] fF) exceeds its capacitance to VSS ([format %.4f $value] fF)"
        }
        dict set couplings $pair [expr {$value - $plate}]
        dict set taken $ltop $plate
    }
    dict set reduced couplings $couplings
    dict set reduced slots $taken
    return $reduced
}

# Writes the reduced array as subcircuit cdac12_c, with the ports of
# steps::ports.
proc ::gledac::steps::write_reduced {reduced M path source} {
    set lines [list "* cdac12_c: the capacitors of $source that touch TOPP, TOPN, LTOPP or LTOPN," \
        "* written by benches/steps.tcl (gledac::steps::reduce): resistors collapsed, transistors dropped," \
        "* [dict get $reduced read_mims] cap_cmim and [dict get $reduced read_capacitors] capacitors read," \
        "* [llength [dict get $reduced mims]] cap_cmim and [dict size [dict get $reduced couplings]] summed capacitors kept"]
    if {[dict exists $reduced slots]} {
        dict for {ltop plate} [dict get $reduced slots] {
            lappend lines "* [format %.4f $plate] fF of slot plate taken from $ltop to VSS (gledac::steps::take_slots)"
        }
    }
    lappend lines ".subckt cdac12_c [ports $M]"
    set n 0
    foreach mim [dict get $reduced mims] {
        lassign $mim plus minus parameters
        lappend lines "XM[incr n] $plus $minus cap_cmim [join $parameters]"
    }
    set n 0
    dict for {pair value} [dict get $reduced couplings] {
        lappend lines "CP[incr n] [join $pair] [format %.6g $value]f"
    }
    lappend lines ".ends cdac12_c"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Analog weights a_2 .. a_M in the units of p from the steps at TOP,
# scaled so that they add up to p_2 + ... + p_M: the full scale of the
# converter is that of its own array.
proc ::gledac::steps::weights {steps p} {
    if {[llength $steps] != [llength $p] - 1} {
        ::gledac::fail "[llength $steps] steps for [expr {[llength $p] - 1}] capacitors"
    }
    set sum [tcl::mathop::+ {*}$steps]
    foreach step $steps {
        if {![string is double -strict $step] || $step <= 0} {
            ::gledac::fail "a step of $step: every step must be above 0"
        }
    }
    set scale [expr {double([tcl::mathop::+ {*}[lrange $p 1 end]]) / $sum}]
    lmap step $steps {expr {$step * $scale}}
}

# The largest relative difference, in percent, between the analog
# weights and the claimed ones p_2 .. p_M, with its capacitor: a list
# {percent i}.
proc ::gledac::steps::compare {analog p} {
    set worst {-1.0 0}
    set i 1
    foreach weight $analog claimed [lrange $p 1 end] {
        incr i
        set error [expr {100.0 * abs($weight - $claimed) / $claimed}]
        if {$error > [lindex $worst 0]} {
            set worst [list $error $i]
        }
    }
    return $worst
}

# DNL and INL by code density over a ramp of points per code (256, a
# resolution of 0.004 LSB in the width of a code), missing
# codes, and DNL by transition levels, from the analog weights.
proc ::gledac::steps::figures {N analog p {points 256}} {
    set offsets [lrepeat [llength $p] 0.0]
    set counts [::gledac::sar::ramp $N $analog $p $offsets $points]
    set density [::gledac::sar::density $counts $points]
    set levels [::gledac::sar::linearity [::gledac::sar::widths $N $analog $p $offsets]]
    dict create dnl_max [dict get $density dnl_max] inl_max [dict get $density inl_max] \
        missing [dict get $density missing] dnl_code [dict get $density dnl_code] \
        inl_code [dict get $density inl_code] dnl_levels [dict get $levels dnl_max]
}
