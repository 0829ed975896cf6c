lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/edge_mim_bare/edge_mim_bare.sch
set instances {x1 x2 x3 x4 x5 x6}

# VARIANTS
set variants {}
set counts {}
foreach instance $instances {
    set params [agora::instance_params $schematic $instance agora_mimarray]
    lappend variants [agora::mimarray $params]
    lappend counts [llength [lindex [agora::mim_groups [dict get $params groups]] 1]]
}

# TOP CELL
# Placed left to right with 5 um between their boxes, bottoms aligned.
set places [agora::row_offsets $variants 0.0 0.0 5.0]
agora::begin_cell edge_mim_bare build/cells
set placed {}
foreach instance $instances variant $variants at $places count $counts index {1 2 3 4 5 6} {
    agora::place $variant $instance {*}$at
    agora::port_over T$index $variant TOP $at
    foreach letter [lrange {A B C D E F G H} 0 $count-1] group [agora::range 1 $count] {
        agora::port_over $letter$index $variant G$group $at
    }
    agora::port_over VSS $variant DUM $at
    dict set placed $instance $variant
}
agora::end_cell edge_mim_bare build/cells $placed
quit -noprompt
