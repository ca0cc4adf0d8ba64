#!/usr/bin/env tclsh
package require Tcl 8.6
package require json
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set numeric {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {path reason} {
    puts stderr "results.tcl: $path: $reason"
    exit 1
}

# path relative to the project when inside it
proc shown {path} {
    global root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail [shown $path] "no such file"
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } message]} {
        fail [shown $path] [lindex [split $message \n] 0]
    }
    if {[string trim $text] eq ""} {
        fail [shown $path] "empty file"
    }
    return $text
}

# report
proc field {report path keys what} {
    if {[catch {dict get $report {*}$keys} value]} {
        fail [shown $path] "no $what"
    }
    return $value
}

proc read_report {path} {
    set text [read_text $path]
    if {![json::validate $text] || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        fail [shown $path] "not one valid JSON object"
    }
    set report [lindex $values 0]

    set version [field $report $path version "signoff version"]
    set verdict [field $report $path verdict verdict]
    set name [field $report $path name "design name"]
    set items [field $report $path {checks spec items} "items of the spec check"]
    set notes [field $report $path {checks spec notes} "notes of the spec check"]
    if {![regexp {^[0-9][0-9A-Za-z.]*$} $version]} {
        fail [shown $path] "version \"$version\" is not a signoff version"
    }
    if {$verdict ni {PASS OPEN PARTIAL FAIL ERROR}} {
        fail [shown $path] "verdict \"$verdict\" is not one of signoff's"
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        fail [shown $path] "design name \"$name\" is not a name"
    }

    # rows named by the report, with their text
    set rows [dict create]
    foreach item $items {
        if {[catch {dict get $item name} row] || [catch {dict get $item text} text]} {
            fail [shown $path] "an item of the spec check has no name or text"
        }
        dict set rows $row $text
    }
    foreach note $notes {
        if {[regexp {^stretch row ([^,]+), [^:]*: (.*)$} $note -> row text]} {
            dict set rows $row $text
        }
    }
    dict create version $version verdict $verdict name $name rows $rows
}

# limits from the configuration and its includes
proc toml_string {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {[regexp {^'([^']*)'\s*(#.*)?$} $text -> inner]} {
        return $inner
    }
    error "not a string"
}

proc toml_value {key text} {
    global numeric
    switch -- $key {
        name - unit {
            return [toml_string $text]
        }
        min - max {
            if {[regexp {^(\S+)\s*(#.*)?$} $text -> value] && [regexp $numeric $value]} {
                return $value
            }
            error "not a number"
        }
        stretch {
            if {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} {
                return [expr {$value eq "true"}]
            }
            error "not true or false"
        }
    }
    return $text
}

proc read_limits {path {specs {}}} {
    global root
    set table ""
    set current {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line -> brackets table]} {
            set specs [close_spec $specs $current $path $number]
            set current {}
            if {$brackets eq "\[\[" && $table eq "spec"} {
                set current [dict create line $number]
            } elseif {$table eq "spec"} {
                fail "[shown $path]:$number" "spec is not an array of tables"
            }
            continue
        }
        if {$table ni {"" spec}} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key text]} {
            fail "[shown $path]:$number" "cannot read the line"
        }
        if {$table eq ""} {
            if {$key eq "include"} {
                if {[catch {toml_string $text} include]} {
                    fail "[shown $path]:$number" "include is not one file name"
                }
                set specs [read_limits [file join $root $include] $specs]
            }
            continue
        }
        if {[regexp {^("""|'''|\[[^\]]*$|\{[^\}]*$)} $text]} {
            fail "[shown $path]:$number" "$key spans lines"
        }
        if {[catch {toml_value $key $text} value]} {
            fail "[shown $path]:$number" "$key is $value"
        }
        dict set current $key $value
    }
    close_spec $specs $current $path $number
}

proc close_spec {specs spec path number} {
    if {$spec eq ""} {
        return $specs
    }
    set where "[shown $path]:[dict get $spec line]"
    if {![dict exists $spec name]} {
        fail $where "a \[\[spec\]\] has no name"
    }
    set name [dict get $spec name]
    if {[dict exists $specs $name]} {
        fail $where "a second \[\[spec\]\] named $name"
    }
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        fail $where "\[\[spec\]\] $name has neither min nor max"
    }
    foreach {key default} {unit "" stretch 0} {
        if {![dict exists $spec $key]} {
            dict set spec $key $default
        }
    }
    dict set specs $name $spec
}

proc limit_text {spec} {
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]"
    }
    if {[dict exists $spec min]} {
        return "at least [dict get $spec min]"
    }
    return "at most [dict get $spec max]"
}

# distance to the nearer bound, negative outside it
proc margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {double($value) - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - double($value)}]
    }
    tcl::mathfunc::min {*}$margins
}

# values, one per row and corner
proc read_values {path report specs config} {
    global numeric
    set lines [split [string map {\r\n \n} [read_text $path]] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail [shown $path] "the first line is not row,where,value,unit,netlist"
    }
    if {[llength $lines] < 2} {
        fail [shown $path] "no values"
    }

    set values {}
    set seen [dict create]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set where "[shown $path]:$count"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail $where "not five fields"
        }
        lassign $fields row place value unit netlist
        if {![regexp {^[A-Za-z0-9_.-]+$} $row] || $place eq ""} {
            fail $where "no row name or no corner"
        }
        if {![regexp $numeric $value]} {
            fail $where "value \"$value\" of $row is not a number"
        }
        if {![dict exists [dict get $report rows] $row]} {
            fail $where "row $row is not in the report"
        }
        if {![dict exists $specs $row]} {
            fail $where "row $row is in no \[\[spec\]\] of [shown $config]"
        }
        if {$unit ne [dict get $specs $row unit]} {
            fail $where "unit \"$unit\" of $row is not \"[dict get $specs $row unit]\" as in [shown $config]"
        }
        if {[dict exists $seen $row $place]} {
            fail $where "a second value of $row at $place"
        }
        dict set seen $row $place 1
        lappend values [dict create row $row where $place value $value unit $unit netlist $netlist]
    }
    return $values
}

proc worst_of {values specs} {
    set worst [dict create]
    foreach entry $values {
        set row [dict get $entry row]
        set here [margin [dict get $specs $row] [dict get $entry value]]
        if {![dict exists $worst $row] || $here < [dict get $worst $row margin]} {
            dict set worst $row [dict create margin $here where [dict get $entry where]]
        }
    }
    return $worst
}

# rst
proc escape {text} {
    regsub -all {[\\`*|]} $text {\\&} text
    regsub -all {_(\s|$)} $text {\\_\1}
}

proc table {header records} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach record [linsert $records 0 $header] {
        set mark "   * -"
        foreach cell $record {
            lappend lines [string trimright "$mark $cell"]
            set mark "     -"
        }
    }
    return $lines
}

# a sentence under the table for each row measured on a load other than
# the drawn array's, printed when the row is in the table
set caveats {
    switch_tau {
        "``switch_tau`` is measured on the load of benches/switch.sp, 8 units"
        "and 1.23 fF per unit to VSS a finger, and fails with the load of the"
        "drawn array, whose bottom-plate wiring makes the return to VCM at"
        "ss_cold slower than 8 ns (doc/switch.rst, Sizing)."
    }
}

proc document {report specs values folder config commit} {
    global caveats
    set name [dict get $report name]
    set worst [worst_of $values $specs]
    set measured [dict create]
    set records {}
    foreach entry $values {
        dict with entry {}
        dict set measured $row 1
        set spec [dict get $specs $row]
        set status [expr {[margin $spec $value] >= 0 ? "met" : "unmet"}]
        if {[dict get $spec stretch]} {
            append status " (stretch)"
        }
        set mark [expr {[dict get $worst $row where] eq $where ? "yes" : ""}]
        lappend records [list "``$row``" [escape $where] $value [escape $unit] \
            [limit_text $spec] $status [escape $netlist] $mark]
    }

    set open {}
    dict for {row spec} $specs {
        if {[dict exists $measured $row]} {
            continue
        }
        if {![dict exists $report rows $row]} {
            fail [shown [file join $folder report.json]] "no item for row $row of [shown $config]"
        }
        set label "``$row``"
        if {[dict get $spec stretch]} {
            append label " (stretch)"
        }
        lappend open [list $label [escape [dict get $report rows $row]]]
    }

    set verdict "SIGNOFF [dict get $report verdict]"
    set source [shown [file join $folder report.json]]
    set lines [list ".. generated by doc/results.tcl from $source (commit $commit, $verdict), do not edit" ""]
    lappend lines "Sign-off results" "================" ""
    lappend lines "The figures below come from the report of ``signoff run`` on ``$name``" \
        "at commit $commit with signoff [dict get $report version]. The run ended with $verdict." \
        "Every measured row of the specification is given at each corner with its" \
        "limit from [shown $config], and the worst value of each row is marked." \
        "A netlist of layout is the one extracted from the layout." ""
    lappend lines {*}[table {row corner value unit limit status netlist worst} $records] ""
    dict for {row sentence} $caveats {
        if {[dict exists $measured $row]} {
            lappend lines {*}$sentence ""
        }
    }
    lappend lines "Rows not measured" "-----------------" ""
    if {[llength $open]} {
        lappend lines "The report gives the following reason for each row that has no value." ""
        lappend lines {*}[table {row report} $open]
    } else {
        lappend lines "Every row of the specification is measured."
    }
    join $lines \n
}

if {$argc > 3} {
    puts stderr "usage: tclsh doc/results.tcl ?FOLDER? ?OUTPUT? ?COMMIT? (defaults build/signoff/cdac12, doc/results.rst and git rev-parse --short HEAD)"
    exit 1
}
lassign $argv folder output commit
if {$folder eq ""} {
    set folder [file join $root build signoff cdac12]
}
if {$output eq ""} {
    set output [file join $root doc results.rst]
}
if {$commit eq ""} {
    if {[catch {exec -ignorestderr git -C $root rev-parse --short HEAD} commit]} {
        fail $root "git rev-parse --short HEAD failed"
    }
}
if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
    fail commit "\"$commit\" is not a hexadecimal hash"
}

set report [read_report [file join $folder report.json]]
set config [file join $root signoff [dict get $report name].toml]
set specs [read_limits $config]
set values [read_values [file join $folder spec values.csv] $report $specs $config]
set text [document $report $specs $values $folder $config $commit]

# write under another name first, so that a failure leaves no partial file
set temporary $output.[pid].tmp
if {[catch {
    set channel [open $temporary w]
    puts $channel $text
    close $channel
    file rename -force $temporary $output
} message]} {
    catch {close $channel}
    file delete $temporary
    fail [shown $output] [lindex [split $message \n] 0]
}
