# gcr_core layout

# npn13G2 array: A Q1, B Q2, C QC, X dummy (C, B and E on VSS)
set npn_map {
    X X X X X X X X X X X X X X X X X X
    X A B B B B B B C B B B B B C B B X
    X B B B C B A B B B C B A B B B B X
    X B A B B B B B B B B B B B B C B X
    X B B B B C B A B B B C B A B B B X
    X B B A B B B B B A B B B B B B C X
    X C B B B B B B A B B B B B A B B X
    X B B B A B C B B B A B C B B B B X
    X B C B B B B B B B B B B B B A B X
    X B B B B A B C B B B A B C B B B X
    X B B C B B B B B C B B B B B B A X
    X X X X X X X X X X X X X X X X X X
}

# rppd rows: A R1A, H R1AH, Q R1AQ, B R1B, J R1BH, K R1BQ, P R2, R R3, T R4, X dummy
# Five dummies stand where R3 gave up units to the trim string, as two point-symmetric pairs and one beside the centre.
set res_map {
    XBBAARRAAB BRRAABBTTR RAABBXRBBA ARRPPAABBR RAABBRRAAT TBBRRAABBR RAABBPPRRA ABBRRAABBR RTTAABBRRA ABBRRAABBX
    XBBAARRAAB BRRAATTBBR RAABBRRPPA ABBRRAABBR RBBAAXBHHK KKKRRAABBR RAAPPBBRRA ABBRXTTAAB BRRAABBRRT TAABBRRAAX
    XBBRRAABBT TRRAABBRRA ABBTTXRAAB BRRAAPPBBR RAABBRRQQQ QJJARBBAAR RAABBRRAAB BPPRRAABBR RAATTBBRRA ABBRRBBAAX
    XAABBRRAAB BRRAABBTTR RAABBRRAAB BRRPPAABBR RAABBRRAAT TBBRRAABBR RAABBPPRRB BAARXAABBR RTTAABBRRA ABBRRBBAAX
}

# PMOS leg row: M master, A leg A, B leg B, O output, I Ia, T 2 Ia, D dummy
set leg_map {D A B M O T O M B A I A B M O T O M B A D}

# Strings of the resistor rows, walked in serpentine order
set strings {
    {na A H Q VSS}
    {nb B J K VSS}
    {nb P q2}
    {r3top R tap T VSS}
}

# Left spines, one a net, ports first
set spines {VDDA VSS en gate casp casn na nb ia ia2 iptat vtop r3top tap q2}
set ports {VDDA VSS en gate casp casn na nb ia ia2 iptat vtop r3top}

# Drawing helpers
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - 0.2}] [expr {$y - $h}] [expr {max($x1,$x2) + 0.2}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - 0.2}] [expr {$x + $h}] [expr {max($y1,$y2) + 0.2}]
}

# Vias are painted last, so that no later metal covers a cut
set vias {}
proc via {layer x y} {
    lappend ::vias [list $layer $x $y]
}

proc place {cell x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient
}

# Make a generated device once and return its cell name
proc device {generator args} {
    set before [cellname list children gcr_core]
    box 0um 0um 0um 0um
    magic::gencell $generator scratch {*}$args
    set after [cellname list children gcr_core]
    select cell scratch
    delete
    foreach cell $after {
        if {[lsearch $before $cell] < 0} { return $cell }
    }
    error "device: no new cell for $generator"
}

# Join a point to its net's spine on Metal3
set spine_pitch 1.6
array set spine_y {}
proc spine_x {net} {
    return [expr {1.0 + $::spine_pitch * [lsearch $::spines $net]}]
}
proc tospine {net x y} {
    set sx [spine_x $net]
    hwire metal3 $y $sx $x
    via via3 $sx $y
    lappend ::spine_y($net) $y
}

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load gcr_core
puts "gcr_core: generating devices"
set mirror [device sg13g2::sg13_hv_pmos w 9 l 18 nf 1 guard 0]
set cascode [device sg13g2::sg13_hv_pmos w 4.5 l 2 nf 1 guard 0]
set switch_p [device sg13g2::sg13_hv_pmos w 1 l 0.5 nf 1 guard 0]
set cascode_n [device sg13g2::sg13_hv_nmos w 4 l 2 nf 1 guard 0]
set unit_r [device sg13g2::rppd w 2 l 13 nx 1 guard 0 bar 0]

# Draw the resistor rows

set res_rows {}
foreach line [split [string trim $res_map] "\n"] {
    lappend res_rows [string map {" " ""} [string trim $line]]
}
set res_x0 42.0
set res_pitch 3.0
set row_pitch 29.0
set row3_y 18.0
set head 6.74
set track_gap 8.125
set track_pitch 0.8
set groups {H J Q K}

proc col_x {c} { return [expr {$::res_x0 + $::res_pitch * $c}] }
proc row_y {r} { return [expr {$::row3_y + (3 - $r) * $::row_pitch}] }
proc sign {side} { return [expr {$side eq "top" ? 1 : -1}] }
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
proc head_y {r side} { return [expr {[row_y $r] + [sign $side] * $::head}] }

# Give each row one track a letter on each side, VSS nearest the units
foreach r {0 1 2 3} {
    set letters V
    foreach letter {A B H J Q K P R T} {
        if {[string first $letter [lindex $res_rows $r]] >= 0} { lappend letters $letter }
    }
    set tracks($r) $letters
}
proc track_y {r side letter} {
    set k [lsearch $::tracks($r) $letter]
    if {$k < 0} { error "no track $letter in row $r" }
    return [expr {[row_y $r] + [sign $side] * ($::track_gap + $::track_pitch * $k)}]
}

# Drop a head onto a track of its row
proc stub {r c side letter} {
    set x [col_x $c]
    set y [track_y $r $side $letter]
    vwire metal2 $x [head_y $r $side] $y 0.6
    via via2 $x $y
    return [list $x $y]
}

proc jumper {r c1 c2 side} {
    set y [head_y $r $side]
    rect metal1 [col_x $c1] [expr {$y - 0.145}] [col_x $c2] [expr {$y + 0.145}]
}

# Place the units
puts "gcr_core: placing [expr {4 * 100}] rppd units"
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 100} {incr c} {
        place $unit_r [expr {[col_x $c] - 1.0}] [expr {[row_y $r] - 6.93}]
    }
}

# Tie the dummies and run VSS tracks to the spine
for {set r 0} {$r < 4} {incr r} {
    foreach side {top bottom} {
        set y [track_y $r $side V]
        hwire metal3 $y [spine_x VSS] [col_x 99]
        tospine VSS [spine_x VSS] $y
    }
    set row [lindex $res_rows $r]
    for {set c 0} {$c < 100} {incr c} {
        if {[string index $row $c] ne "X"} continue
        stub $r $c top V
        stub $r $c bottom V
    }
}

# List the elements of a letter in serpentine order
proc elements {letter} {
    set list {}
    for {set r 0} {$r < 4} {incr r} {
        set row [lindex $::res_rows $r]
        set cols {}
        for {set c 0} {$c < 100} {incr c} {
            if {[string index $row $c] eq $letter} { lappend cols $c }
        }
        if {$cols eq ""} continue
        if {[lsearch $::groups $letter] >= 0} {
            lappend list [list $r [lindex $cols 0] [lindex $cols end] $letter]
            continue
        }
        if {$r % 2} { set cols [lreverse $cols] }
        foreach c $cols { lappend list [list $r $c $c $letter] }
    }
    return $list
}

proc ends_of {r letter} {
    set row [lindex $::res_rows $r]
    return [list [string first $letter $row] [string last $letter $row]]
}

# Tie the units of a parallel group on both sides
proc draw_element {element} {
    lassign $element r c1 c2
    if {$c2 > $c1} {
        jumper $r $c1 $c2 top
        jumper $r $c1 $c2 bottom
    }
}

set left_slots 0
set right_slots 0

# Link the exit of one element to the entry of the next and return the entry side
# A link within a row runs on its letter's own track. A link to another row leaves
# at the edge where the letter ends, so that no two pieces of a track overlap.
proc link {from side to} {
    lassign $from r1 a1 b1 l1
    lassign $to r2 a2 b2 l2
    if {$r1 == $r2 && ($a2 == $b1 + 1 || $b2 == $a1 - 1)} {
        jumper $r1 [expr {min($a1,$a2)}] [expr {max($b1,$b2)}] $side
        return $side
    }
    if {$r1 == $r2} {
        if {$l1 ne $l2} { error "link: $l1 to $l2 in row $r1 needs an edge" }
        set p1 [stub $r1 [expr {$a2 > $a1 ? $b1 : $a1}] $side $l1]
        set p2 [stub $r2 [expr {$a2 > $a1 ? $a2 : $b2}] $side $l2]
        hwire metal3 [lindex $p1 1] [lindex $p1 0] [lindex $p2 0]
        return $side
    }
    set entry [expr {$r2 > $r1 ? "top" : "bottom"}]
    lassign [ends_of $r1 $l1] first1 last1
    lassign [ends_of $r2 $l2] first2 last2
    if {$a1 == $first1 && $a2 == $first2} {
        set x [expr {$::res_x0 - 2.5 - [incr ::left_slots]}]
        set c1 $a1
        set c2 $a2
    } elseif {$b1 == $last1 && $b2 == $last2} {
        set x [expr {[col_x 99] + 2.5 + [incr ::right_slots]}]
        set c1 $b1
        set c2 $b2
    } else {
        error "link: $from to $to reaches no edge"
    }
    set p1 [stub $r1 $c1 $side $l1]
    set p2 [stub $r2 $c2 $entry $l2]
    hwire metal3 [lindex $p1 1] [lindex $p1 0] $x
    hwire metal3 [lindex $p2 1] [lindex $p2 0] $x
    vwire metal2 $x [lindex $p1 1] [lindex $p2 1]
    via via2 $x [lindex $p1 1]
    via via2 $x [lindex $p2 1]
    return $entry
}

# Join an end of a string to its net
proc terminal {element side net} {
    lassign $element r c1 c2 letter
    if {$net eq "VSS"} {
        stub $r $c1 $side V
        return
    }
    if {$c1 != [lindex [ends_of $r $letter] 0]} { error "terminal $net: $element is not leftmost" }
    set p [stub $r $c1 $side $letter]
    tospine $net [lindex $p 0] [lindex $p 1]
}

# Walk every string through its elements
puts "gcr_core: wiring the resistor strings"
foreach string $strings {
    set previous ""
    set side top
    set net ""
    foreach item $string {
        if {[string length $item] > 1} {
            if {$previous ne ""} {
                terminal $previous $side $item
                set previous ""
            }
            set net $item
            set side top
            continue
        }
        foreach element [elements $item] {
            draw_element $element
            if {$previous eq ""} {
                terminal $element $side $net
            } else {
                set side [link $previous $side $element]
            }
            set side [other $side]
            set previous $element
        }
    }
}

# Draw the npn array

set npn_rows [split [string trim $npn_map] "\n"]
set npn_x0 60.0
set npn_px 7.1
set npn_py 7.6
set npn_bottom 132.0
set npn_top [expr {$npn_bottom + 11 * $npn_py}]
set qc_bus 127.0
set na_bus [expr {$npn_top + 5.0}]
set q2_bus [expr {$npn_top + 6.2}]
set bar_left [expr {$npn_x0 - 4.8}]
set bar_right [expr {$npn_x0 + 17 * $npn_px + 4.8}]

# Raise a C or B strip through Via1 and Via2 onto a column track
proc npn_pad {x y dir} {
    rect metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $dir * 0.85}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - $dir * 0.3}] [expr {$x + 0.3}] $y
    via via1 $x $y
    via via2 $x [expr {$y + $dir * 0.55}]
}

puts "gcr_core: placing [expr {12 * 18}] npn13G2 units"
for {set i 0} {$i < 12} {incr i} {
    set letters [lindex $npn_rows $i]
    set y [expr {$npn_top - $i * $npn_py}]

    # Run the emitters of the row to both VSS bars
    rect metal2 $bar_left [expr {$y - 0.785}] $bar_right [expr {$y + 0.77}]

    for {set j 0} {$j < 18} {incr j} {
        set x [expr {$npn_x0 + $j * $npn_px}]
        place npn13G2 [expr {$x - 3.28}] [expr {$y - 3.26}]
        switch [lindex $letters $j] {
            X {
                rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
            }
            A {
                rect metal1 [expr {$x - 2.5}] [expr {$y - 1.26}] [expr {$x - 1.9}] [expr {$y + 1.9}]
                rect metal1 [expr {$x - 1.9}] [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
                rect metal1 [expr {$x - 1.9}] [expr {$y - 1.26}] [expr {$x - 0.95}] [expr {$y - 1.02}]
                npn_pad [expr {$x - 2.2}] [expr {$y + 1.6}] 1
            }
            B {
                rect metal1 [expr {$x + 1.9}] [expr {$y - 1.26}] [expr {$x + 2.5}] [expr {$y + 1.9}]
                rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.9}] [expr {$y + 1.25}]
                rect metal1 [expr {$x + 0.95}] [expr {$y - 1.26}] [expr {$x + 1.9}] [expr {$y - 1.02}]
                npn_pad [expr {$x + 2.2}] [expr {$y + 1.6}] 1
            }
            C {
                rect metal1 [expr {$x + 0.8}] [expr {$y + 1.01}] [expr {$x + 1.4}] [expr {$y + 1.9}]
                npn_pad [expr {$x + 1.1}] [expr {$y + 1.6}] 1
                rect metal1 [expr {$x - 2.5}] [expr {$y - 1.26}] [expr {$x - 0.95}] [expr {$y - 1.02}]
                rect metal1 [expr {$x - 2.5}] [expr {$y - 1.9}] [expr {$x - 1.9}] [expr {$y - 1.02}]
                npn_pad [expr {$x - 2.2}] [expr {$y - 1.6}] -1
            }
        }
    }

    # Tie the substrate under both bars
    foreach bar [list $bar_left $bar_right] {
        place ptap1 [expr {$bar - 0.52}] [expr {$y - 0.52}]
        via via1 $bar $y
    }
}

# Run the column tracks to the buses
for {set j 1} {$j < 17} {incr j} {
    set x [expr {$npn_x0 + $j * $npn_px}]
    set low [expr {$npn_bottom + $npn_py - 2.5}]
    set high [expr {$npn_top - $npn_py + 2.5}]
    vwire metal3 [expr {$x - 2.2}] $low $na_bus
    vwire metal3 [expr {$x + 2.2}] $low $q2_bus
    vwire metal3 [expr {$x + 1.1}] $qc_bus $high
    via via2 [expr {$x - 2.2}] $na_bus
    via via2 [expr {$x + 2.2}] $q2_bus
    via via2 [expr {$x + 1.1}] $qc_bus
}
foreach bar [list $bar_left $bar_right] {
    vwire metal2 $bar [expr {$npn_bottom - 3.1}] [expr {$npn_top + 3.3}] 1.2
}
foreach {net y} [list na $na_bus q2 $q2_bus] {
    hwire metal2 $y 50.0 [expr {$npn_x0 + 16 * $npn_px + 2.2}] 0.6
    via via2 50.0 $y
    tospine $net 50.0 $y
}
via via2 $bar_left [expr {$npn_bottom + 5.5 * $npn_py}]
tospine VSS $bar_left [expr {$npn_bottom + 5.5 * $npn_py}]

# Draw the NMOS cascode

set cascode_x [expr {$bar_right + 12.0}]
set channel {iptat casn}
proc channel_y {net} { return [expr {123.4 + 0.8 * [lsearch $::channel $net]}] }

# Bring the QC collectors to the cascode source
place $cascode_n [expr {$cascode_x - 1.34}] [expr {$qc_bus - 2.37}] 180
hwire metal2 $qc_bus [expr {$npn_x0 - 2.0}] [expr {$cascode_x - 1.3}] 0.6

# Wire the cascode drain and gate down to the channel
rect metal2 [expr {$cascode_x + 1.09}] [expr {$qc_bus - 0.3}] [expr {$cascode_x + 2.3}] [expr {$qc_bus + 0.3}]
vwire metal2 [expr {$cascode_x + 2.1}] [channel_y iptat] $qc_bus
via via2 [expr {$cascode_x + 2.1}] [channel_y iptat]
tospine iptat [expr {$cascode_x + 2.1}] [channel_y iptat]
rect metal2 [expr {$cascode_x - 0.2}] [expr {[channel_y casn] - 0.2}] [expr {$cascode_x + 0.2}] [expr {$qc_bus - 2.1}]
via via2 $cascode_x [channel_y casn]
tospine casn $cascode_x [channel_y casn]

# Tie the substrate beside the cascode to the right bar
place ptap1 [expr {$cascode_x - 0.52}] [expr {$qc_bus + 3.48}]
rect metal1 [expr {$bar_right - 0.4}] [expr {$qc_bus + 3.75}] [expr {$cascode_x + 0.5}] [expr {$qc_bus + 4.25}]
via via1 $bar_right [expr {$qc_bus + 4.0}]

# Draw the PMOS legs

set leg_x0 60.0
set leg_pitch 10.5
set outputs {M gate A na B nb O vtop I ia T ia2}
set legs {M A B O I T}
set output_y 226.0
set cascode_y [expr {$output_y + 7.0}]
set mirror_y [expr {$cascode_y + 19.5}]
set rail_y [expr {$mirror_y + 11.0}]
set strip_y [expr {$cascode_y + 8.5}]
set leg_last [expr {$leg_x0 + 20 * $leg_pitch}]
set switch_x [expr {$leg_x0 - 11.0}]

proc output_y {letter} { return [expr {$::output_y + 0.8 * [lsearch $::legs $letter]}] }
proc middle_y {letter} { return [expr {$::cascode_y + 3.0 + 0.8 * [lsearch $::legs $letter]}] }

# Tie gate, source and drain of a dummy finger
proc tie_dummy {x y gate_x strip_x strip_y} {
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            rect metal1 [expr {$x + $sx * ($strip_x - 0.4)}] [expr {$y + $sy * ($strip_y - 0.5)}] \
                [expr {$x + $sx * $gate_x}] [expr {$y + $sy * $strip_y}]
        }
    }
}

puts "gcr_core: placing [llength $leg_map] leg and cascode fingers"
set i 0
foreach letter $leg_map {
    set x [expr {$leg_x0 + $i * $leg_pitch}]
    place $mirror [expr {$x - 5.12}] [expr {$mirror_y - 9.96}] 270
    place $cascode [expr {$x - 2.87}] [expr {$cascode_y - 1.96}] 270
    rect metal1 [expr {$x - 1.0}] [expr {$mirror_y + 9.04}] [expr {$x + 1.0}] [expr {$rail_y - 0.5}]
    if {$letter eq "D"} {
        tie_dummy $x $mirror_y 4.825 4.43 9.34
        tie_dummy $x $cascode_y 2.575 2.18 1.34
        rect metal1 [expr {$x - 0.3}] [expr {$cascode_y + 1.04}] [expr {$x + 0.3}] [expr {$strip_y + 0.2}]
    } else {
        rect metal2 [expr {$x - 4.92}] [expr {$mirror_y - 0.3}] [expr {$x - 4.45}] [expr {$mirror_y + 0.3}]
        via via2 [expr {$x - 4.72}] $mirror_y
        rect metal2 [expr {$x - 2.7}] [expr {$cascode_y - 0.3}] [expr {$x - 2.25}] [expr {$cascode_y + 0.3}]
        via via2 [expr {$x - 2.47}] $cascode_y
        vwire metal2 $x [expr {$cascode_y + 1.19}] [expr {$mirror_y - 9.19}] 0.6
        vwire metal2 $x [output_y $letter] [expr {$cascode_y - 1.19}] 0.6
        via via2 $x [output_y $letter]
        if {$letter ne "I"} { via via2 $x [middle_y $letter] }
        lappend columns($letter) $x
    }
    if {$i < 20} {
        place ntap1 [expr {$x + 5.25 - 0.63}] [expr {$strip_y - 0.63}]
    }
    incr i
}

# Strap each leg's middle node and run the outputs to the spines
foreach {letter net} $outputs {
    set xs [lsort -real $columns($letter)]
    if {[llength $xs] > 1} {
        hwire metal3 [middle_y $letter] [lindex $xs 0] [lindex $xs end]
    }
    tospine $net [lindex $xs end] [output_y $letter]
}
tospine gate [expr {$leg_last - 4.72}] $mirror_y
tospine casp [expr {$leg_last - 2.47}] $cascode_y

# Tie the NWell on the rail and on the strip between the rows
hwire metal1 $strip_y [expr {$leg_x0 - 6.0}] [expr {$leg_last + 6.0}] 0.6
hwire metal1 $rail_y [expr {$switch_x - 4.0}] [expr {$leg_last + 6.0}] 1.2
foreach x [list [expr {$leg_x0 - 6.0}] [expr {$leg_last + 6.0}]] {
    vwire metal1 $x $strip_y $rail_y 0.8
}
for {set x [expr {$switch_x - 3.0}]} {$x < $leg_last + 5.0} {set x [expr {$x + $leg_pitch}]} {
    place ntap1 [expr {$x - 0.63}] [expr {$rail_y - 0.63}]
}
rect nwell [expr {$switch_x - 5.0}] [expr {$cascode_y - 2.4}] [expr {$leg_last + 7.0}] [expr {$rail_y + 1.2}]
via via1 [expr {$switch_x - 3.6}] $rail_y
rect metal2 [expr {$switch_x - 3.9}] [expr {$rail_y - 0.3}] [expr {$switch_x - 2.7}] [expr {$rail_y + 0.3}]
via via2 [expr {$switch_x - 3.0}] $rail_y
tospine VDDA [expr {$switch_x - 3.0}] $rail_y

# Wire the power-down switch on the leg gates
place $switch_p [expr {$switch_x - 1.21}] [expr {$mirror_y - 1.12}]
via via2 [expr {$switch_x - 0.44}] $mirror_y
rect metal1 [expr {$switch_x + 0.29}] [expr {$mirror_y - 0.43}] [expr {$switch_x + 1.5}] [expr {$mirror_y + 0.43}]
rect metal1 [expr {$switch_x + 1.1}] [expr {$mirror_y - 0.43}] [expr {$switch_x + 1.5}] [expr {$rail_y - 0.5}]
rect metal2 [expr {$switch_x - 0.14}] [expr {$mirror_y - 1.4}] [expr {$switch_x + 0.14}] [expr {$mirror_y - 0.575}]
rect metal2 [expr {$switch_x - 0.14}] [expr {$mirror_y + 0.575}] [expr {$switch_x + 0.14}] [expr {$mirror_y + 1.0}]
rect metal2 [expr {$switch_x - 0.3}] [expr {$mirror_y + 1.0}] [expr {$switch_x + 0.3}] [expr {$mirror_y + 3.2}]
via via2 $switch_x [expr {$mirror_y + 3.0}]
tospine en $switch_x [expr {$mirror_y + 3.0}]

# Draw the spines and ports

puts "gcr_core: drawing spines and ports"
set port_y [expr {$rail_y + 4.0}]
foreach net $spines {
    set ys [lsort -real $spine_y($net)]
    set top [lindex $ys end]
    set k [lsearch $ports $net]
    if {$k >= 0} {
        set y [expr {$port_y + 1.2 * $k}]
        hwire metal3 $y 0.2 [spine_x $net]
        via via3 [spine_x $net] $y
        set top $y
        box [um 0.0] [um [expr {$y - 0.2}]] [um 0.4] [um [expr {$y + 0.2}]]
        label $net c metal3
        port make [expr {$k + 1}]
    }
    vwire metal4 [spine_x $net] [lindex $ys 0] $top 0.8
}

# Label the Q2 node for the testbench probe
set y [lindex [lsort -real $spine_y(q2)] 0]
box [um [expr {[spine_x q2] - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {[spine_x q2] + 0.3}]] [um [expr {$y + 0.3}]]
label q2 c metal4

foreach v $vias {
    lassign $v layer x y
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

select top cell
puts "gcr_core: writing GDS"
gds write gcr_core.gds
quit -noprompt
