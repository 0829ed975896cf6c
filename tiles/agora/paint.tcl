namespace eval agora {
    variable layers {
        nmos {diff hvndiff fet hvnmos contact hvndc well {}}
        pmos {diff hvpdiff fet hvpmos contact hvpdc well nwell}
    }
    variable fingers {}   ;# what the current cell holds, finger by finger
    variable rows {}      ;# finger order and strip nets of each painted row
    variable pins {}      ;# name layer x1 y1 x2 y2, in nm
}

# DRAWING RULES (nm)

namespace eval agora::rule {
    variable contact 160
    variable diff_enclosure 70        ;# Cnt.c
    variable contact_gate 110         ;# Cnt.f
    variable end_strip 340
    variable inner_strip 380
    variable gate_extension 180       ;# Gat.c
    variable poly_enclosure 70        ;# Cnt.d
    variable poly_contact_activ 250   ;# Cnt.e with room for the Metal1 rows
    variable row_pitch 440
    variable metal1_column 260
    variable metal1_enclosure 50      ;# M1.c1
    variable via 200                  ;# Magic's via1 with its Metal2 rim
    variable bus 300
    variable bus_pitch 560
    variable bus_start 600            ;# above the top of the active
    variable nwell_enclosure 620      ;# NW.c1
    variable activ_space 210          ;# Act.b, also across a ring's hole
    variable activ_hole_area 150000   ;# Act.e, nm2
    variable psd_hole_area 250000     ;# pSD.l, nm2
    variable psd_over_tap 30          ;# pSD that Magic writes around a p+ tap
    variable psd_closing 370          ;# pSD gaps that Magic's GDS output fills
    variable metal1_least_length 400  ;# M1.d over a 260 nm strap
    variable metal2_least_length 500  ;# M2.d over a 300 nm bus
}

# Widens x1..x2 about its centre to at least the given length, on the grid.
proc agora::least_span {x1 x2 length} {
    if {$x2 - $x1 >= $length} {
        return [list $x1 $x2]
    }
    set grow [expr {(($length - ($x2 - $x1)) / 2 + 4) / 5 * 5}]
    return [list [expr {$x1 - $grow}] [expr {$x2 + $grow}]]
}

# PAINT PRIMITIVES

proc agora::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "agora: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc agora::pin {name layer x1 y1 x2 y2} {
    variable pins
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}

# Opens a fresh cell for a variant. A variant already in memory is kept,
# because its name fixes every parameter.
proc agora::open_cell {name} {
    variable fingers
    variable rows
    variable pins
    set fingers {}
    set rows {}
    set pins {}
    if {$name in [cellname list allcells]} {
        return 0
    }
    check_tech [tech name]
    load $name -silent
    cellname filepath $name $agora::outdir
    snap internal
    units microns
    return 1
}

proc agora::close_cell {name} {
    variable outdir
    select top cell
    set bbox [box values]
    save
    return $bbox
}

# FINGER ROW
#
# One diffusion, gates vertical. fingers: list of {device gate row}, where row is
# the index of the gate contact row below the active, or "top" for a dummy whose
# gate is strapped to its neighbour strips above the active. strips: the net of
# each diffusion strip, one more than the fingers. buses: nets strapped on Metal2
# above the row, nearest first.
proc agora::row {type finger_width l fingers strips buses} {
    variable layers
    variable rows
    upvar #0 ::agora::fingers drawn
    namespace upvar ::agora::rule \
        contact contact diff_enclosure diff_enclosure contact_gate contact_gate \
        end_strip end_strip inner_strip inner_strip gate_extension gate_extension \
        poly_enclosure poly_enclosure poly_contact_activ poly_contact_activ \
        row_pitch row_pitch metal1_column metal1_column metal1_enclosure metal1_enclosure \
        metal1_least_length metal1_least_length metal2_least_length metal2_least_length \
        via via bus bus bus_pitch bus_pitch bus_start bus_start \
        nwell_enclosure nwell_enclosure
    set layer [dict get $layers $type]

    if {[llength $strips] != [llength $fingers] + 1} {
        error "agora: [llength $fingers] fingers need [expr {[llength $fingers] + 1}] strips"
    }

    # strip and gate positions
    set x 0
    set centres {}
    set gates {}
    set last [llength $fingers]
    for {set i 0} {$i <= $last} {incr i} {
        if {$i == 0} {
            lappend centres [expr {$x + $diff_enclosure + $contact / 2}]
            set width $end_strip
        } elseif {$i == $last} {
            lappend centres [expr {$x + $contact_gate + $contact / 2}]
            set width $end_strip
        } else {
            lappend centres [expr {$x + $inner_strip / 2}]
            set width $inner_strip
        }
        incr x $width
        if {$i < $last} {
            lappend gates $x
            incr x $l
        }
    }
    set row_end $x

    # diffusion, gates and contacts
    rect [dict get $layer diff] 0 0 $row_end $finger_width
    set bus_of {}
    set index 0
    foreach net $buses {
        dict set bus_of $net $index
        incr index
    }
    set gate_rows {}
    set recorded {}
    set i 0
    foreach finger $fingers gate_left $gates {
        lassign $finger device gate row
        set gate_right [expr {$gate_left + $l}]
        set centre [expr {$gate_left + $l / 2}]
        set half [expr {max($l / 2, $contact / 2 + $poly_enclosure)}]
        if {$row eq "top"} {
            set bottom [expr {$finger_width + $poly_contact_activ}]
            set top [expr {$bottom + $contact}]
            rect poly $gate_left [expr {-$gate_extension}] $gate_right [expr {$top + $poly_enclosure}]
            rect poly [expr {$centre - $half}] [expr {$bottom - $poly_enclosure}] \
                [expr {$centre + $half}] [expr {$top + $poly_enclosure}]
            rect pc [expr {$centre - $contact / 2}] $bottom [expr {$centre + $contact / 2}] $top
            set left [lindex $centres $i]
            set right [lindex $centres [expr {$i + 1}]]
            rect metal1 [expr {$left - $metal1_column / 2}] [expr {$bottom - $metal1_enclosure}] \
                [expr {$right + $metal1_column / 2}] [expr {$top + $metal1_enclosure}]
        } else {
            set top [expr {-$poly_contact_activ - $row * $row_pitch}]
            set bottom [expr {$top - $contact}]
            rect poly $gate_left [expr {$bottom - $poly_enclosure}] $gate_right \
                [expr {$finger_width + $gate_extension}]
            rect poly [expr {$centre - $half}] [expr {$bottom - $poly_enclosure}] \
                [expr {$centre + $half}] [expr {$top + $poly_enclosure}]
            rect pc [expr {$centre - $contact / 2}] $bottom [expr {$centre + $contact / 2}] $top
            dict lappend gate_rows $row [list $gate $centre $bottom $top]
        }
        rect [dict get $layer fet] $gate_left 0 $gate_right $finger_width
        set left_strip [lindex $strips $i]
        set right_strip [lindex $strips [expr {$i + 1}]]
        lappend drawn [list $device $gate $left_strip $right_strip $finger_width $l]
        lappend recorded [list $device $gate $left_strip $right_strip]
        incr i
    }
    lappend rows [dict create fingers $recorded strips $strips]

    # gate straps, one Metal1 row per gate net
    foreach row [lsort -integer [dict keys $gate_rows]] {
        set contacts [dict get $gate_rows $row]
        set nets [lsort -unique [lmap item $contacts {lindex $item 0}]]
        if {[llength $nets] != 1} {
            error "agora: gate row $row joins nets $nets"
        }
        set xs [lmap item $contacts {lindex $item 1}]
        lassign [lindex $contacts 0] net centre bottom top
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $contact / 2 - $metal1_enclosure}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $contact / 2 + $metal1_enclosure}]
        lassign [least_span $x1 $x2 $metal1_least_length] x1 x2
        rect metal1 $x1 [expr {$bottom - $metal1_enclosure}] $x2 [expr {$top + $metal1_enclosure}]
        pin $net metal1 $x1 [expr {$bottom - $metal1_enclosure}] $x2 [expr {$top + $metal1_enclosure}]
    }

    # diffusion contacts, columns and Metal2 buses
    set reach {}
    foreach net $strips centre $centres {
        rect [dict get $layer contact] [expr {$centre - $contact / 2}] $diff_enclosure \
            [expr {$centre + $contact / 2}] [expr {$finger_width - $diff_enclosure}]
        if {![dict exists $bus_of $net]} {
            error "agora: strip net $net has no bus"
        }
        set bus_bottom [expr {$finger_width + $bus_start + [dict get $bus_of $net] * $bus_pitch}]
        rect metal1 [expr {$centre - $metal1_column / 2}] [expr {$diff_enclosure - $metal1_enclosure}] \
            [expr {$centre + $metal1_column / 2}] [expr {$bus_bottom + $bus}]
        set via_bottom [expr {$bus_bottom + ($bus - $via) / 2}]
        rect via1 [expr {$centre - $via / 2}] $via_bottom [expr {$centre + $via / 2}] [expr {$via_bottom + $via}]
        dict lappend reach $net $centre
    }
    foreach net $buses {
        set bus_bottom [expr {$finger_width + $bus_start + [dict get $bus_of $net] * $bus_pitch}]
        set xs [dict get $reach $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $via / 2 - 50}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $via / 2 + 50}]
        lassign [least_span $x1 $x2 $metal2_least_length] x1 x2
        rect metal2 $x1 $bus_bottom $x2 [expr {$bus_bottom + $bus}]
        pin $net metal2 $x1 $bus_bottom $x2 [expr {$bus_bottom + $bus}]
    }

    # n-well of a PMOS row
    if {[dict get $layer well] ne ""} {
        set bottom [expr {-$poly_contact_activ - [llength [dict keys $gate_rows]] * $row_pitch}]
        rect nwell [expr {-$nwell_enclosure}] [expr {min($bottom, -$nwell_enclosure)}] \
            [expr {$row_end + $nwell_enclosure}] [expr {$finger_width + $bus_start + [llength $buses] * $bus_pitch}]
    }
}
