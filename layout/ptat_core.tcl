# ----------------------------------------------------------------------------
# ptat_core.tcl    PTAT core layout, written as GDS
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here bipolar_array.tcl]
source [file join $here pcells.tcl]
source [file join $here resistor_rows.tcl]
source [file join $here mos_devices.tcl]

set folder [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $folder

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The bipolar array sits at the origin. The resistor row, the bias row, the
# input pair and the mirror row are stacked on its right, and the other PMOS
# span the top over the array. CA lies right of the bias row, beside MC and
# the amplifier's pair, and RZ and CC lie above the mirror row, all clear of
# the array. Metal3 tracks run in channels between the rows: C3 under the
# bias row, C2 above it, C1 above the input pair and H1 over the array and
# the mirror row. Straps of the PMOS row enter H1 on Metal2 from above and
# those of the mirror row on Metal2 from below, right of the array, so the
# two never meet. The lower channels rise into H1 on Metal4.
lassign [bipolar::size] array_width array_height

set column_x     [expr {$array_width + 4.10}]
set resistor_x   [expr {$column_x + 2.00}]
set resistor_y   3.45
set bias_y       13.80
set pair_y       43.50
set pitch        0.70

set c3_tracks    {VPTAT TA}
set c2_tracks    {VBP D9 KICK C3 A GAUX DA1 VBN TL ENB}
set c1_tracks    {X D1 B A}
set h1_tracks    {A B VBP C3 VBN D1 X S7 S9 D9 DA1 GAUX VPTAT EN}
set c3_y         11.60
set c2_y         36.20
set c1_y         82.00
set h1_y         [expr {$array_height + 2.13}]
set pmos_y       [expr {$h1_y + 10.40}]

# Metal4 risers into H1, at offsets from the column
set risers {
    {resistor VPTAT  0.30}
    {resistor B      1.50}
    {c2       VBN    2.40}
    {c2       DA1    3.20}
    {c2       GAUX   4.00}
    {c2       A      4.80}
    {c2       C3     5.60}
    {c2       D9     6.40}
    {c2       VBP    7.20}
    {c1       X      8.00}
    {c1       D1     8.80}
    {c1       B      9.60}
    {c1       A     10.40}
}
set vdd_riser_x  [expr {$column_x + 11.20}]

# No MIM may lie over the bipolar array, so CC keeps right of the VDD riser,
# CA right of the bias row and CF over the PMOS row.
set cc_width     74.90
set cc_height    74.90
set mim_gap      2.00
set cc_x         [expr {$vdd_riser_x + 2.00}]
set cc_y         [expr {$pmos_y + 7.50}]
set cc_exit_x    [expr {$cc_x + 4.00}]
set ca_side      20.00
set ca_gap       3.00
set cf_width     51.00
set cf_height    86.00
set cf_x         2.00
set cf_top_x     30.00

# ----------------------------------------------------------------------------
# Channel helpers
# ----------------------------------------------------------------------------

proc heights {first nets} {
    global pitch
    set result [dict create]
    foreach net $nets {
        dict set result $net $first
        set first [expr {$first + $pitch}]
    }
    return $result
}

# Strap ends per channel, each {net x y}
set ends [dict create c3 {} c2 {} c1 {} h1 {}]

proc attach {channel items} {
    global ends
    dict lappend ends $channel {*}$items
}

# One Metal3 track per net over all its strap ends, or on to REACH
proc draw_tracks {channel {reach {}}} {
    global ends
    set spans [dict create]
    foreach item [dict get $ends $channel] {
        lassign $item net x y
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x $y]
        }
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}] $y]
    }
    dict for {net span} $spans {
        lassign $span low high y
        if {[dict exists $reach $net]} {
            set high [expr {max($high, [dict get $reach $net])}]
        }
        mos::horizontal m3 $y [expr {$low - 0.20}] [expr {$high + 0.20}]
    }
}

proc riser {x y1 y2} {
    mos::via 3 $x $y1
    mos::via 3 $x $y2
    mos::vertical m4 $x $y1 $y2
}

proc port {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

proc exit_of {exits net {index 0}} {
    return [lrange [lindex [dict get $exits $net] $index] 1 end]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

set array [bipolar::array bipolar_array]
resistor::make_cells [file join $folder cells]
set rows [resistor::rows resistor_rows 4 37]
mos::make_cells [file join $folder cells]

load ptat_core -silent
box 0 0 0 0
getcell bipolar_array child 0 0 parent 0um 0um
identify array
box 0 0 0 0
getcell resistor_rows child 0 0 parent [format %.3fum $resistor_x] [format %.3fum $resistor_y]
identify rows

set c3 [heights $c3_y $c3_tracks]
set c2 [heights $c2_y $c2_tracks]
set c1 [heights $c1_y $c1_tracks]
set h1 [heights $h1_y $h1_tracks]

# ----------------------------------------------------------------------------
# MOS rows, RZ and capacitors
# ----------------------------------------------------------------------------

set bias [mos::bias_row $column_x $bias_y $c2 $c3]
foreach item [dict get $bias ends] {
    attach [expr {[dict exists $c3 [lindex $item 0]] ? "c3" : "c2"}] [list $item]
}

set pair [mos::input_pair $column_x $pair_y $c1 [dict create TL [dict get $c2 TL]]]
foreach item [dict get $pair ends] {
    attach [expr {[lindex $item 0] eq "TL" ? "c2" : "c1"}] [list $item]
}

# The mirror row hangs from H1 on a VDD line of its own
set mirror_y     [expr {$h1_y - 2.00 - [mos::height mirror]}]
set mirror_vdd_y [expr {$mirror_y - 2.00}]
set mirror [mos::mirror_row $column_x $mirror_y $h1 $mirror_vdd_y]
foreach item [dict get $mirror ends] {
    if {[lindex $item 0] ne "VDD"} {
        attach h1 [list $item]
    }
}

# MP5 and MP6 are the tallest devices of the PMOS row
set vdd_y [expr {$pmos_y + [mos::height load] + 2.00}]
set pmos [mos::pmos_row 0.00 $pmos_y $h1 $vdd_y]
foreach item [dict get $pmos ends] {
    if {[lindex $item 0] ne "VDD"} {
        attach h1 [list $item]
    }
}

# Stop if the PMOS row runs past the array, where its straps from above
# would meet those of the mirror row from below.
if {[dict get $pmos right] > $array_width} {
    error [format "PMOS row ends at %.2f um, past the array" [dict get $pmos right]]
}

# RZ's VBP strap drops onto M1A's gate strap, so it meets no other strap
# of the mirror row.
set rz_x [expr {[mos::get M1A x] + $mos::gate_x + 0.28}]
set rz [mos::nulling_resistor $rz_x $pmos_y [dict get $h1 VBP]]
attach h1 [dict get $rz ends]

set cc_plate [mos::capacitor_row CC cc $cc_x $cc_y $cc_width $cc_height 1 $mim_gap $cc_exit_x [dict get $h1 X]]
attach h1 [list [list X $cc_exit_x [dict get $h1 X]]]

# CF spans the PMOS row and the space above it. Its top plate drops to the
# VPTAT track in H1, its bottom plate on Metal5 to the array's top VSS line.
set cf_y     [expr {$pmos_y + 1.00}]
set cf_plate [mos::capacitor_row CF cf $cf_x $cf_y $cf_width $cf_height 3 $mim_gap $cf_top_x [dict get $h1 VPTAT]]
attach h1 [list [list VPTAT $cf_top_x [dict get $h1 VPTAT]]]

set ca_x      [expr {[dict get $bias right] + $ca_gap}]
set ca_exit_x [expr {$ca_x + 2.00}]
set ca_plate [mos::capacitor CA ca $ca_x $bias_y $ca_side $ca_exit_x [dict get $c2 GAUX]]
attach c2 [list [list GAUX $ca_exit_x [dict get $c2 GAUX]]]

# ----------------------------------------------------------------------------
# Wiring between blocks
# ----------------------------------------------------------------------------

# Risers
foreach item $risers {
    lassign $item from net offset
    set x [expr {$column_x + $offset}]
    set top [dict get $h1 $net]
    if {$from eq "resistor"} {
        lassign [exit_of $rows $net] x1 y1 x2 y2
        set y [expr {$resistor_y + ($y1 + $y2) / 2.0}]
        mos::horizontal m2 $y $x [expr {$resistor_x - 0.20}] 0.40
        mos::via 2 $x $y
    } else {
        set y [dict get [set $from] $net]
        attach $from [list [list $net $x $y]]
    }
    riser $x $y $top
    attach h1 [list [list $net $x $top]]
}

# MC's source taps the VPTAT riser
set vptat_x [expr {$column_x + 0.30}]
mos::via 3 $vptat_x [dict get $c3 VPTAT]
attach c3 [list [list VPTAT $vptat_x [dict get $c3 VPTAT]]]

# A from the array's left bar
lassign [exit_of $array A] x1 y1 x2 y2
set a_x [expr {($x1 + $x2) / 2.0}]
riser $a_x [expr {$y2 - 0.30}] [dict get $h1 A]
attach h1 [list [list A $a_x [dict get $h1 A]]]

# E2 from the rsil end to the array's lower bus
lassign [exit_of $array E2 1] x1 y1 x2 y2
lassign [exit_of $rows E2] r1 s1 r2 s2
mos::rect m2 [expr {$x2 - 0.50}] [expr {$resistor_y + $s1}] [expr {$resistor_x + $r2}] [expr {$resistor_y + $s2}]

# VSS line under the resistor row
lassign [exit_of $array VSS] vx1 vy1 vx2 vy2
lassign [exit_of $rows VSS] r1 s1 r2 s2
set right_edge [dict get $pair right]
set rail_y [expr {$resistor_y + ($s1 + $s2) / 2.0}]
mos::horizontal m3 $rail_y $vx1 $right_edge 0.40
foreach x [list [expr {$resistor_x + $r1 + 0.40}] [expr {$resistor_x + $r2 - 0.40}]] {
    mos::cut via2 $x $rail_y
}

# Bias ladder to the array, pair ladder to the bias ladder
set bias_low [dict get $bias low]
set tie_x    [expr {$column_x + 1.00}]
mos::horizontal m3 $bias_low $vx1 $tie_x
mos::stack 1 3 $tie_x $bias_low
foreach x [list [expr {$column_x + 0.225}] [expr {[dict get $bias right] - 0.225}]] {
    mos::vertical m1 $x [dict get $bias high] [dict get $pair low] 0.26
}

# CZ on Metal5 from the bottom plate to RZ
lassign $cc_plate px1 py1 px2 py2
lassign [dict get $rz cz] cz_x cz_y
mos::vertical m5 $cz_x [expr {$cz_y - 0.30}] [expr {$py1 + 1.00}] 0.60

# CA's bottom plate up on Metal4 to the C3 track in C2
lassign $ca_plate qx1 qy1 qx2 qy2
set ca_c3_x   [expr {$qx2 - 2.00}]
set ca_c3_y   [expr {$qy2 - 1.60}]
set ca_track  [dict get $c2 C3]
mos::via 4 $ca_c3_x $ca_c3_y
mos::vertical m4 $ca_c3_x $ca_c3_y $ca_track
mos::via 3 $ca_c3_x $ca_track
attach c2 [list [list C3 $ca_c3_x $ca_track]]

# CF's bottom plate to VSS
lassign $cf_plate fx1 fy1 fx2 fy2
lassign [exit_of $array VSS 1] sx1 sy1 sx2 sy2
set cf_vss_x [expr {$fx1 + 20.00}]
set cf_vss_y [expr {($sy1 + $sy2) / 2.0}]
mos::vertical m5 $cf_vss_x $cf_vss_y [expr {$fy1 + 1.00}] 0.60
mos::via 4 $cf_vss_x $cf_vss_y
mos::via 3 $cf_vss_x $cf_vss_y

# Tracks
set reach [dict create A $right_edge B $right_edge VBP $right_edge VPTAT $right_edge EN $right_edge]
draw_tracks h1 $reach
draw_tracks c1
draw_tracks c2 [dict create KICK $right_edge ENB $right_edge]
draw_tracks c3
mos::horizontal m3 $vdd_y 0.00 [expr {$vdd_riser_x + 0.50}] 1.00
mos::horizontal m3 $mirror_vdd_y $column_x [dict get $mirror right] 1.00
riser $vdd_riser_x $mirror_vdd_y $vdd_y

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

set port_x [expr {$right_edge - 0.10}]
foreach net {A B VBP VPTAT} {
    port $net m3 $port_x [dict get $h1 $net]
}
port KICK m3 $port_x [dict get $c2 KICK]
port EN   m3 $port_x [dict get $h1 EN]
port ENB  m3 $port_x [dict get $c2 ENB]
port VSS  m3 $port_x $rail_y
port VDD  m3 1.00 $vdd_y

select top cell
puts "PTAT_CORE_BBOX [box values]"
gds write [file join $folder ptat_core.gds]
quit -noprompt
