lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/pair_n_in/pair_n_in.sch

# VARIANTS
set pair [agora::pair [agora::instance_params $schematic x1 agora_pair]]
set inner [agora::grow [agora::bbox $pair] 0.25]
set ring [agora::ring_around [agora::instance_params $schematic x2 agora_ring] $inner]

# TOP CELL
agora::begin_cell pair_n_in build/cells
set at_pair [agora::place $pair x1 0 0]
set at_ring [agora::place $ring x2 {*}[lrange $inner 0 1]]
agora::port_over INP $pair GA $at_pair
agora::port_over INN $pair GB $at_pair
agora::port_over DP $pair DA $at_pair
agora::port_over DN $pair DB $at_pair
agora::port_over TAIL $pair S $at_pair
agora::port_over VSS $ring VSS $at_ring
agora::end_cell pair_n_in build/cells [dict create x1 $pair x2 $ring]
quit -noprompt
