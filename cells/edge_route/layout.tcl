lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/edge_route/edge_route.sch

# VARIANTS
set routes {}
for {set k 1} {$k <= 8} {incr k} {
    dict set routes x$k [agora::route [dict merge [agora::instance_params $schematic x$k agora_route] {shield_net VSS}]]
}
set device [agora::device [agora::instance_params $schematic x9 agora_device]]
set inner [agora::grow [agora::bbox $device] 0.25]
set ring [agora::ring_around [agora::instance_params $schematic x10 agora_ring] $inner]

# ROW OF ROUTES
# Right of the device's ring, 5 um apart box to box (TM2.bR), bottoms aligned.
set left [expr {[lindex [agora::shift [agora::bbox $ring] $inner] 2] + 5.0}]
set at [agora::row_offsets [dict values $routes] $left 0.0 5.0]

# TOP CELL
agora::begin_cell edge_route build/cells
agora::place $device x9 0 0
set at_ring [agora::place $ring x10 {*}[lrange $inner 0 1]]
foreach {instance route} $routes offset $at {
    agora::place $route $instance {*}$offset
    agora::port_over SIG[string range $instance 1 end] $route SIG $offset
    agora::port_over VSS $route VSS $offset
}
agora::port_over D0 $device D {0 0}
agora::port_over G0 $device G {0 0}
agora::port_over S0 $device S {0 0}
agora::port_over VSS $ring VSS $at_ring
agora::end_cell edge_route build/cells [dict merge $routes [dict create x9 $device x10 $ring]]
quit -noprompt
