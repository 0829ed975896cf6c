lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/edge_p/edge_p.sch

# VARIANTS
set device [agora::device [agora::instance_params $schematic x1 agora_device]]
set small [agora::pair [agora::instance_params $schematic x2 agora_pair]]
set wide [agora::pair [agora::instance_params $schematic x3 agora_pair]]
set stacked [agora::pair [agora::instance_params $schematic x8 agora_pair]]
set mirror [agora::mirror [agora::instance_params $schematic x9 agora_mirror]]
set diode [agora::mirror [agora::instance_params $schematic x10 agora_mirror]]

# ROW OF VARIANTS
# Placed left to right with 2 um between their boxes, bottoms aligned.
set row [list $device $small $wide $stacked $mirror $diode]
set at [agora::row_offsets $row 0.0 0.0 2.0]
set boxes [lmap variant $row offset $at {agora::shift [agora::bbox $variant] $offset}]

# The substrate ring keeps 0.65 um from the n-well, above the 0.62 um of NW.f1.
set inner [agora::grow [agora::union $boxes] 1.0]
set well [agora::ring_around [agora::instance_params $schematic x4 agora_ring] $inner]
set outer [agora::grow [agora::shift [agora::bbox $well] $inner] 0.65]
set ring [agora::ring_around [agora::instance_params $schematic x5 agora_ring] $outer]

# LEAST HOLES
# Rings around the least hole that their kind accepts, in a row to the right
# of the outer ring, 3 um apart and bottoms aligned with it.
set holes {
    x6 {0.21 0.715}
    x7 {0.435 0.435}
}
set least {}
dict for {instance size} $holes {
    lassign $size w h
    set params [agora::instance_params $schematic $instance agora_ring]
    dict set least $instance [agora::ring_around $params [list 0 0 $w $h]]
}

# TOP CELL
agora::begin_cell edge_p build/cells
lassign $at at_device at_small at_wide at_stacked at_mirror at_diode
agora::place $device x1 {*}$at_device
agora::place $small x2 {*}$at_small
agora::place $wide x3 {*}$at_wide
agora::place $stacked x8 {*}$at_stacked
agora::place $mirror x9 {*}$at_mirror
agora::place $diode x10 {*}$at_diode
set at_well [agora::place $well x4 {*}[lrange $inner 0 1]]
set at_ring [agora::place $ring x5 {*}[lrange $outer 0 1]]
agora::port_over D0 $device D $at_device
agora::port_over G0 $device G $at_device
agora::port_over S0 $device S $at_device
foreach {variant at suffix} [list $small $at_small 1 $wide $at_wide 2 $stacked $at_stacked 3] {
    foreach pin {DA DB GA GB S} {
        agora::port_over $pin$suffix $variant $pin $at
    }
}
agora::port_over VDD $well VDD $at_well
foreach {pin port} {S S4 G G4 GC C4 D0 D4A D1 D4B D2 D4C} {
    agora::port_over $port $mirror $pin $at_mirror
}
foreach {pin port} {S S5 G G5 GC C5 D1 D5B} {
    agora::port_over $port $diode $pin $at_diode
}
agora::port_over VSS $ring VSS $at_ring

lassign [agora::shift [agora::bbox $ring] $at_ring] - bottom right
set offsets [agora::row_offsets [dict values $least] [expr {$right + 3.0}] $bottom 3.0]
foreach {instance variant} $least at $offsets {
    agora::place $variant $instance {*}$at
    agora::port_over VDD $variant VDD $at
}
agora::end_cell edge_p build/cells [dict merge [dict create x1 $device x2 $small x3 $wide x8 $stacked x9 $mirror x10 $diode x4 $well x5 $ring] $least]
quit -noprompt
