# Capacitance of every pair of nets in two flat extractions of cdac12,
# for study/nofill_marker.sh: prints the totals of each and the pair
# that differs most
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gledac

lassign $argv first second
set a [::gledac::extraction::read $first]
set b [::gledac::extraction::read $second]
set pairs [lsort -unique [concat [dict keys [dict get $a couplings]] [dict keys [dict get $b couplings]]]]
set worst {}
set totals {0.0 0.0}
foreach pair $pairs {
    set x [::gledac::extraction::value_of [dict get $a couplings] $pair 0.0]
    set y [::gledac::extraction::value_of [dict get $b couplings] $pair 0.0]
    lset totals 0 [expr {[lindex $totals 0] + $x}]
    lset totals 1 [expr {[lindex $totals 1] + $y}]
    if {$worst eq "" || abs($x - $y) > [lindex $worst 1]} {
        set worst [list $pair [expr {abs($x - $y)}] $x $y]
    }
}
puts "PAIRS = [llength $pairs]"
puts "WIRING_FF = [format {{%.4f %.4f}} {*}$totals]"
puts "MIMS = {[llength [dict keys [dict get $a mims]]] [llength [dict keys [dict get $b mims]]]} pairs of plates, equal: [expr {[dict get $a mims] eq [dict get $b mims]}]"
lassign $worst pair difference x y
puts "LARGEST_DIFFERENCE = {$pair} [format {%.6f fF (%.4f against %.4f)} $difference $x $y]"
