lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/sense_route/sense_route.sch

# VARIANTS
set params [agora::route_params [dict merge [agora::instance_params $schematic x1 agora_route] {shield_net VSS}]]
set route [agora::route $params]
set geometry [agora::route_geometry $params]
set load [agora::gate_load $geometry [agora::instance_params $schematic x2 agora_device] \
    [agora::instance_params $schematic x3 agora_ring]]

# TOP CELL
agora::begin_cell sense_route build/cells
set at_route [agora::place $route x1 0 0]
agora::place [dict get $load load] x2 {*}[dict get $load offset]
set at_ring [agora::place [dict get $load ring] x3 {*}[lrange [dict get $load inner] 0 1]]
agora::load_wiring $load $geometry 1
agora::aggressor AGG $geometry
agora::port_over SIG $route SIG $at_route
agora::port_over VSS [dict get $load ring] VSS $at_ring
agora::end_cell sense_route build/cells [dict create x1 $route x2 [dict get $load load] x3 [dict get $load ring]]
quit -noprompt
