namespace eval gledac::tile {
    namespace export begin switch_cell rects instance ports keepout finish
}

# the kit locks its obstruction types; obsm7 gives the LEF its
# TopMetal2 obstruction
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

# The kit's NoMetFiller marker (160/0, Magic's fillblock on its comment
# plane) over each array: the kit's fill scripts leave Metal1 to
# TopMetal2 empty under it, and Magic extracts the metal under it as
# drawn. The kit's per-layer nofill layers (datatype 23) are not drawn,
# because Magic reads them back as obstructions on the metal planes and
# then drops the fringe and sidewall capacitance beside them.
proc gledac::tile::keepout {boxes} {
    variable keepout
    set keepout $boxes
    over $boxes paint fillblock
}

# paint or erase one layer in each box {x0 y0 x1 y1}
proc gledac::tile::over {boxes action layer} {
    foreach bounds $boxes {
        lassign $bounds x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        $action $layer
    }
}

# The TopMetal2 obstruction over the arrays is painted for the LEF
# alone, after the GDS is written: Magic writes obsm7 to the GDS as the
# TopMetal2 nofill layer.
proc gledac::tile::finish {name} {
    variable keepout
    select top cell
    expand
    gds write build/gds/$name.gds.tmp
    cd build/mag
    save $name
    cd ../..
    over $keepout paint obsm7
    lef write build/lef/$name.lef.tmp -hide
    over $keepout erase obsm7
}
