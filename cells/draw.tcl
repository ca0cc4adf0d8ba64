set here [file dirname [file normalize [info script]]]
set procs {cdac_unit unit cdac_dummy dummy cdac_bridge bridge cdac_abut abutment cdac_edge edge}

# Magic exits with 0 after an error in a script, so every failure
# below leaves through exit 1 and the make rule sees it
proc draw {cell} {
    global here procs
    if {[regexp {^cdac_sw([0-9]+)$} $cell -> fingers]} {
        set command [list gledac::switch::draw $fingers]
    } elseif {[dict exists $procs $cell]} {
        set command gledac::cells::[dict get $procs $cell]
    } else {
        error "no cell \"$cell\" (cells: [dict keys $procs] and cdac_swN, N fingers)"
    }
    source [file join $here capcells.tcl]
    source [file join $here switch.tcl]
    file mkdir build/mag build/gds
    load $cell -silent
    snap internal
    {*}$command
    select top cell
    expand
    gds write build/gds/$cell.gds
    cd build/mag
    save $cell
    cd ../..
}

if {![info exists ::env(CELL)]} {
    puts stderr "draw.tcl: set CELL to the cell to draw"
    exit 1
}
# the array is drawn by the script that gledac build wrote
proc tile {} {
    source build/cdac12/tile.tcl
}

if {[catch {expr {$::env(CELL) eq "cdac12" ? [tile] : [draw $::env(CELL)]}} message]} {
    puts stderr "draw.tcl: $::env(CELL): $message"
    exit 1
}
quit -noprompt
