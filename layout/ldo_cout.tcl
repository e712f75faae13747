source [file join [file dirname [info script]] common.tcl]

# Start from an empty cell, because load reads an ldo_cout.mag left by an
# earlier run and the array would be drawn over the old one.
file delete ldo_cout.mag
load ldo_cout
box 0 0 0 0

set scale [cif scale out]
set bar 5
set pin_width 5

# The vout bars stay 0.5 um from the ends of the generator's met4 straps,
# more than the 0.4 um that met4 wider than 3 um needs.
set clearance 0.5

proc extent {layer} {
    global scale
    select top cell
    select area $layer
    set microns {}
    foreach value [select bbox] {
        lappend microns [format %.3f [expr {$value * $scale}]]
    }
    select clear
    return $microns
}

# capacitor array
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 array \
    w $cout_w l $cout_l nx $cout_columns ny $cout_rows \
    bconnect 1 tconnect 1

select cell array
set corner [select bbox]
move e [format %.3f [expr {-[lindex $corner 0] * $scale}]]um
move n [format %.3f [expr {-[lindex $corner 1] * $scale + $bar + $clearance}]]um
select clear

# array geometry
lassign [extent mimcap] capacitor_x1 capacitor_y1 capacitor_x2 capacitor_y2
lassign [extent m3] plate_x1 plate_y1 plate_x2 plate_y2
lassign [extent m4] strap_x1 strap_y1 strap_x2 strap_y2
if {$cout_columns > 1} {
    set pitch [expr {($capacitor_x2 - $capacitor_x1 - $cout_w) / ($cout_columns - 1)}]
} else {
    set pitch 0
}
set south_y2 [expr {$strap_y1 - $clearance}]
set south_y1 [expr {$south_y2 - $bar}]
set north_y1 [expr {$strap_y2 + $clearance}]
set north_y2 [expr {$north_y1 + $bar}]

# vss sheet on met3
box ${plate_x1}um ${plate_y1}um ${plate_x2}um ${plate_y2}um
paint m3

# vout columns and north bar on met4
for {set column 0} {$column < $cout_columns} {incr column} {
    set x1 [format %.3f [expr {$capacitor_x1 + $column * $pitch}]]
    set x2 [format %.3f [expr {$x1 + $cout_w}]]
    box ${x1}um ${south_y2}um ${x2}um ${north_y1}um
    paint m4
}
box ${plate_x1}um ${north_y1}um ${plate_x2}um ${north_y2}um
paint m4

# ports
pin vout m4 $plate_x1 $south_y1 $plate_x2 $south_y2 1
pin vss m3 $plate_x1 $plate_y1 [expr {$plate_x1 + $pin_width}] $plate_y2 2

# The generator's cell is saved beside ldo_cout.mag so that the top cell can load it.
writeall force [cellname list children ldo_cout]
finish ldo_cout
