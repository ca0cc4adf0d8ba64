
set here [file dirname [file normalize [info script]]]
source [file join $here capcells.tcl]

set cell $::env(CELL)
set procs {cdac_unit unit cdac_dummy dummy cdac_bridge bridge cdac_abut abutment}
if {![dict exists $procs $cell]} {
    puts stderr "draw.tcl: no cell \"$cell\" (cells: [dict keys $procs])"
    quit -noprompt
    exit 1
}

file mkdir build/mag build/gds
load $cell -silent
snap internal
if {[catch {gledac::cells::[dict get $procs $cell]} message]} {
    puts stderr "draw.tcl: $cell: $message"
    exit 1
}
select top cell
expand
gds write build/gds/$cell.gds
cd build/mag
save $cell
cd ../..
quit -noprompt
