namespace eval gledac::tile {
    namespace export begin switch_cell rects instance ports keepout finish
}

# the kit locks its obstruction types, which give the nofill layers
proc gledac::tile::begin {} {
    drc off
    tech unlock *
    undo disable
    snap internal
    file mkdir build/mag build/gds build/lef
}

# a switch cell drawn by its own script, saved beside the leaf cells
proc gledac::tile::switch_cell {fingers} {
    set name cdac_sw$fingers
    load $name -silent
    gledac::switch::draw $fingers
    cd build/mag
    save $name
    cd ../..
}

proc gledac::tile::rects {shapes} {
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }
}

# an instance with its lower left corner at x y, mirrored left to right
# where flip is 1
proc gledac::tile::instance {cell x y flip name} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$flip} {
        sideways
    }
    identify $name
    select clear
}

proc gledac::tile::ports {labels} {
    foreach item $labels {
        lassign $item name layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make
    }
}

# The kit's nofill layers from Metal1 to TopMetal2 over each array, in
# a cell of their own so that no metal of the array cuts them. TopMetal2
# is also painted in the top cell, where no metal cuts it, so that the
# LEF carries it as an obstruction.
proc gledac::tile::keepout {name boxes} {
    set top [cellname list self]
    load $name -silent
    foreach bounds $boxes {
        lassign $bounds x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
            paint $layer
        }
    }
    cd build/mag
    save $name
    cd ../..
    load $top
    foreach bounds $boxes {
        lassign $bounds x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint obsm7
    }
    getcell $name child 0 0 parent 0 0
    identify keepout
    select clear
}

# The array is also written without its nofill layers for the
# extraction of the trim: Magic reads them back as obstructions on the
# metal planes and then drops the fringe and sidewall capacitance under
# them, while on the wafer they draw nothing.
proc gledac::tile::finish {name} {
    select top cell
    expand
    gds write build/gds/$name.gds.tmp
    cd build/mag
    save $name
    cd ../..
    lef write build/lef/$name.lef.tmp -hide
    select cell keepout
    delete
    select top cell
    erase obsm7
    select clear
    file mkdir build/trim
    gds write build/trim/$name.gds.tmp
}
