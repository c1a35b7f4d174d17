# gcr_squarer layout

# Unit map of the translinear quad, top row first. Every letter is one
# 2.5/7 um sg13_hv_nmos finger.
#
#   A  M27  11 units   ia over stack_mid, gate ia
#   B  M29   6 units   stack_mid diode
#   C  M30   6 units   drain30 over x, gate ia
#   D  M28  10 units   x diode
#   E  M40  10 units   copy_drain, gate x
#   d  dummy           every terminal on VSS
#
set quad_map {
    {d d d d d d d d d d d}
    {d D A E B D C E A D d}
    {d C E A D B E A D C d}
    {d d B E A A A E B d d}
    {d C D A E B D A E C d}
    {d D A E C D B E A D d}
    {d d d d d d d d d d d}
}

# Source, gate and drain of each letter
array set quad_nets {
    A {stack_mid ia ia}
    B {VSS stack_mid stack_mid}
    C {x ia drain30}
    D {VSS x x}
    E {VSS x copy_drain}
    d {VSS VSS VSS}
}
array set quad_device {A M27 B M29 C M30 D M28 E M40 d MDN}

# Rows above the quad as name, type, W, L, source, gate and drain
set switch_row {
    {M62 n 1 1 VSS en_b ia}
    {M63 n 1 1 VSS en_b stack_mid}
    {M64 n 1 1 VSS en_b x}
    {M65 n 1 1 VSS en_b casc}
    {M66 n 1 1 VSS en_b casc_mid}
    {M42 n 20 2 drain30 casc ia2}
    {M45 n 20 2 copy_top casc ia2}
    {M41 n 20 2 copy_drain ia copy_top}
    {M43 n 1 20 casc_mid casc casc}
    {M44 n 1 20 VSS casc_mid casc_mid}
    {M57 n 1 20 VSS casc_mid outbias}
}
set input_row {
    {MDP1_0 p 8 14 VDDA VDDA VDDA}
    {M50 p 8 14 VDDA iptat iptat}
    {M51 p 8 14 VDDA iptat x}
    {MDP1_1 p 8 14 VDDA VDDA VDDA}
    {M52 p 0.8 14 VDDA iptat casc}
    {M60 p 1 1 VDDA en iptat}
    {M61 p 1 1 VDDA en ia2}
}
set bias_row {
    {M56 p 0.5 40 VDDA outbias outbias}
    {M55 p 20 2 out_top outbias isq}
}

# Unit map of the output mirror, top row first. Every letter is one
# 1/50 um sg13_hv_pmos finger, so the mirror ratio of 2/11 is a count of units.
# A unit is 52 um wide, so the mirror is one column of 15 rows, which keeps the
# cell's width.
#
#   A  M53  11 units   ia2 diode
#   B  M54   2 units   out_top, gate ia2
#   d  dummy           every terminal on VDDA
#
set mirror_map {
    {d} {A} {A} {B} {A} {A} {A} {A} {A} {A} {A} {B} {A} {A} {d}
}
array set mirror_nets {
    A {VDDA ia2 ia2}
    B {VDDA ia2 out_top}
    d {VDDA VDDA VDDA}
}
array set mirror_device {A M53 B M54 d MDP2}
set mirror_w 1
set mirror_l 50

# Spines at the left edge, ports first
set spine_nets {VSS VDDA en en_b ia ia2 iptat isq stack_mid casc drain30 x copy_top copy_drain casc_mid out_top outbias}
set port_nets {VSS VDDA en en_b ia ia2 iptat isq}
set spine_pitch 0.8
set spine_width 0.3
set device_x0 16.0
set track_pitch 0.6
set track_width 0.3

set spine_index 0
foreach net $spine_nets {
    set spine_x($net) [expr {1.0 + $spine_pitch * $spine_index}]
    incr spine_index
}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Place one device with its diffusion top at row_top and return its terminal x
proc place_device {name type w l x row_top} {
    if {$type eq "n"} {
        set height [expr {$w + 0.55}]
        set bottom [expr {$row_top + 0.37 - $height}]
        set width [expr {$l + 0.68}]
        set cell sg13g2::sg13_hv_nmos
    } else {
        set height [expr {$w + 1.24}]
        set bottom [expr {$row_top + 0.62 - $height}]
        set width [expr {$l + 1.92}]
        set cell sg13g2::sg13_hv_pmos
    }
    box values $x $bottom $x $bottom
    magic::gencell $cell $name w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0
    select cell $name
    set placed [box values]
    if {abs([lindex $placed 2] - [lindex $placed 0] - $width) > 0.01 ||
        abs([lindex $placed 3] - [lindex $placed 1] - $height) > 0.01} {
        puts "gcr_squarer: $name placed at $placed, expected $width by $height"
        quit -noprompt
    }
    select clear
    set center [expr {$x + $width / 2.0}]
    set offset [expr {$l / 2.0 + 0.19}]
    return [list [expr {$center - $offset}] $center [expr {$center + $offset}] [expr {$x + $width}] $bottom]
}

# Draw one row of devices, its tie strip and its tracks, and return the channel top
proc draw_row {devices row_top tie_type} {
    global spine_nets spine_x spine_top track_pitch track_width device_x0

    # Place the devices and remember the terminals
    set x $device_x0
    set pins {}
    foreach device $devices {
        lassign $device name type w l source gate drain
        lassign [place_device $name $type $w $l $x $row_top] xs xg xd right
        lappend pins [list $xs $source] [list $xd $drain]
        lappend pins [list $xg $gate gate]
        set x [expr {$right + ($type eq "n" ? 0.8 : 0.5)}]
    }
    set row_right [expr {$x - 0.5}]

    # Draw the tie strip above the gate pads
    set tie_y [expr {$row_top + 1.2}]
    if {$tie_type eq "p"} {
        set diff hvpsd
        set contact hvpsc
        set tie_net VSS
    } else {
        set diff hvnsd
        set contact hvnsc
        set tie_net VDDA
    }
    rect $diff $device_x0 $tie_y $row_right [expr {$tie_y + 0.5}]
    rect $contact [expr {$device_x0 + 0.15}] [expr {$tie_y + 0.15}] [expr {$row_right - 0.15}] [expr {$tie_y + 0.35}]
    rect metal1 [expr {$spine_x($tie_net) - 0.15}] [expr {$tie_y + 0.07}] [expr {$row_right - 0.07}] [expr {$tie_y + 0.43}]
    rect via1 [expr {$spine_x($tie_net) - 0.1}] [expr {$tie_y + 0.15}] [expr {$spine_x($tie_net) + 0.1}] [expr {$tie_y + 0.35}]

    # Collect the nets of the row
    set row_nets {}
    foreach pin $pins {
        set net [lindex $pin 1]
        if {[lsearch $row_nets $net] < 0} {lappend row_nets $net}
    }
    foreach pin $pins {
        lassign $pin xp net
        if {![info exists track_end($net)] || $xp > $track_end($net)} {set track_end($net) $xp}
    }

    # Stop each track at its last stub and each spine at its top track
    set track_y [expr {$row_top + 2.2}]
    foreach net $spine_nets {
        if {[lsearch $row_nets $net] < 0} continue
        set track($net) $track_y
        set spine_top($net) [expr {$track_y + $track_width}]
        set x0 [expr {$spine_x($net) - 0.15}]
        rect metal3 $x0 $track_y [expr {$track_end($net) + 0.3}] [expr {$track_y + $track_width}]
        rect via2 [expr {$spine_x($net) - 0.1}] [expr {$track_y + 0.05}] [expr {$spine_x($net) + 0.1}] [expr {$track_y + 0.25}]
        set track_y [expr {$track_y + $track_pitch}]
    }

    # Run a stub from every terminal to its track
    foreach pin $pins {
        lassign $pin xp net kind
        set top [expr {$track($net) + $track_width}]
        if {$kind eq "gate"} {
            rect metal1 [expr {$xp - 0.2}] [expr {$row_top + 0.14}] [expr {$xp + 0.2}] [expr {$row_top + 0.64}]
            rect via1 [expr {$xp - 0.1}] [expr {$row_top + 0.34}] [expr {$xp + 0.1}] [expr {$row_top + 0.54}]
            rect metal2 [expr {$xp - 0.15}] [expr {$row_top + 0.29}] [expr {$xp + 0.15}] $top
        } else {
            rect metal2 [expr {$xp - 0.14}] [expr {$row_top - 0.3}] [expr {$xp + 0.14}] $top
        }
        rect via2 [expr {$xp - 0.1}] [expr {$track($net) + 0.05}] [expr {$xp + 0.1}] [expr {$track($net) + 0.25}]
    }
    return [list [expr {$track_y - $track_pitch + $track_width}] $row_right]
}

# Give the row above the channel its diffusion top
proc next_row_top {channel_top devices type} {
    set tallest 0
    foreach device $devices {
        set w [lindex $device 2]
        if {$w > $tallest} {set tallest $w}
    }
    set margin [expr {$type eq "n" ? 0.18 : 0.62}]
    return [expr {$channel_top + 0.8 + $tallest + $margin}]
}

load gcr_squarer
box values 0 0 0 0

# Draw the quad, bottom row first
puts "gcr_squarer: drawing the quad"
set row_top 3.0
set unit_count 0
set rows_up [lreverse $quad_map]
for {set row 0} {$row < [llength $rows_up]} {incr row} {
    set devices {}
    set column 0
    foreach letter [lindex $rows_up $row] {
        lassign $quad_nets($letter) source gate drain
        lappend devices [list $quad_device($letter)_r${row}c$column n 2.5 7 $source $gate $drain]
        incr column
        incr unit_count
    }
    lassign [draw_row $devices $row_top p] channel_top right_edge
    set row_top [next_row_top $channel_top $devices n]
}
puts "gcr_squarer: $unit_count quad units placed"

# Draw the switches, cascodes and bias diodes
puts "gcr_squarer: drawing the switch and cascode row"
set row_top [next_row_top $channel_top $switch_row n]
lassign [draw_row $switch_row $row_top p] channel_top

# Keep the NWell 2 um clear of the NMOS ties
set well_bottom [expr {$channel_top + 2.0}]
set row_top [next_row_top [expr {$well_bottom + 0.2}] $input_row p]
puts "gcr_squarer: drawing the PMOS rows"
lassign [draw_row $input_row $row_top n] channel_top right_input

# Draw the output mirror, bottom row first
# Step the rows at the pitch of a row with all three nets, so that a row with
# fewer tracks does not pull the rows above it down and shift the centroids.
puts "gcr_squarer: drawing the output mirror"
set mirror_pitch [expr {2.2 + 2 * $track_pitch + $track_width + 0.8 + $mirror_w + 0.62}]
set right_output 0
set rows_up [lreverse $mirror_map]
for {set row 0} {$row < [llength $rows_up]} {incr row} {
    set devices {}
    set column 0
    foreach letter [lindex $rows_up $row] {
        lassign $mirror_nets($letter) source gate drain
        lappend devices [list $mirror_device($letter)_r${row}c$column p $mirror_w $mirror_l $source $gate $drain]
        incr column
    }
    if {$row == 0} {
        set row_top [next_row_top $channel_top $devices p]
    } else {
        set row_top [expr {$row_top + $mirror_pitch}]
    }
    lassign [draw_row $devices $row_top n] channel_top right_row
    set right_output [expr {max($right_output, $right_row)}]
}
set row_top [next_row_top $channel_top $bias_row p]
lassign [draw_row $bias_row $row_top n] channel_top right_bias
set well_top [expr {$channel_top + 1.0}]
set well_right [expr {max($right_input, $right_output, $right_bias) + 1.0}]
rect nwell [expr {$device_x0 - 1.0}] $well_bottom $well_right $well_top

# Run the spines from the bottom edge to their top tracks
foreach net $spine_nets {
    set x $spine_x($net)
    rect metal2 [expr {$x - $spine_width / 2}] 0 [expr {$x + $spine_width / 2}] $spine_top($net)
}

# Label the ports at the bottom edge
set port_index 1
foreach net $port_nets {
    set x $spine_x($net)
    box values [expr {$x - $spine_width / 2}] 0 [expr {$x + $spine_width / 2}] 0.5
    label $net c metal2
    port make $port_index
    incr port_index
}

select top cell
puts "gcr_squarer: cell is [box values]"
gds write gcr_squarer.gds
quit -noprompt
