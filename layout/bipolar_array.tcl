# ----------------------------------------------------------------------------
# bipolar_array.tcl    Q1 and Q2 npn13G2 array, dummies and ties
# ----------------------------------------------------------------------------

namespace eval bipolar {
    variable kit_gds  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    variable device   npn13G2

    # Kit cell, abutted at its outline
    variable pitch_x  6.70
    variable pitch_y  7.11
    variable origin_x 3.35
    variable origin_y 3.33
    variable cluster  6
    variable clusters 3

    # Full leakage rings around the clusters (76, 160 or 252 devices for 1,
    # 2 or 3), then PARTIAL devices centred on each side of one more ring,
    # an even count because a side has an even number of cells. The
    # schematic's QL array must have the same count.
    variable rings    2
    variable partial  6

    # Track offsets from a device origin
    variable diode_x  1.50
    variable leak_x   -1.50
    variable tie_x    -2.90
    variable a_y      2.45
}

# Grid positions outside the clusters on each side
proc bipolar::border {} {
    variable rings
    variable partial
    return [expr {$partial > 0 ? $rings + 1 : $rings}]
}

# Outline of the whole array, leakage rings included
proc bipolar::size {} {
    variable pitch_x
    variable pitch_y
    variable cluster
    variable clusters
    set cells [expr {$cluster * $clusters + 2 * [border]}]
    return [list [expr {$cells * $pitch_x}] [expr {$cells * $pitch_y}]]
}

proc bipolar::box_paint {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc bipolar::exit_box {layer x1 y1 x2 y2} {
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

# The kit's cell is used as it is, because Magic's own npn generator gives
# GDS that the kit's deck refuses.
proc bipolar::load_kit {} {
    variable kit_gds
    variable device
    if {[lsearch [cellname list allcells] $device] < 0} {
        gds readonly true
        gds read $kit_gds
    }
}

# ----------------------------------------------------------------------------
# Device array
# ----------------------------------------------------------------------------

# Device at grid column and row: Q1, Q2, QL on the outer rings, or an
# empty string where the partial ring has a gap
proc bipolar::kind_at {column row} {
    variable cluster
    variable clusters
    variable rings
    variable partial
    set border [border]
    set last   [expr {$cluster * $clusters + 2 * $border - 1}]
    set depth  [expr {min($column, $row, $last - $column, $last - $row)}]
    if {$depth < $border - $rings} {
        set along [expr {$row == 0 || $row == $last ? $column : $row}]
        set start [expr {($last + 1 - $partial) / 2}]
        return [expr {$along >= $start && $along < $start + $partial ? "QL" : ""}]
    }
    if {$depth < $border} {
        return QL
    }
    set centre [expr {$clusters / 2}]
    if {($column - $border) / $cluster == $centre && ($row - $border) / $cluster == $centre} {
        return Q1
    }
    return Q2
}

proc bipolar::place {column row name} {
    variable device
    variable pitch_x
    variable pitch_y
    variable origin_x
    variable origin_y
    set x [expr {$column * $pitch_x + $origin_x}]
    set y [expr {$row * $pitch_y + $origin_y}]
    box 0 0 0 0
    getcell $device child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    return [list $x $y]
}

# Collector and base joined on Metal1 beside the device, then up to Metal2
proc bipolar::diode {x y} {
    variable diode_x
    box_paint m1   [expr {$x + 0.90}] [expr {$y + 1.01}] [expr {$x + 1.75}] [expr {$y + 1.25}]
    box_paint m1   [expr {$x + 0.95}] [expr {$y - 1.26}] [expr {$x + 1.75}] [expr {$y - 1.02}]
    box_paint m1   [expr {$x + 1.25}] [expr {$y - 1.26}] [expr {$x + 1.75}] [expr {$y + 1.25}]
    box_paint via1 [expr {$x + $diode_x - 0.10}] [expr {$y - 0.10}] \
                   [expr {$x + $diode_x + 0.10}] [expr {$y + 0.10}]
}

# Leakage device: collector and base joined on Metal1 left of the device,
# emitter pad across to them on Metal2
proc bipolar::leak {x y} {
    variable leak_x
    set lx [expr {$x + $leak_x}]
    box_paint m1   [expr {$x - 1.75}] [expr {$y + 1.01}] [expr {$x - 0.90}] [expr {$y + 1.25}]
    box_paint m1   [expr {$x - 1.75}] [expr {$y - 1.26}] [expr {$x - 0.90}] [expr {$y - 1.02}]
    box_paint m1   [expr {$x - 1.75}] [expr {$y - 1.26}] [expr {$x - 1.25}] [expr {$y + 1.25}]
    box_paint via1 [expr {$lx - 0.10}] [expr {$y - 0.10}] [expr {$lx + 0.10}] [expr {$y + 0.10}]
    box_paint m2   [expr {$lx - 0.20}] [expr {$y - 0.785}] [expr {$x - 0.50}] [expr {$y + 0.77}]
}

# Leakage device up to the A track of its row
proc bipolar::leak_riser {x y} {
    variable leak_x
    variable a_y
    set lx [expr {$x + $leak_x}]
    set ay [expr {$y + $a_y}]
    box_paint m2   [expr {$lx - 0.20}] $y [expr {$lx + 0.20}] [expr {$ay + 0.25}]
    box_paint via2 [expr {$lx - 0.10}] [expr {$ay - 0.10}] [expr {$lx + 0.10}] [expr {$ay + 0.10}]
}

# Emitter pad up to the Metal3 VSS line of the row
proc bipolar::emitter {x y} {
    box_paint via2 [expr {$x - 0.45}] [expr {$y - 0.40}] [expr {$x + 0.45}] [expr {$y + 0.40}]
}

# The cell's p+ ring carries no contacts, so its left side is contacted here
# and tied up to the VSS line of the row.
proc bipolar::tie {x y} {
    variable tie_x
    set tx [expr {$x + $tie_x}]
    box_paint psd  [expr {$tx - 0.25}] [expr {$y - 3.13}] [expr {$tx + 0.25}] [expr {$y + 3.58}]
    box_paint psc  [expr {$tx - 0.15}] [expr {$y - 3.00}] [expr {$tx + 0.15}] [expr {$y + 3.45}]
    box_paint m2   [expr {$tx - 0.20}] [expr {$y - 0.40}] [expr {$tx + 0.20}] [expr {$y + 0.40}]
    box_paint via1 [expr {$tx - 0.10}] [expr {$y - 0.30}] [expr {$tx + 0.10}] [expr {$y - 0.10}]
    box_paint via2 [expr {$tx - 0.10}] [expr {$y + 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.30}]
}

# ----------------------------------------------------------------------------
# Array cell
# ----------------------------------------------------------------------------

# Draws the array in cell NAME. Returns a dict from net to a list of exits,
# each {layer x1 y1 x2 y2} in the cell's own microns. E2 lists its upper
# bus first and its lower bus second, VSS its right bar first and its top
# row line second.
proc bipolar::array {name} {
    variable pitch_x
    variable pitch_y
    variable origin_x
    variable origin_y
    variable cluster
    variable clusters
    variable rings
    variable partial
    variable diode_x
    variable leak_x
    variable tie_x
    variable a_y

    set border [border]
    if {$rings < 1 || $border > 3} {
        error "bipolar::rings is $rings with partial $partial, more than 3 rings or none"
    }
    if {$partial % 2 || $partial < 0 || $partial > $cluster * $clusters + 2 * $rings} {
        error "bipolar::partial is $partial, not an even count that fits a side"
    }
    load_kit
    load $name -silent
    set last   [expr {$cluster * $clusters + 2 * $border - 1}]
    set first  [expr {$clusters / 2 * $cluster + $border}]
    set final  [expr {$first + $cluster - 1}]
    set inner  [expr {$last - $border}]
    set width  [expr {($last + 1) * $pitch_x}]
    set height [expr {($last + 1) * $pitch_y}]

    # Devices
    set count [dict create Q1 0 Q2 0 QL 0]
    for {set row 0} {$row <= $last} {incr row} {
        for {set column 0} {$column <= $last} {incr column} {
            set kind [kind_at $column $row]
            if {$kind eq ""} {
                continue
            }
            lassign [place $column $row ${kind}_[dict get $count $kind]] x y
            dict incr count $kind
            if {$kind eq "QL"} {
                leak $x $y
            } else {
                diode $x $y
                emitter $x $y
            }
            tie $x $y
        }
    }

    # Tie strips, one per column
    for {set column 0} {$column <= $last} {incr column} {
        set tx [expr {$column * $pitch_x + $origin_x + $tie_x}]
        box_paint m1 [expr {$tx - 0.20}] 0 [expr {$tx + 0.20}] $height
    }

    # Diode tracks on Metal2, cut where a column crosses Q1's cluster
    set bus_low  -1.00
    set bus_high [expr {$height + 1.00}]
    set q1_low   [expr {$first * $pitch_y}]
    set q1_high  [expr {($final + 1) * $pitch_y}]
    for {set column $border} {$column <= $inner} {incr column} {
        set dx [expr {$column * $pitch_x + $origin_x + $diode_x}]
        set x1 [expr {$dx - 0.20}]
        set x2 [expr {$dx + 0.20}]
        if {[kind_at $column $first] eq "Q1"} {
            box_paint m2 $x1 $bus_low $x2 [expr {$q1_low - 0.20}]
            box_paint m2 $x1 [expr {$q1_low + 0.20}] $x2 [expr {$q1_high - 0.20}]
            box_paint m2 $x1 [expr {$q1_high + 0.20}] $x2 $bus_high
        } else {
            box_paint m2 $x1 $bus_low $x2 $bus_high
        }
    }

    # Leakage tracks on Metal2 down the ring columns, from their lowest
    # device to the A track of their highest
    for {set column 0} {$column <= $last} {incr column} {
        if {$column >= $border && $column <= $inner} {
            continue
        }
        set rows {}
        for {set row 0} {$row <= $last} {incr row} {
            if {[kind_at $column $row] eq "QL"} {
                lappend rows $row
            }
        }
        set lx        [expr {$column * $pitch_x + $origin_x + $leak_x}]
        set leak_low  [expr {[lindex $rows 0] * $pitch_y + $origin_y - 0.785}]
        set leak_high [expr {[lindex $rows end] * $pitch_y + $origin_y + $a_y + 0.25}]
        box_paint m2 [expr {$lx - 0.20}] $leak_low [expr {$lx + 0.20}] $leak_high
    }

    # E2 buses above and below the array
    set bus_left  [expr {$border * $pitch_x + $origin_x + $diode_x - 0.20}]
    set bus_right [expr {$inner * $pitch_x + $origin_x + $diode_x + 0.20}]
    box_paint m2 $bus_left $bus_low $bus_right 0.00
    box_paint m2 $bus_left $height $bus_right $bus_high

    # VSS lines over the emitters. A tracks run over Q1's rows and the ring
    # rows, and take the leakage devices of their row.
    set a_left    -1.50
    set a_right   [expr {$width - 0.60}]
    set vss_right [expr {$width + 1.50}]
    set a_rows    {}
    for {set row 0} {$row <= $last} {incr row} {
        set y [expr {$row * $pitch_y + $origin_y}]
        box_paint m3 0.10 [expr {$y - 0.50}] $vss_right [expr {$y + 0.50}]
        if {[kind_at $first $row] eq "Q2"} {
            continue
        }
        lappend a_rows $row
        set ay [expr {$y + $a_y}]
        box_paint m3 $a_left [expr {$ay - 0.25}] $a_right [expr {$ay + 0.25}]
        for {set column 0} {$column <= $last} {incr column} {
            set x [expr {$column * $pitch_x + $origin_x}]
            switch [kind_at $column $row] {
                Q1 {
                    set dx [expr {$x + $diode_x}]
                    box_paint via2 [expr {$dx - 0.10}] [expr {$ay - 0.10}] [expr {$dx + 0.10}] [expr {$ay + 0.10}]
                }
                QL {
                    leak_riser $x $y
                }
            }
        }
    }

    # A bar on the left, VSS bar on the right
    set a_low  [expr {[lindex $a_rows 0] * $pitch_y + $origin_y + $a_y - 0.25}]
    set a_high [expr {[lindex $a_rows end] * $pitch_y + $origin_y + $a_y + 0.25}]
    box_paint m3 $a_left $a_low [expr {$a_left + 1.00}] $a_high
    box_paint m3 $width 0.00 $vss_right $height

    set top_y [expr {$last * $pitch_y + $origin_y}]
    return [dict create \
        A   [list [exit_box metal3 $a_left $a_low [expr {$a_left + 1.00}] $a_high]] \
        E2  [list [exit_box metal2 $bus_left $height $bus_right $bus_high] \
                  [exit_box metal2 $bus_left $bus_low $bus_right 0.00]] \
        VSS [list [exit_box metal3 $width 0.00 $vss_right $height] \
                  [exit_box metal3 0.10 [expr {$top_y - 0.50}] $vss_right [expr {$top_y + 0.50}]]]]
}
