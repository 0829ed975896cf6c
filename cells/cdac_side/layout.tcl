lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/cdac_side/cdac_side.sch

# VARIANTS
set array [agora::mimarray [agora::instance_params $schematic x1 agora_mimarray]]

# TOP CELL
agora::begin_cell cdac_side build/cells
set at [agora::place $array x1 0 0]
agora::port_over TOP $array TOP $at
foreach port {B256 B128 B64 B32 B16 B8 B4 B2 B1 B1X} group {G1 G2 G3 G4 G5 G6 G7 G8 G9 G10} {
    agora::port_over $port $array $group $at
}
agora::port_over VSS $array DUM $at
agora::end_cell cdac_side build/cells [dict create x1 $array]
quit -noprompt
