# Drawing helpers for the leaf cells. Coordinates are in microns.

drc off
snap internal

proc start {cell} {
    file delete -force $cell.mag
    load $cell -silent
}

proc rect {type x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $type
}

proc pin {name type x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $type
    port make
}

proc finish {cell script} {
    property generated "by $script, do not edit"
    select top cell
    drc on
    drc catchup
    drc off
    cellname timestamp $cell 1
    save $cell
}
