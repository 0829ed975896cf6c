lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/open_route/open_route.sch

# VARIANTS
# The signal and AGG lie where sense_route has them, without the shields.
set params [agora::route_params [dict merge \
    [agora::instance_params cells/sense_route/sense_route.sch x1 agora_route] {shield_net VSS}]]
set geometry [agora::route_geometry $params]
set load [agora::device [agora::instance_params $schematic x1 agora_device]]
set at_load [agora::load_offset $load $geometry]
set inner [agora::grow [agora::shift [agora::bbox $load] $at_load] 0.25]
set ring_params [agora::instance_params $schematic x2 agora_ring]
set ring [agora::ring_around $ring_params $inner]

# TOP CELL
agora::begin_cell open_route build/cells
agora::bare_signal $geometry
agora::place $load x1 {*}$at_load
set at_ring [agora::place $ring x2 {*}[lrange $inner 0 1]]
agora::load_wiring $load $at_load $inner [dict get $ring_params width] $geometry 0
agora::aggressor AGG $geometry
lassign [agora::route_box $geometry signal] x1 y1 - y2
box values $x1 $y1 [expr {$x1 + $y2 - $y1}] $y2
label SIG c metal3
port make
agora::port_over VSS $ring VSS $at_ring
agora::end_cell open_route build/cells [dict create x1 $load x2 $ring]
quit -noprompt
