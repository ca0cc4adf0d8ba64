package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root cells switch_netlist.tcl]

source [file join $root tests helpers.tcl]

# run the netlist generator, return exit code and its last line of errors
proc generate {args} {
    global generator
    lassign [execute [info nameofexecutable] $generator {*}$args] status output errors
    list $status [lindex [split $errors \n] end]
}

proc lines_of {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# generator
test switch-1.1 {three fingers give three finger instances and one decoder} -setup {
    set path [makeFile {} sw3.spice]
} -body {
    generate 3 $path
    list [llength [lines_of $path {^XF[0-9]+ }]] [llength [lines_of $path {^XDEC }]] \
        [lindex [lines_of $path {^\.subckt cdac_sw}] 0]
} -cleanup {
    removeFile sw3.spice
} -result {3 1 {.subckt cdac_sw3 S D BOT REF VCM VDD VSS}}

test switch-1.2 {no subcircuit of the project carries m=} -setup {
    set path [makeFile {} sw5.spice]
} -body {
    generate 5 $path
    llength [lines_of $path {^X.* cdac_sw\S*( .*)? m=}]
} -cleanup {
    removeFile sw5.spice
} -result 0

test switch-1.3 {the committed schematics equal what the generator writes} -setup {
    set path [makeFile {} sw109.spice]
} -body {
    generate 109 $path
    set channel [open $path]
    set built [read $channel]
    close $channel
    set channel [open [file join $root cells cdac_sw109.spice]]
    set committed [read $channel]
    close $channel
    expr {$built eq $committed}
} -cleanup {
    removeFile sw109.spice
} -result 1

test switch-1.4 {a finger count of 0 is refused and nothing is written} -setup {
    set path [file join [temporaryDirectory] sw0.spice]
    file delete $path
} -body {
    list {*}[generate 0 $path] [file exists $path]
} -result {1 {usage: tclsh cells/switch_netlist.tcl FINGERS OUTPUT (FINGERS a whole number of at least 1)} 0}

test switch-1.5 {a count that is no number is refused and nothing is written} -setup {
    set path [file join [temporaryDirectory] sw8.spice]
    file delete $path
} -body {
    list {*}[generate eight $path] [file exists $path]
} -cleanup {
    file delete $path
} -result {1 {usage: tclsh cells/switch_netlist.tcl FINGERS OUTPUT (FINGERS a whole number of at least 1)} 0}

test switch-1.6 {a missing output is refused} -body {
    generate 4
} -result {1 {usage: tclsh cells/switch_netlist.tcl FINGERS OUTPUT (FINGERS a whole number of at least 1)}}

test switch-1.7 {a failed run keeps the schematic written before} -setup {
    set path [makeFile {} keep.spice]
    generate 2 $path
} -body {
    generate 0 $path
    llength [lines_of $path {^XF[0-9]+ }]
} -cleanup {
    removeFile keep.spice
} -result 2

# layout procedures, with Magic's painting commands doing nothing
foreach command {box paint erase label port} {
    proc ::$command {args} {}
}
source [file join $root cells capcells.tcl]
source [file join $root cells switch.tcl]

test switch-2.1 {the layout refuses a finger count of 0} -body {
    gledac::switch::draw 0
} -returnCodes error -result {finger count "0" is not a whole number of at least 1}

test switch-2.2 {the layout refuses a count that is no number} -body {
    gledac::switch::draw 2.5
} -returnCodes error -match glob -result {finger count "2.5" *}

test switch-2.3 {a four-finger inverter alternates its output and the rails} -body {
    gledac::switch::inverter A Y 4
} -result {{c VSS VDD} {g A} {c Y Y} {g A} {c VSS VDD} {g A} {c Y Y} {g A} {c VSS VDD}}

test switch-2.4 {every decoder net has a track and every input a gate} -body {
    set missing {}
    foreach item [gledac::switch::decoder_slots] {
        foreach net [lrange $item 1 end] {
            if {$net ni {- VSS VDD} && ![dict exists $gledac::switch::tracks $net]} {
                lappend missing $net
            }
        }
    }
    lsort -unique $missing
} -result {}

# By hand from the decoder of doc/switch.rst: an inverter of f fingers
# takes 2f + 1 slots with a rail column at its start, and one at its
# end when f is even. A NAND3 takes 7 slots with a rail column at one
# end. The gates in order are inverters S(1) D(1), NAND3, R1(1) R2(4),
# NAND3, V1(4) GNV(1), NAND3, T1(4) GNT(4), so 4 * 3 + 4 * 9 + 3 * 7
# = 69 slots. S|D, NAND3|R1, R2|NAND3, V1|GNV, NAND3|T1 and T1|GNT
# share a rail column (S and the second NAND3 turned round). D|NAND3,
# R1|R2, NAND3|V1 and GNV|NAND3 meet on an output column and take a
# break, so 69 - 6 + 4 = 67.
test switch-2.7 {neighbouring gates share their rail columns} -body {
    set slots [gledac::switch::decoder_slots]
    list [llength [lsearch -all -exact $slots b]] [llength $slots]
} -result {4 67}

test switch-2.8 {a gate is turned so that its rail column meets the one before} -body {
    list [lrange [gledac::switch::decoder_slots] 0 4]
} -result {{{c SB SB} {g S} {c VSS VDD} {g D} {c DB DB}}}

test switch-2.5 {metal2 tracks keep 0.21 um between them} -body {
    set ys [lsort -real [dict values $gledac::switch::tracks]]
    set least 10.0
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        set least [expr {min($least, $b - $a - 0.20)}]
    }
    expr {$least >= 0.21}
} -result 1

test switch-2.6 {the output tracks line up with the bus straps of the fingers} -body {
    set off {}
    dict for {name row} $gledac::switch::rows {
        lassign [dict get $row strap] s0 s1
        set y [dict get $gledac::switch::tracks [dict get $row gate]]
        if {abs(($s0 + $s1) / 2.0 - $y) > 0.005} {
            lappend off $name
        }
    }
    set off
} -result {}

cleanupTests
