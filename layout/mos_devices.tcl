# ----------------------------------------------------------------------------
# mos_devices.tcl    PTAT core MOS rows, capacitors and RZ
# ----------------------------------------------------------------------------

namespace eval mos {
    variable prefix       ptat_

    # Kit PCell geometry, turned so that every gate runs along x
    variable strip_space  0.38
    variable strip_centre 0.15
    variable gate_offset  0.34

    # Gate contacts left of the active
    variable tab_left     -0.53
    variable cut_left     -0.46
    variable bar_left     -0.51
    variable bar_right    -0.25
    variable gate_x       -0.38

    # Tap ladders
    variable tap_width    0.45
    variable tap_gap      0.80
    variable stripe_x     -1.025
    variable device_gap   2.15

    variable strap_width  0.30
    variable cells        [dict create]
    variable devices      [dict create]
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc mos::rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

proc mos::cut {layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Pads are 0.4 um square to meet the minimum area of Metal2 to Metal5
proc mos::via {level x y} {
    set lower [lindex {m1 m2 m3 m4} [expr {$level - 1}]]
    set upper [lindex {m2 m3 m4 m5} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    rect $upper [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    cut via$level $x $y
}

proc mos::stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc mos::vertical {layer x y1 y2 {width 0.30}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc mos::horizontal {layer y x1 x2 {width 0.30}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc mos::snap {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# TopMetal1 down to a Metal3 track
proc mos::top_stack {x y} {
    via 3 $x $y
    rect m4 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.70}]
    via 4 $x [expr {$y + 0.50}]
    rect m5 [expr {$x - 0.31}] [expr {$y + 0.30}] [expr {$x + 0.31}] [expr {$y + 1.61}]
    rect via5 [expr {$x - 0.31}] [expr {$y + 0.99}] [expr {$x + 0.31}] [expr {$y + 1.61}]
    rect m6 [expr {$x - 1.00}] [expr {$y + 0.30}] [expr {$x + 1.00}] [expr {$y + 2.10}]
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

proc mos::transistor {name type w l ng} {
    variable cells
    variable prefix
    dict set cells $name [dict create finger [expr {$w / double($ng)}] length $l fingers $ng]
    return [list $prefix$name $type "w=${w}u;l=${l}u;ng=$ng" 90 1/0]
}

# Core PCells
proc mos::make_cells {folder} {
    variable prefix
    set specs [list \
        [transistor mirror     pmos 40   10   4] \
        [transistor bias_pmos  pmos 10   10   1] \
        [transistor cascode    nmos 1.2  0.13 1] \
        [transistor load       pmos 16   24   1] \
        [transistor stage      pmos 22   4    2] \
        [transistor source     pmos 20   0.5  2] \
        [transistor aux_load   pmos 2.5  8    1] \
        [transistor pair       nmos 9    36   1] \
        [transistor bias_diode nmos 10   20   1] \
        [transistor tail       nmos 6.75 20   1] \
        [transistor kick       nmos 0.3  10   1] \
        [transistor aux_tail   nmos 2.5  20   1] \
        [transistor aux_pair   nmos 2    20   1] \
        [transistor sink       nmos 4    8    1] \
        [transistor switch     pmos 1.5  0.5  1] \
        [transistor hold       pmos 1.5  2    1] \
        [transistor shutoff    nmos 1    0.5  1] \
        [list ${prefix}rz   rppd "w=1u;l=30u;b=4"       90 128/0] \
        [list ${prefix}cc   cmim "w=74.9u;l=74.9u"      0  36/0] \
        [list ${prefix}cf   cmim "w=51u;l=86u"          0  36/0] \
        [list ${prefix}ca   cmim "w=20u;l=20u"          0  36/0]]
    pcell::make $folder devices $specs
}

proc mos::height {cell} {
    variable cells
    variable strip_space
    set l  [dict get $cells $cell length]
    set ng [dict get $cells $cell fingers]
    return [expr {$ng * ($l + $strip_space) + 0.30}]
}

proc mos::width {cell} {
    variable cells
    return [dict get $cells $cell finger]
}

# ----------------------------------------------------------------------------
# Devices and terminals
# ----------------------------------------------------------------------------

proc mos::place {name cell x y} {
    variable devices
    variable prefix
    box 0 0 0 0
    getcell $prefix$cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    dict set devices $name [dict create cell $cell x $x y $y]
}

proc mos::get {name key} {
    variable devices
    variable cells
    if {$key in {x y cell}} {
        return [dict get $devices $name $key]
    }
    return [dict get $cells [dict get $devices $name cell] $key]
}

# Even strips, counted from the bottom, are sources
proc mos::strip_ys {name terminal} {
    variable strip_space
    variable strip_centre
    set pitch [expr {[get $name length] + $strip_space}]
    set first [expr {$terminal eq "S" ? 0 : 1}]
    set ys {}
    for {set k $first} {$k <= [get $name fingers]} {incr k 2} {
        lappend ys [expr {[get $name y] + $k * $pitch + $strip_centre}]
    }
    return $ys
}

proc mos::gate_ys {name} {
    variable strip_space
    variable gate_offset
    set l [get $name length]
    set ys {}
    for {set k 0} {$k < [get $name fingers]} {incr k} {
        lappend ys [expr {[get $name y] + $k * ($l + $strip_space) + $gate_offset + $l / 2.0}]
    }
    return $ys
}

# Gate contacts and Metal1 bar. A gate shorter than 0.3 um gets a tab of
# 0.3 um, so that the poly still encloses its contact by 0.07 um.
proc mos::gate_bar {name} {
    variable tab_left
    variable cut_left
    variable bar_left
    variable bar_right
    set x [get $name x]
    set l [get $name length]
    set half [expr {max($l, 0.30) / 2.0}]
    foreach centre [gate_ys $name] {
        rect poly [expr {$x + $tab_left}] [expr {$centre - $half}] [expr {$x - 0.10}] [expr {$centre + $half}]
        rect pc [expr {$x + $cut_left}] [expr {$centre - 0.08}] [expr {$x + $cut_left + 0.16}] [expr {$centre + 0.08}]
    }
    set ys [gate_ys $name]
    rect m1 [expr {$x + $bar_left}] [expr {[lindex $ys 0] - 0.18}] \
        [expr {$x + $bar_right}] [expr {[lindex $ys end] + 0.18}]
}

# Each Via1 on a 0.16 um strip gets its own pad, sized also for the
# minimum Metal1 area on the 0.3 um finger of MK.
proc mos::taps {name terminal x} {
    set ys [expr {$terminal eq "G" ? [gate_ys $name] : [strip_ys $name $terminal]}]
    foreach y $ys {
        if {$terminal ne "G"} {
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.165}] [expr {$x + 0.145}] [expr {$y + 0.165}]
        }
        cut via1 $x $y
    }
    return $ys
}

# Source and drain of a narrow single-finger device share the middle
# column and must leave on opposite sides of the row.
proc mos::column {name terminal} {
    variable gate_x
    set width [get $name finger]
    if {$terminal eq "G"} {
        return $gate_x
    }
    if {$width < 1.2} {
        return [snap [expr {$width / 2.0}]]
    }
    return [snap [expr {$width * ($terminal eq "D" ? 0.3 : 0.7)}]]
}

# Metal2 from every strip of TERMINAL to height TARGET
proc mos::strap {name terminal target ending} {
    variable strap_width
    set x    [expr {[get $name x] + [column $name $terminal]}]
    set ys   [taps $name $terminal $x]
    set low  [expr {min([tcl::mathfunc::min {*}$ys], $target) - 0.15}]
    set high [expr {max([tcl::mathfunc::max {*}$ys], $target) + 0.15}]
    vertical m2 $x $low $high $strap_width
    cut $ending $x $target
    return $x
}

# ----------------------------------------------------------------------------
# Tap ladders
# ----------------------------------------------------------------------------

proc mos::tap_bar {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.20}] [expr {$y - 0.08}] [expr {$x2 - 0.20}] [expr {$y + 0.08}]
        rect m1 [expr {$x1 + 0.15}] [expr {$y - 0.13}] [expr {$x2 - 0.15}] [expr {$y + 0.13}]
    } else {
        # Stripe contacts stop short of the crossing strips to keep the two
        # contact rows apart
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.50}] [expr {$x + 0.08}] [expr {$y2 - 0.50}]
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

proc mos::ladder {kind x1 x2 low high columns} {
    variable tap_width
    set half [expr {$tap_width / 2.0}]
    tap_bar $kind $x1 [expr {$low - $half}] $x2 [expr {$low + $half}]
    tap_bar $kind $x1 [expr {$high - $half}] $x2 [expr {$high + $half}]
    foreach x $columns {
        tap_bar $kind [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Places DEVICES, each {name cell source drain gate}, left to right from X
# with their actives from Y, inside a ladder of KIND taps on net TIE. A
# terminal runs up to its net's track in ABOVE or down to its track in
# BELOW. The tie net also gets a Via1 on the ladder strip that it crosses,
# and ends there if it has no track. Returns the strap ends as {net x y},
# the ladder's right edge and its strip heights.
proc mos::row {x y kind tie devices above below} {
    variable tap_gap
    variable tap_width
    variable stripe_x
    variable device_gap
    set tallest 0
    foreach device $devices {
        set tallest [expr {max($tallest, [height [lindex $device 1]])}]
    }
    set low  [expr {$y - $tap_gap}]
    set high [expr {$y + $tallest + $tap_gap}]
    set position [expr {$x + $tap_width / 2.0 - $stripe_x}]
    set columns {}
    set ends {}
    foreach device $devices {
        lassign $device name cell source drain gate
        lappend columns [expr {$position + $stripe_x}]
        place $name $cell $position $y
        gate_bar $name
        foreach terminal {S D G} net [list $source $drain $gate] {
            if {[dict exists $above $net]} {
                set target [dict get $above $net]
                set strip  $high
            } elseif {[dict exists $below $net]} {
                set target [dict get $below $net]
                set strip  $low
            } elseif {$net eq $tie} {
                set target $low
                set strip  $low
            } else {
                error "$name: net $net has no track"
            }
            set ending [expr {$target == $strip ? "via1" : "via2"}]
            set column [strap $name $terminal $target $ending]
            if {$ending eq "via2"} {
                lappend ends [list $net $column $target]
                if {$net eq $tie} {
                    cut via1 $column $strip
                }
            }
        }
        set position [expr {$position + [width $cell] + $device_gap}]
    }
    set last [expr {$position + $stripe_x}]
    lappend columns $last
    set half [expr {$tap_width / 2.0}]
    ladder $kind $x [expr {$last + $half}] $low $high $columns
    return [dict create ends $ends right [expr {$last + $half}] low $low high $high]
}

# ----------------------------------------------------------------------------
# PTAT core blocks
# ----------------------------------------------------------------------------

# M1 and M2 share their centroid with M3 in the middle of the row. Drains
# and gates rise to the tracks above the row, VDD drops to a line below it.
proc mos::mirror_row {x y above vdd_track} {
    set devices {
        {DM_0 mirror VDD VDD VDD}
        {M1A  mirror VDD A   VBP}
        {M2A  mirror VDD B   VBP}
        {M3   mirror VDD C3  VBP}
        {M2B  mirror VDD B   VBP}
        {M1B  mirror VDD A   VBP}
        {DM_1 mirror VDD VDD VDD}
    }
    set row [row $x $y n VDD $devices $above [dict create VDD $vdd_track]]
    well $x [dict get $row right] [dict get $row low] [dict get $row high]
    return $row
}

# M4, the amplifiers' PMOS and the power-down switches in one VDD well
proc mos::pmos_row {x y below vdd_track} {
    set devices {
        {M4   bias_pmos VDD VBN   VBP}
        {MP5  load      VDD D1    D1}
        {MP6  load      VDD X     D1}
        {MP8  source    VDD S7    VBP}
        {MP7  stage     S7  VBP   X}
        {MP9  stage     S9  D9    D1}
        {MP10 source    VDD S9    VBP}
        {MA3  aux_load  VDD DA1   DA1}
        {MA4  aux_load  VDD GAUX  DA1}
        {MPEN switch    VDD VBP   EN}
        {MPX  hold      VDD X     EN}
        {MPD  hold      VDD D1    EN}
    }
    set row [row $x $y n VDD $devices [dict create VDD $vdd_track] $below]
    well $x [dict get $row right] [dict get $row low] [dict get $row high]
    return $row
}

proc mos::well {x1 x2 low high} {
    rect nwell [expr {$x1 - 0.60}] [expr {$low - 0.60}] [expr {$x2 + 0.60}] [expr {$high + 0.60}]
}

# ML1 and ML2 in four single-finger units each, ABBAABBA
proc mos::input_pair {x y above below} {
    set devices {}
    set count [dict create ML1 0 ML2 0]
    foreach unit {ML1 ML2 ML2 ML1 ML1 ML2 ML2 ML1} {
        set name ${unit}_[dict get $count $unit]
        dict incr count $unit
        if {$unit eq "ML1"} {
            lappend devices [list $name pair TL D1 A]
        } else {
            lappend devices [list $name pair TL X B]
        }
    }
    return [row $x $y p VSS $devices $above $below]
}

# Bias, tails, kick, sink mirror and power-down switches, then the cascode
# amplifier and MC at the right end beside CA
proc mos::bias_row {x y above below} {
    set devices {
        {MN0 bias_diode VSS   VBN  VBN}
        {MN1 tail       VSS   TL   VBN}
        {MK  kick       VSS   TL   KICK}
        {MN9 sink       VSS   D9   D9}
        {MN2 sink       VSS   VBP  D9}
        {MNEN shutoff   VSS   VBN  ENB}
        {MND  shutoff   VSS   D9   ENB}
        {MA5 aux_tail   VSS   TA   VBN}
        {MA1 aux_pair   TA    DA1  C3}
        {MA2 aux_pair   TA    GAUX A}
        {MC  cascode    VPTAT C3   GAUX}
    }
    return [row $x $y p VSS $devices $above $below]
}

# RZ lies along x with its VBP head at the upper left and its CZ head at
# the lower right, where a stack rises to Metal5.
proc mos::nulling_resistor {x y vbp_track} {
    variable prefix
    box 0 0 0 0
    getcell ${prefix}rz child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify RZ

    # Head centres of the turned PCell
    set vbp_x [expr {$x - 0.28}]
    set vbp_y [expr {$y + 5.22}]
    set cz_x  [expr {$x + 32.22}]
    set cz_y  [expr {$y + 0.50}]

    cut via1 $vbp_x $vbp_y
    vertical m2 $vbp_x [expr {min($vbp_y, $vbp_track) - 0.15}] [expr {max($vbp_y, $vbp_track) + 0.15}]
    cut via2 $vbp_x $vbp_track
    stack 1 5 $cz_x $cz_y
    return [dict create ends [list [list VBP $vbp_x $vbp_track]] cz [list $cz_x $cz_y]]
}

# MIM whose top plate runs on TopMetal1 to a Metal3 track. Returns the
# outline of the Metal5 bottom plate.
proc mos::capacitor {name cell x y side top_x top_y {height {}}} {
    variable prefix
    if {$height eq ""} {
        set height $side
    }
    box 0 0 0 0
    getcell $prefix$cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    set plate_top [expr {$y + $height - 0.22}]
    rect m6 [expr {$top_x - 1.00}] [expr {$plate_top - 1.00}] [expr {$top_x + 1.00}] [expr {$top_y + 2.10}]
    top_stack $top_x $top_y
    return [list [expr {$x - 0.60}] [expr {$y - 0.60}] [expr {$x + $side + 0.60}] [expr {$y + $height + 0.60}]]
}

# COUNT MIM units of CELL side by side from X, each no larger than the
# kit's largest MIM device. The first runs its top plate to the Metal3
# track, and Metal5 and TopMetal1 bridges join the plates of the others.
# Returns the outline of the joined bottom plates.
proc mos::capacitor_row {name cell x y width height count gap top_x top_y} {
    variable prefix
    set outline [capacitor ${name}_0 $cell $x $y $width $top_x $top_y $height]
    set pitch [expr {$width + $gap}]
    for {set k 1} {$k < $count} {incr k} {
        set unit_x [expr {$x + $k * $pitch}]
        box 0 0 0 0
        getcell $prefix$cell child 0 0 parent [format %.3fum $unit_x] [format %.3fum $y]
        identify ${name}_$k
        set left [expr {$unit_x - $gap - 0.60}]
        rect m5 $left [expr {$y - 0.60}] [expr {$unit_x - 0.60}] [expr {$y + 2.00}]
        set plate_top [expr {$y + $height - 0.22}]
        rect m6 [expr {$unit_x - $gap - 1.00}] [expr {$plate_top - 2.50}] [expr {$unit_x + 1.00}] [expr {$plate_top - 0.50}]
    }
    lassign $outline x1 y1 x2 y2
    return [list $x1 $y1 [expr {$x2 + ($count - 1) * $pitch}] $y2]
}
