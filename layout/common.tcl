source ldo_params.tcl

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
