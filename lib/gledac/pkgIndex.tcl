package ifneeded gledac 0.1 [list apply {{dir} {
    source [file join $dir gledac.tcl]
    source [file join $dir redundancy.tcl]
    source [file join $dir split.tcl]
    source [file join $dir noise.tcl]
    source [file join $dir rules.tcl]
    source [file join $dir build.tcl]
    source [file join $dir floorplan.tcl]
}} $dir]
