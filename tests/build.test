package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests helpers.tcl]

# a copy of the Makefile and the cell scripts in a folder of its own
proc workspace {name} {
    global root
    set directory [makeDirectory $name]
    file copy [file join $root Makefile] [file join $root cells] $directory
    return $directory
}

proc make_in {directory pdk_root target} {
    global env
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $pdk_root
    try {
        execute make -C $directory $target
    } finally {
        unset env(PDK_ROOT)
        array set env $saved
    }
}

# the kit
test build-1.1 {a PDK_ROOT without the kit stops make with the path it looked at, and no GDS is written} -setup {
    set directory [workspace nokit]
} -body {
    lassign [make_in $directory [file join $directory nokit] build/gds/cdac_unit.gds] status output errors
    list $status [string match "*make: no ihp-sg13g2 kit under PDK_ROOT = $directory/nokit (*ihp-sg13g2.magicrc is missing)*" $output] \
        [glob -nocomplain -directory $directory/build/gds *]
} -cleanup {
    removeDirectory nokit
} -result {2 1 {}}

test build-1.2 {make run again after the missing kit still fails} -setup {
    set directory [workspace again]
} -body {
    make_in $directory [file join $directory nokit] build/gds/cdac_unit.gds
    lindex [make_in $directory [file join $directory nokit] build/gds/cdac_unit.gds] 0
} -cleanup {
    removeDirectory again
} -result 2

test build-1.3 {a drawing that fails after writing its GDS leaves no GDS behind} -setup {
    set directory [workspace broken]
    # Magic fails after gds write, where the cell is saved
    set path [file join $directory cells draw.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"    save $cell" "    error \"save refused\""} $text]
    close $channel
} -body {
    lassign [make_in $directory $env(PDK_ROOT) build/gds/cdac_unit.gds] status output errors
    list $status [file exists $directory/build/gds/cdac_unit.gds] \
        [lindex [make_in $directory $env(PDK_ROOT) build/gds/cdac_unit.gds] 0]
} -cleanup {
    removeDirectory broken
} -result {2 0 2}

test build-1.4 {the array: a drawing that fails after writing its GDS leaves neither GDS nor LEF, and the netlist is whole} -setup {
    set directory [workspace array]
    file copy [file join $root bin] [file join $root lib] $directory
    set path [file join $directory cells tile.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"    lef write build/lef/$name.lef.tmp -hide" "    error \"lef refused\""} $text]
    close $channel
} -body {
    lassign [make_in $directory $env(PDK_ROOT) build/gds/cdac12.gds] status output errors
    set netlist [file join $directory build spice cdac12.spice]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    list $status [glob -nocomplain -directory $directory/build/gds cdac12*] \
        [glob -nocomplain -directory $directory/build/lef *] \
        [string match "*lef refused*" $output] [string match "*\n.ends cdac_swfinger*" $text]
} -cleanup {
    removeDirectory array
} -result {2 {} {} 1 1}

# the examples of the README, run as typed in a shell, each followed by
# lines that it must print
proc examples {} {
    global root
    set channel [open [file join $root README.md]]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set inside 0
    foreach line $lines {
        if {[string match "```*" $line]} {
            set inside [expr {!$inside}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match {$ *} $line]} {
            lappend result [list [string range $line 2 end] {}]
        } elseif {[string trim $line] ne "" && [llength $result] > 0} {
            set last [lindex $result end]
            lset result end 1 [concat [lindex $last 1] [list $line]]
        }
    }
    return $result
}

test build-2.1 {the README holds the three examples of the commands} -body {
    lmap example [examples] {lindex [lindex $example 0] 1}
} -result {weights split noise build}

test build-2.2 {every README example runs in a shell as typed and prints the lines shown} -body {
    global root
    set result {}
    foreach example [examples] {
        lassign $example command shown
        lassign [execute sh -c "cd '$root' && $command"] status output errors
        set missing {}
        foreach line $shown {
            if {$line ni [split $output \n]} {
                lappend missing $line
            }
        }
        lappend result [list $status $errors $missing]
    }
    set result
} -result {{0 {} {}} {0 {} {}} {0 {} {}} {0 {} {}}}

# CI
test build-3.1 {.ci/run installs every Debian package that the build, the tests and signoff's faults check use} -body {
    global root
    set channel [open [file join $root .ci run]]
    set text [read $channel]
    close $channel
    regexp -line {^for package in (.*); do$} $text -> packages
    lmap package {tcl tcllib make patch git} {expr {$package in $packages}}
} -result {1 1 1 1 1}

test build-3.2 {the library finds tcllib's math::special} -body {
    lindex [execute [info nameofexecutable] << "exit \[catch {package require math::special}\]"] 0
} -result 0

cleanupTests
