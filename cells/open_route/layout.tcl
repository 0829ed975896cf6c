lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/open_route/open_route.sch

# VARIANTS
# The signal and AGG lie where sense_route has them, without the shields.
set params [agora::route_params [dict merge \
    [agora::instance_params cells/sense_route/sense_route.sch x1 agora_route] {shield_net VSS}]]
set geometry [agora::route_geometry $params]
set load [agora::gate_load $geometry [agora::instance_params $schematic x1 agora_device] \
    [agora::instance_params $schematic x2 agora_ring]]

# TOP CELL
agora::begin_cell open_route build/cells
agora::bare_signal $geometry
agora::place [dict get $load load] x1 {*}[dict get $load offset]
set at_ring [agora::place [dict get $load ring] x2 {*}[lrange [dict get $load inner] 0 1]]
agora::load_wiring $load $geometry 0
agora::aggressor AGG $geometry
lassign [agora::microns_box [dict get $geometry signal]] x1 y1 - y2
box values $x1 $y1 [expr {$x1 + $y2 - $y1}] $y2
label SIG c metal3
port make
agora::port_over VSS [dict get $load ring] VSS $at_ring
agora::end_cell open_route build/cells [dict create x1 [dict get $load load] x2 [dict get $load ring]]
quit -noprompt
