lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/pair_p_in/pair_p_in.sch

# VARIANTS
# The substrate ring keeps 0.65 um from the n-well, above the 0.62 um of NW.f1.
set pair [agora::pair [agora::instance_params $schematic x1 agora_pair]]
set inner [agora::grow [agora::bbox $pair] 0.25]
set well [agora::ring_around [agora::instance_params $schematic x2 agora_ring] $inner]
set outer [agora::grow [agora::shift [agora::bbox $well] $inner] 0.65]
set ring [agora::ring_around [agora::instance_params $schematic x3 agora_ring] $outer]

# TOP CELL
agora::begin_cell pair_p_in build/cells
set at_pair [agora::place $pair x1 0 0]
set at_well [agora::place $well x2 {*}[lrange $inner 0 1]]
set at_ring [agora::place $ring x3 {*}[lrange $outer 0 1]]
agora::port_over INP $pair GA $at_pair
agora::port_over INN $pair GB $at_pair
agora::port_over DP $pair DA $at_pair
agora::port_over DN $pair DB $at_pair
agora::port_over TAIL $pair S $at_pair
agora::port_over VDD $well VDD $at_well
agora::port_over VSS $ring VSS $at_ring
agora::end_cell pair_p_in build/cells [dict create x1 $pair x2 $well x3 $ring]
quit -noprompt
