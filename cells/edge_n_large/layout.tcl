lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/edge_n_large/edge_n_large.sch

# VARIANTS
set input [agora::pair [agora::instance_params $schematic x1 agora_pair]]
set tied [agora::pair [agora::instance_params $schematic x2 agora_pair]]
set single [agora::pair [agora::instance_params $schematic x3 agora_pair]]
set mirror [agora::mirror [agora::instance_params $schematic x4 agora_mirror]]
set least [agora::pair [agora::instance_params $schematic x9 agora_pair]]

# RINGS
# Each variant stands in a ring of its own, 1 um from its box, which
# is the ring that the tie plan of auto counts on. The variants are placed
# left to right 5 um apart, bottoms aligned, so that the rings keep 2 um.
set row [list $input $tied $single $mirror $least]
set at [agora::row_offsets $row 0.0 0.0 5.0]
set holes [lmap variant $row offset $at {agora::grow [agora::shift [agora::bbox $variant] $offset] 1.0}]
set rings [lmap hole $holes instance {x5 x6 x7 x8 x10} {
    agora::ring_around [agora::instance_params $schematic $instance agora_ring] $hole
}]
# TOP CELL
agora::begin_cell edge_n_large build/cells
foreach variant $row instance {x1 x2 x3 x4 x9} offset $at {
    agora::place $variant $instance {*}$offset
}
foreach ring $rings instance {x5 x6 x7 x8 x10} hole $holes {
    set offset [agora::place $ring $instance {*}[lrange $hole 0 1]]
    agora::port_over VSS $ring VSS $offset
}
foreach variant [concat [lrange $row 0 2] $least] offset [concat [lrange $at 0 2] [lrange $at 4 4]] suffix {1 2 3 5} {
    foreach pin {DA DB GA GB S} {
        agora::port_over $pin$suffix $variant $pin $offset
    }
}
foreach {pin port} {S S4 G G4 GC C4 D1 D4B D2 D4C} {
    agora::port_over $port $mirror $pin [lindex $at 3]
}

# inner ties down to the bottom side of their rings
foreach variant [lrange $row 1 4] offset [lrange $at 1 4] hole [lrange $holes 1 4] {
    agora::ties_down $variant $offset [expr {[lindex $hole 1] - 0.25}]
}
agora::end_cell edge_n_large build/cells [dict create x1 $input x2 $tied x3 $single x4 $mirror \
    x9 $least x5 [lindex $rings 0] x6 [lindex $rings 1] x7 [lindex $rings 2] x8 [lindex $rings 3] \
    x10 [lindex $rings 4]]
quit -noprompt
