source ldo_params.tcl

proc on_grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

proc finish {cell} {
    select top cell
    save $cell
    gds write $cell.gds
    quit -noprompt
}
