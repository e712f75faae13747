source [file join [file dirname [info script]] common.tcl]

# A view saved by an earlier run would be read back and drawn over, and
# it names generated devices that were never saved, so it is removed first.
file delete -force ldo_pass.mag
load ldo_pass

set w $pass_w_finger
set l $pass_l

# device geometry
# The gate contact offset is the generator's gate_to_polycont for this device,
# which its draw procedure sets apart from the common rule set.
set rules $sky130::ruleset
set contact [dict get $rules contact_size]
set finger_pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
set first_strip [expr {[dict get $rules sub_surround] + [dict get $rules diff_surround] + $contact / 2.0}]
set gate_pad [expr {$w / 2.0 + 0.32}]
set pad_half [expr {$contact / 2.0 + 0.03}]
set poly_head [expr {$gate_pad + $contact / 2.0 + [dict get $rules poly_surround]}]
set row_pitch [on_grid [expr {2 * $poly_head + 0.25}]]

# straps
set stripe_gap 0.3
set stripe [expr {($w - $stripe_gap) / 2.0}]
if {$stripe < 0.32} {
    error "fingers of $w um leave no room for a via on each of the two stripes"
}
set strap_half 0.16
set via_half 0.13
set bus 2.5

# rows near a square, the remainder in the last
set rows [expr {max(1, round(sqrt($pass_fingers * $finger_pitch / $row_pitch)))}]
set per_row [expr {int(ceil(double($pass_fingers) / $rows))}]
set rows [expr {int(ceil(double($pass_fingers) / $per_row))}]
set row_width [expr {$per_row * $finger_pitch + 2 * $first_strip}]
set last_gate [expr {$first_strip + ($per_row - 0.5) * $finger_pitch}]

# devices
set row_fingers {}
set row_center {}
for {set row 0} {$row < $rows} {incr row} {
    set count [expr {min($per_row, $pass_fingers - $row * $per_row)}]
    set y [on_grid [expr {$row * $row_pitch}]]
    box 0um ${y}um 0um ${y}um
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 pass_row$row \
        w $w l $l nf $count m 1 guard 0 topc 1 botc 1 \
        viasrc 100 viadrn 100 viagate 100 full_metal 1
    select cell pass_row$row
    set bounds [box values]
    select clear
    lappend row_fingers $count
    lappend row_center [magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
}
set bottom_pad [expr {[lindex $row_center 0] - $gate_pad}]
set top_pad [expr {[lindex $row_center end] + $gate_pad}]

# gate bars and spine
set spine_west -0.45
set spine_east -0.15
rect metal1 $spine_west [expr {$bottom_pad - 0.3}] $last_gate [expr {$bottom_pad + $pad_half}]
rect metal1 $spine_west [expr {$top_pad - $pad_half}] $last_gate [expr {$top_pad + 0.3}]
for {set row 1} {$row < $rows} {incr row} {
    set below [expr {[lindex $row_center [expr {$row - 1}]] + $gate_pad - $pad_half}]
    set above [expr {[lindex $row_center $row] - $gate_pad + $pad_half}]
    rect metal1 $spine_west $below $last_gate $above
}

# guard ring
set ring 0.41
set inner_west [expr {$spine_west - 0.3}]
set inner_east [expr {$row_width + 0.3}]
set inner_south [expr {$bottom_pad - 0.6}]
set inner_north [expr {$top_pad + 0.6}]
set outer_west [expr {$inner_west - $ring}]
set outer_east [expr {$inner_east + $ring}]
set outer_south [expr {$inner_south - $ring}]
set outer_north [expr {$inner_north + $ring}]
set half_cut [expr {$contact / 2.0}]
set mid_west [expr {$inner_west - $ring / 2.0}]
set mid_east [expr {$inner_east + $ring / 2.0}]
set mid_south [expr {$inner_south - $ring / 2.0}]
set mid_north [expr {$inner_north + $ring / 2.0}]

rect nwell [expr {$outer_west - 0.33}] [expr {$outer_south - 0.33}] \
    [expr {$outer_east + 0.33}] [expr {$outer_north + 0.33}]
foreach layer {mvnsd locali} {
    rect $layer $outer_west $outer_south $inner_west $outer_north
    rect $layer $inner_east $outer_south $outer_east $outer_north
    rect $layer $outer_west $outer_south $outer_east $inner_south
    rect $layer $outer_west $inner_north $outer_east $outer_north
}
rect mvnsc [expr {$mid_west - $half_cut}] [expr {$inner_south + 0.12}] \
    [expr {$mid_west + $half_cut}] [expr {$inner_north - 0.12}]
rect mvnsc [expr {$mid_east - $half_cut}] [expr {$inner_south + 0.12}] \
    [expr {$mid_east + $half_cut}] [expr {$inner_north - 0.12}]
rect mvnsc [expr {$inner_west + 0.12}] [expr {$mid_south - $half_cut}] \
    [expr {$inner_east - 0.12}] [expr {$mid_south + $half_cut}]
rect mvnsc [expr {$inner_west + 0.12}] [expr {$mid_north - $half_cut}] \
    [expr {$inner_east - 0.12}] [expr {$mid_north + $half_cut}]

# ring metal, open on the north side where the gate leaves
set gap_east [expr {$spine_east + 0.3}]
rect metal1 $outer_west $outer_south $inner_west $outer_north
rect metal1 $inner_east $outer_south $outer_east $outer_north
rect metal1 $outer_west $outer_south $outer_east $inner_south
rect metal1 $gap_east $inner_north $outer_east $outer_north
rect mcon [expr {$mid_west - $half_cut}] [expr {$mid_south - $half_cut}] \
    [expr {$mid_west + $half_cut}] [expr {$mid_north + $half_cut}]
rect mcon [expr {$mid_east - $half_cut}] [expr {$mid_south - $half_cut}] \
    [expr {$mid_east + $half_cut}] [expr {$mid_north + $half_cut}]
rect mcon [expr {$mid_west - $half_cut}] [expr {$mid_south - $half_cut}] \
    [expr {$mid_east + $half_cut}] [expr {$mid_south + $half_cut}]
rect mcon [expr {$gap_east + 0.12}] [expr {$mid_north - $half_cut}] \
    [expr {$mid_east + $half_cut}] [expr {$mid_north + $half_cut}]

# gate exit
set exit_south [expr {$outer_north + 0.3}]
set exit_north [expr {$exit_south + 0.5}]
rect metal1 $spine_west [expr {$bottom_pad - 0.3}] $spine_east $exit_north
rect metal1 [expr {$spine_west - 0.2}] $exit_south [expr {$spine_east + 0.2}] $exit_north
rect via1 [expr {$spine_west - 0.15}] [expr {$exit_south + 0.05}] \
    [expr {$spine_east + 0.15}] [expr {$exit_north - 0.05}]

# source and drain stripes
set vin_west [expr {$inner_west - $bus}]
set vout_east [expr {$inner_east + $bus}]
for {set row 0} {$row < $rows} {incr row} {
    set center [lindex $row_center $row]
    set vin_south [expr {$center + $stripe_gap / 2.0}]
    set vin_north [expr {$center + $w / 2.0}]
    set vout_south [expr {$center - $w / 2.0}]
    set vout_north [expr {$center - $stripe_gap / 2.0}]
    rect metal2 $vin_west $vin_south [expr {$inner_east - 0.3}] $vin_north
    rect metal2 [expr {$inner_west + 0.3}] $vout_south $vout_east $vout_north

    # drains on the even strips, from the generator's drain-first order
    for {set strip 0} {$strip <= [lindex $row_fingers $row]} {incr strip} {
        set x [expr {$first_strip + $strip * $finger_pitch}]
        rect metal1 [expr {$x - $strap_half}] $vout_south [expr {$x + $strap_half}] $vin_north
        if {$strip % 2 == 1} {
            rect via1 [expr {$x - $via_half}] [expr {$vin_south + 0.03}] \
                [expr {$x + $via_half}] [expr {$vin_north - 0.03}]
        } else {
            rect via1 [expr {$x - $via_half}] [expr {$vout_south + 0.03}] \
                [expr {$x + $via_half}] [expr {$vout_north - 0.03}]
        }
    }
}

# buses
foreach {west east} [list $vin_west $inner_west $inner_east $vout_east] {
    rect metal2 $west $outer_south $east $outer_north
    rect metal3 $west $outer_south $east $outer_north
    rect via2 [expr {$west + 0.1}] [expr {$outer_south + 0.1}] \
        [expr {$east - 0.1}] [expr {$outer_north - 0.1}]
}
rect via1 [expr {$mid_west - $via_half}] [expr {$outer_south + 0.1}] \
    [expr {$mid_west + $via_half}] [expr {$outer_north - 0.1}]

# ports
pin vin metal3 $vin_west $outer_south $inner_west $outer_north 1
pin gate metal2 [expr {$spine_west - 0.2}] $exit_south [expr {$spine_east + 0.2}] $exit_north 2
pin vout metal3 $inner_east $outer_south $vout_east $outer_north 3

finish ldo_pass
