lappend auto_path [file join [pwd] tiles]
package require agora
set agora::outdir [file join [pwd] build tiles]
set schematic cells/edge_mim/edge_mim.sch

# VARIANTS
set least [agora::mimarray [agora::instance_params $schematic x1 agora_mimarray]]
set bare [agora::mimarray [agora::instance_params $schematic x2 agora_mimarray]]
set odd [agora::mimarray [agora::instance_params $schematic x3 agora_mimarray]]
set tall [agora::mimarray [agora::instance_params $schematic x4 agora_mimarray]]
set single [agora::mimarray [agora::instance_params $schematic x5 agora_mimarray]]
set tallest [agora::mimarray [agora::instance_params $schematic x6 agora_mimarray]]
set widest [agora::mimarray [agora::instance_params $schematic x7 agora_mimarray]]

# TOP CELL
# Placed left to right with 5 um between their boxes, bottoms aligned.
set row [list $least $bare $odd $tall $single $tallest $widest]
lassign [agora::row_offsets $row 0.0 0.0 5.0] at_least at_bare at_odd at_tall at_single at_tallest at_widest
agora::begin_cell edge_mim build/cells
agora::place $least x1 {*}$at_least
agora::place $bare x2 {*}$at_bare
agora::place $odd x3 {*}$at_odd
agora::place $tall x4 {*}$at_tall
agora::place $single x5 {*}$at_single
agora::place $tallest x6 {*}$at_tallest
agora::place $widest x7 {*}$at_widest
foreach {variant at ports} [list $least $at_least {T1 A1 B1 C1} $bare $at_bare {T2 A2} \
        $odd $at_odd {T3 A3 B3 C3} $tall $at_tall {T4 A4 B4 C4 D4} $single $at_single {T5 A5} \
        $tallest $at_tallest {T6 A6 B6 C6 D6} $widest $at_widest {T7 A7 B7 C7}] {
    foreach port $ports pin [lrange {TOP G1 G2 G3 G4} 0 [llength $ports]-1] {
        agora::port_over $port $variant $pin $at
    }
    agora::port_over VSS $variant DUM $at
}
agora::end_cell edge_mim build/cells [dict create x1 $least x2 $bare x3 $odd x4 $tall x5 $single \
    x6 $tallest x7 $widest]
quit -noprompt
