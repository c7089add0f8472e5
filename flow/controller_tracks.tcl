# ---------------------------------------------------------------------------
# controller_tracks.tcl  floorplan tracks and switch control pins
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Routing tracks
# ---------------------------------------------------------------------------
# The platform's tracks miss the cells' grid. Metal1 to Metal5 follow the
# 0.48 um site in x and a ninth of the 3.78 um row in y.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0

# ---------------------------------------------------------------------------
# Switch control pins
# ---------------------------------------------------------------------------
# on[0] to on[23] are placed in bit order along the top edge, which faces
# the power stage, each in its own slice of the core width so that the
# flops can sit under their pins. The floorplan keeps the constraints for
# place_pins.
set core   [ord::get_db_core]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set left   [expr {double([$core xMin]) / $micron}]
set slice  [expr {double([$core dx]) / $micron / 24}]
for {set bit 0} {$bit < 24} {incr bit} {
    set begin [expr {$left + $bit * $slice}]
    set_io_pin_constraint -pin_names "on\[$bit\]" \
        -region top:[format %.2f $begin]-[format %.2f [expr {$begin + $slice}]]
}
