# ----------------------------------------------------------------------------
# resistor_rows.tcl    Interdigitated R1 and R2 rppd rows with dummies
# ----------------------------------------------------------------------------

namespace eval resistor {
    variable unit_cell    ptat_rppd
    variable rsil_cell    ptat_rsil
    variable unit_w       1.0
    variable unit_l       5.0
    variable rsil_w       1.0
    variable rsil_l       47.0

    # Row pitch is the unit width, its EXTBlock overhang on both sides and a
    # gap. EXTB.b asks 0.31 um between the outlines of neighbours.
    variable overhang     0.2
    variable gap          0.4

    # Track levels away from the contacts
    variable r2_level     1
    variable r1_level     2
    variable vss_level    3
    variable level_step   0.8
}

proc resistor::box_paint {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc resistor::exit_box {layer x1 y1 x2 y2} {
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

# ----------------------------------------------------------------------------
# Unit cells from the kit's PCells
# ----------------------------------------------------------------------------

# The rsil section is turned to lie along the row. Its near contact sits
# 0.2 um right of the cell origin and its far contact rsil_l + 0.2 um left.
proc resistor::make_cells {folder} {
    variable unit_cell
    variable rsil_cell
    variable unit_w
    variable unit_l
    variable rsil_w
    variable rsil_l
    pcell::make $folder $unit_cell [list [list $unit_cell rppd "w=${unit_w}u;l=${unit_l}u;b=0" 0]]
    pcell::make $folder $rsil_cell [list [list $rsil_cell rsil "w=${rsil_w}u;l=${rsil_l}u" 90]]
}

# ----------------------------------------------------------------------------
# Interdigitation
# ----------------------------------------------------------------------------

# Row order of R1 and R2 units, spread so that both centroids fall on the
# middle of the row. Exact only when R1 and R2 are not both odd.
proc resistor::pattern {r1_units r2_units} {
    set total [expr {$r1_units + $r2_units}]
    set order [lrepeat $total R2]
    for {set k 0} {$k < $r1_units / 2} {incr k} {
        set place [expr {round(($k + 0.5) * $total / $r1_units - 0.5)}]
        lset order $place R1
        lset order [expr {$total - 1 - $place}] R1
    }
    if {$r1_units % 2} {
        lset order [expr {($total - 1) / 2}] R1
    }
    return $order
}

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

proc resistor::centre {position} {
    variable unit_w
    variable overhang
    variable gap
    return [expr {$position * ($unit_w + 2 * $overhang + $gap) + $unit_w / 2.0}]
}

# Contact heads of the rppd PCell with b = 0
proc resistor::pad_y {side} {
    variable unit_l
    if {$side eq "bottom"} {
        return [list -0.43 -0.13]
    }
    return [list [expr {$unit_l + 0.13}] [expr {$unit_l + 0.43}]]
}

proc resistor::level_y {side level} {
    variable unit_l
    variable level_step
    set offset [expr {0.67 + ($level - 1) * $level_step}]
    if {$side eq "bottom"} {
        return [expr {-0.43 - $offset}]
    }
    return [expr {$unit_l + 0.43 + $offset}]
}

# Metal1 from a unit's contact to a Metal2 track
proc resistor::stub {position side level} {
    set x [centre $position]
    set y [level_y $side $level]
    lassign [pad_y $side] pad_low pad_high
    if {$side eq "bottom"} {
        box_paint m1 [expr {$x - 0.15}] [expr {$y - 0.20}] [expr {$x + 0.15}] $pad_high
    } else {
        box_paint m1 [expr {$x - 0.15}] $pad_low [expr {$x + 0.15}] [expr {$y + 0.20}]
    }
    box_paint via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc resistor::track {side level x1 x2} {
    set y [level_y $side $level]
    box_paint m2 [expr {$x1 - 0.20}] [expr {$y - 0.20}] [expr {$x2 + 0.20}] [expr {$y + 0.20}]
}

# Neighbours share a Metal1 strap, others a track
proc resistor::link {first second side level} {
    variable unit_w
    if {$second == $first + 1} {
        lassign [pad_y $side] pad_low pad_high
        set x1 [expr {[centre $first] - $unit_w / 2.0 + 0.02}]
        set x2 [expr {[centre $second] + $unit_w / 2.0 - 0.02}]
        box_paint m1 $x1 $pad_low $x2 $pad_high
        return
    }
    stub $first $side $level
    stub $second $side $level
    track $side $level [centre $first] [centre $second]
}

proc resistor::other {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# Walks a chain from its first unit's START side and returns the side left
# open at its last unit.
proc resistor::chain {positions start level} {
    set side $start
    for {set k 0} {$k < [llength $positions] - 1} {incr k} {
        set side [other $side]
        link [lindex $positions $k] [lindex $positions $k+1] $side $level
    }
    return [other $side]
}

# Both contacts of a dummy joined by an outer bar and dropped to the VSS rail
proc resistor::dummy {position outward} {
    variable unit_w
    variable unit_l
    variable vss_level
    set x [centre $position]
    set edge [expr {$x + $outward * ($unit_w / 2.0 + 0.25)}]
    set inner [expr {$x - $outward * ($unit_w / 2.0 - 0.10)}]
    set bar [expr {$edge + $outward * 0.30}]
    foreach side {bottom top} {
        lassign [pad_y $side] pad_low pad_high
        box_paint m1 [expr {min($inner, $bar)}] $pad_low [expr {max($inner, $bar)}] $pad_high
    }
    box_paint m1 [expr {min($edge, $bar)}] -0.43 [expr {max($edge, $bar)}] [expr {$unit_l + 0.43}]
    stub $position bottom $vss_level
}

# ----------------------------------------------------------------------------
# Row cell
# ----------------------------------------------------------------------------

# Draws R1 (B to E2, ending in the rsil section) and R2 (VPTAT to VSS) in
# cell NAME. Returns a dict from net to a list of taps, each
# {layer x1 y1 x2 y2} in the cell's own microns.
proc resistor::rows {name r1_units r2_units} {
    variable unit_cell
    variable rsil_cell
    variable unit_w
    variable rsil_w
    variable rsil_l
    variable r2_level
    variable r1_level
    variable vss_level

    load $name -silent
    set order [pattern $r1_units $r2_units]
    set last  [expr {[llength $order] + 1}]
    set r1 {}
    set r2 {}

    # Units, dummies at both ends
    for {set position 0} {$position <= $last} {incr position} {
        set x [expr {[centre $position] - $unit_w / 2.0}]
        box 0 0 0 0
        getcell $unit_cell child 0 0 parent [format %.3fum $x] 0um
        if {$position == 0 || $position == $last} {
            identify RD_[expr {$position ? 1 : 0}]
            continue
        }
        set kind [lindex $order $position-1]
        if {$kind eq "R1"} {
            identify R1_[llength $r1]
            lappend r1 $position
        } else {
            identify R2_[llength $r2]
            lappend r2 $position
        }
    }

    set left  [expr {[centre 0] - $unit_w / 2.0 - 1.20}]
    set right [expr {[centre $last] + $unit_w / 2.0 + 1.20}]

    # R2 from VPTAT at the top of its first unit
    stub [lindex $r2 0] top $r2_level
    track top $r2_level $left [centre [lindex $r2 0]]
    if {[chain $r2 top $r2_level] eq "bottom"} {
        stub [lindex $r2 end] bottom $vss_level
    } else {
        link [lindex $r2 end] $last top $r2_level
    }

    # R1 from B, started on the side that leaves its last unit open below
    set start [expr {[llength $r1] % 2 ? "top" : "bottom"}]
    stub [lindex $r1 0] $start $r1_level
    track $start $r1_level $left [centre [lindex $r1 0]]
    chain $r1 $start $r1_level

    # rsil section below the VSS rail, its near contact under R1's last unit
    set near_x [centre [lindex $r1 end]]
    set rsil_y [expr {[level_y bottom $vss_level] - 0.75 - $rsil_w / 2.0}]
    box 0 0 0 0
    getcell $rsil_cell child 0 0 parent [format %.3fum [expr {$near_x - 0.20}]] \
        [format %.3fum [expr {$rsil_y - $rsil_w / 2.0}]]
    identify R1_rsil
    box_paint m1 [expr {$near_x - 0.15}] [expr {$rsil_y - 0.23}] [expr {$near_x + 0.15}] -0.13
    set far_x [expr {$near_x - $rsil_l - 0.40}]
    box_paint m1 [expr {$far_x - 0.20}] [expr {$rsil_y - 0.23}] [expr {$far_x + 0.20}] [expr {$rsil_y + 0.23}]
    box_paint via1 [expr {$far_x - 0.10}] [expr {$rsil_y - 0.10}] [expr {$far_x + 0.10}] [expr {$rsil_y + 0.10}]
    set e2_left [expr {min($left, $far_x - 1.00)}]
    box_paint m2 $e2_left [expr {$rsil_y - 0.20}] [expr {$far_x + 0.20}] [expr {$rsil_y + 0.20}]

    # Dummies and the VSS rail
    dummy 0 -1
    dummy $last 1
    track bottom $vss_level $left $right

    set tap_right [expr {$left + 1.00}]
    set vptat_y [level_y top $r2_level]
    set b_y     [level_y $start $r1_level]
    set vss_y   [level_y bottom $vss_level]
    return [dict create \
        B     [list [exit_box metal2 $left [expr {$b_y - 0.20}] $tap_right [expr {$b_y + 0.20}]]] \
        E2    [list [exit_box metal2 $e2_left [expr {$rsil_y - 0.20}] [expr {$e2_left + 1.00}] [expr {$rsil_y + 0.20}]]] \
        VPTAT [list [exit_box metal2 $left [expr {$vptat_y - 0.20}] $tap_right [expr {$vptat_y + 0.20}]]] \
        VSS   [list [exit_box metal2 $left [expr {$vss_y - 0.20}] $right [expr {$vss_y + 0.20}]]]]
}
