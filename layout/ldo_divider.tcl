source [file join [file dirname [info script]] common.tcl]

# A saved ldo_divider.mag from an earlier build would be loaded and drawn over, so it is removed first.
file delete -force ldo_divider.mag
load ldo_divider
box 0 0 0 0

set gap 0.48
set clearance 0.48
set ring 0.41
set contact 0.17
set pad_depth 2.0
set track_width 0.5
set via 0.26
set outer_track 0.5
set inner_track 1.4
set pin_reach 1.5

# units, centred on y = 0
set row {RD1 RB12 RT1 RB11 RB10 RT2 RB9 RB8 RT3 RB7 RB6 RT4 RB5 RB4 RT5 RB3 RB2 RT6 RB1 RD2}
set pitch [expr {$divider_w + $gap}]
set position 0
foreach name $row {
    if {[string match RT* $name] || $name eq "RD1"} {
        set length $divider_top_l
    } else {
        set length $divider_bottom_l
    }
    set x [on_grid [expr {$position * $pitch}]]
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name w $divider_w l $length guard 0
    select cell $name
    lassign [sky130::getbox] x1 y1 x2 y2
    move s [on_grid [expr {($y2 - $y1) / 2.0}]]um
    select cell $name
    set extent($name) [lmap value [sky130::getbox] {on_grid $value}]
    incr position
}

set left [lindex $extent([lindex $row 0]) 0]
set right [lindex $extent([lindex $row end]) 2]
set south 0
set north 0
foreach name $row {
    lassign $extent($name) x1 y1 x2 y2
    set south [expr {min($south, $y1)}]
    set north [expr {max($north, $y2)}]
}

proc centre {name} {
    lassign $::extent($name) x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc track_y {end depth} {
    if {$end eq "north"} {
        expr {$::north - $depth}
    } else {
        expr {$::south + $depth}
    }
}

# Pads of the shorter units are stretched to the outermost head line, so that the links stay
# straight when the top and bottom lengths differ.
foreach name $row {
    lassign $extent($name) x1 y1 x2 y2
    rect metal1 $x1 [expr {$y2 - $pad_depth}] $x2 $north
    rect metal1 $x1 $south $x2 [expr {$y1 + $pad_depth}]
}

# met1 links between neighbours
foreach {a b} {RD1 RB12 RB11 RB10 RB9 RB8 RB7 RB6 RB5 RB4 RB3 RB2 RT6 RB1} {
    set x1 [lindex $extent($a) 2]
    set x2 [lindex $extent($b) 0]
    rect metal1 $x1 [expr {$north - $pad_depth}] $x2 $north
}

proc via {x y} {
    set half [expr {$::via / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc link {end depth a b} {
    set y [track_y $end $depth]
    set half [expr {$::track_width / 2.0}]
    set xa [centre $a]
    set xb [centre $b]
    rect metal2 [expr {min($xa, $xb) - $half}] [expr {$y - $half}] [expr {max($xa, $xb) + $half}] [expr {$y + $half}]
    via $xa $y
    via $xb $y
}

# met2 links over other units
foreach {a b} {RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12} {
    link south $outer_track $a $b
}
foreach {a b} {RT1 RT2 RT3 RT4 RT5 RT6} {
    link south $inner_track $a $b
}
foreach {a b} {RT2 RT3 RT4 RT5} {
    link north $inner_track $a $b
}

# p-tap guard ring on vss
set inner_left [expr {$left - $clearance}]
set inner_right [expr {$right + $clearance}]
set inner_bottom [expr {$south - $clearance}]
set inner_top [expr {$north + $clearance}]
set outer_left [expr {$inner_left - $ring}]
set outer_right [expr {$inner_right + $ring}]
set outer_bottom [expr {$inner_bottom - $ring}]
set outer_top [expr {$inner_top + $ring}]
foreach layer {psubdiff locali metal1} {
    rect $layer $outer_left $outer_bottom $outer_right $inner_bottom
    rect $layer $outer_left $inner_top $outer_right $outer_top
    rect $layer $outer_left $inner_bottom $inner_left $inner_top
    rect $layer $inner_right $inner_bottom $outer_right $inner_top
}
# Contact strips stop short of the corners, where two sides would meet at the least contact spacing.
set inset [expr {($ring - $contact) / 2.0}]
set shorten 0.1
foreach layer {psubdiffcont viali} {
    rect $layer [expr {$inner_left + $shorten}] [expr {$outer_bottom + $inset}] [expr {$inner_right - $shorten}] [expr {$inner_bottom - $inset}]
    rect $layer [expr {$inner_left + $shorten}] [expr {$inner_top + $inset}] [expr {$inner_right - $shorten}] [expr {$outer_top - $inset}]
    rect $layer [expr {$outer_left + $inset}] [expr {$inner_bottom + $shorten}] [expr {$inner_left - $inset}] [expr {$inner_top - $shorten}]
    rect $layer [expr {$inner_right + $inset}] [expr {$inner_bottom + $shorten}] [expr {$outer_right - $inset}] [expr {$inner_top - $shorten}]
}

# dummies to the ring
foreach {x1 x2} [list $inner_left $left $right $inner_right] {
    rect metal1 $x1 [expr {$north - $pad_depth}] $x2 $north
    rect metal1 $x1 $south $x2 [expr {$south + $pad_depth}]
}

# ports
set half [expr {$track_width / 2.0}]
set y [track_y north $inner_track]
set top [expr {$outer_top + $pin_reach}]
set index 1
foreach {port name} {sense RT1 fb RT6} {
    set x [centre $name]
    via $x $y
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $top
    pin $port metal2 [on_grid [expr {$x - $half}]] [on_grid [expr {$top - $track_width}]] [on_grid [expr {$x + $half}]] [on_grid $top] $index
    incr index
}
set middle [expr {($left + $right) / 2.0}]
pin vss metal1 [on_grid [expr {$middle - $half}]] [on_grid $inner_top] [on_grid [expr {$middle + $half}]] [on_grid $outer_top] $index

finish ldo_divider
