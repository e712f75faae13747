source ldo_params.tcl

proc port {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

proc finish {cell} {
    select top cell
    save $cell
    gds write $cell.gds
    quit -noprompt
}
