lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/sense_route/sense_route.sch

# VARIANTS
set params [agora::route_params [dict merge [agora::instance_params $schematic x1 agora_route] {shield_net VSS}]]
set route [agora::route $params]
set geometry [agora::route_geometry $params]
set load [agora::device [agora::instance_params $schematic x2 agora_device]]
set at_load [agora::load_offset $load $geometry]
set inner [agora::grow [agora::shift [agora::bbox $load] $at_load] 0.25]
set ring_params [agora::instance_params $schematic x3 agora_ring]
set ring [agora::ring_around $ring_params $inner]

# TOP CELL
agora::begin_cell sense_route build/cells
set at_route [agora::place $route x1 0 0]
agora::place $load x2 {*}$at_load
set at_ring [agora::place $ring x3 {*}[lrange $inner 0 1]]
agora::load_wiring $load $at_load $inner [dict get $ring_params width] $geometry 1
agora::aggressor AGG $geometry
agora::port_over SIG $route SIG $at_route
agora::port_over VSS $ring VSS $at_ring
agora::end_cell sense_route build/cells [dict create x1 $route x2 $load x3 $ring]
quit -noprompt
