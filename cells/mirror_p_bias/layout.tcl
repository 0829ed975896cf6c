lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/mirror_p_bias/mirror_p_bias.sch

# VARIANTS
set mirror [agora::mirror [agora::instance_params $schematic x1 agora_mirror]]
set inner [agora::grow [agora::bbox $mirror] 0.3]
set well_params [agora::instance_params $schematic x2 agora_ring]
set well [agora::ring_around $well_params $inner]
set outer [agora::grow [agora::shift [agora::bbox $well] $inner] 0.65]
set ring [agora::ring_around [agora::instance_params $schematic x3 agora_ring] $outer]

# TOP CELL
# The source bus runs out to the left side of the n-well ring.
agora::begin_cell mirror_p_bias build/cells
set at_mirror [agora::place $mirror x1 0 0]
set at_well [agora::place $well x2 {*}[lrange $inner 0 1]]
set at_ring [agora::place $ring x3 {*}[lrange $outer 0 1]]
agora::tie $mirror S $at_mirror [expr {[lindex $inner 0] - [dict get $well_params width] / 2.0}]
agora::port_over IREF $mirror G $at_mirror
agora::port_over OUT1 $mirror D1 $at_mirror
agora::port_over OUT2 $mirror D2 $at_mirror
agora::port_over VCASC $mirror GC $at_mirror
agora::port_over VDD $well VDD $at_well
agora::port_over VSS $ring VSS $at_ring
agora::end_cell mirror_p_bias build/cells [dict create x1 $mirror x2 $well x3 $ring]
quit -noprompt
