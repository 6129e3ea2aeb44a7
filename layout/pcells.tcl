# ----------------------------------------------------------------------------
# pcells.tcl    Kit PCells written by KLayout for Magic
# ----------------------------------------------------------------------------

namespace eval pcell {
    variable klayout_path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

    # KLayout makes the PCells one after another and turns each. A cell with
    # an anchor layer is moved so that the lower left corner of that layer
    # lies on the origin.
    variable script {
import pya
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
for spec in specs.split("|"):
    name, pcell, values, rotation, anchor = spec.split(",")
    declaration = library.layout().pcell_declaration(pcell)
    parameters = dict(item.split("=") for item in values.split(";"))
    variant = layout.add_pcell_variant(library, declaration.id(), parameters)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant, pya.Trans(int(rotation) // 90, False, 0, 0)))
    cell.flatten(True)
    if anchor:
        layer, datatype = (int(value) for value in anchor.split("/"))
        box = cell.bbox_per_layer(layout.layer(layer, datatype))
        cell.transform(pya.Trans(-box.left, -box.bottom))
layout.write(path)
}
}

# Writes SPECS, each {name pcell values rotation ?anchor?}, flattened into
# NAME.gds in FOLDER and reads them as read-only cells. The anchor is a
# GDS layer such as 1/0.
proc pcell::make {folder name specs} {
    variable klayout_path
    variable script
    file mkdir $folder
    set script_file [file join $folder pcells.py]
    set path        [file join $folder $name.gds]
    set handle [open $script_file w]
    puts $handle $script
    close $handle
    set joined [join [lmap spec $specs {
        lassign $spec cell pcell values rotation anchor
        join [list $cell $pcell $values $rotation $anchor] ","
    }] "|"]
    set ::env(KLAYOUT_PATH) $klayout_path

    # One of two fault builds run side by side lost its KLayout child ("child
    # process exited abnormally") where the same build passed alone, so a
    # failed run is repeated once before the error stands.
    if {[catch {exec -ignorestderr klayout -zz -r $script_file -rd specs=$joined -rd path=$path}]} {
        exec -ignorestderr klayout -zz -r $script_file -rd specs=$joined -rd path=$path
    }
    gds readonly true
    gds read $path
}
