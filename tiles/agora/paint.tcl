namespace eval agora {
    variable layers {
        nmos {diff hvndiff fet hvnmos contact hvndc well {}}
        pmos {diff hvpdiff fet hvpmos contact hvpdc well nwell}
    }
    variable fingers {}   ;# what the current cell holds, finger by finger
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
    variable m1_column 260
    variable m1_enclosure 50          ;# M1.c1
    variable via 200                  ;# Magic's via1 with its Metal2 rim
    variable bus 300
    variable bus_pitch 560
    variable bus_start 600            ;# above the top of the active
    variable nwell_enclosure 620      ;# NW.c1
    variable m1_least_length 400      ;# M1.d over a 260 nm strap
    variable m2_least_length 500      ;# M2.d over a 300 nm bus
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
    variable pins
    set fingers {}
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
proc agora::row {type wf l fingers strips buses} {
    variable layers
    upvar #0 ::agora::fingers drawn
    namespace upvar ::agora::rule \
        contact contact diff_enclosure enc contact_gate cg end_strip end \
        inner_strip inner gate_extension gext poly_enclosure penc \
        poly_contact_activ pca row_pitch row_pitch m1_column m1col \
        m1_enclosure m1enc via via bus bus bus_pitch bus_pitch \
        bus_start bus_start nwell_enclosure nwenc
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
            lappend centres [expr {$x + $enc + $contact / 2}]
            set width $end
        } elseif {$i == $last} {
            lappend centres [expr {$x + $cg + $contact / 2}]
            set width $end
        } else {
            lappend centres [expr {$x + $inner / 2}]
            set width $inner
        }
        incr x $width
        if {$i < $last} {
            lappend gates $x
            incr x $l
        }
    }
    set xend $x

    # diffusion, gates and contacts
    rect [dict get $layer diff] 0 0 $xend $wf
    set bus_of {}
    set index 0
    foreach net $buses {
        dict set bus_of $net $index
        incr index
    }
    set rows {}
    set i 0
    foreach finger $fingers gx $gates {
        lassign $finger device gate row
        set gc [expr {$gx + $l / 2}]
        set half [expr {max($l / 2, $contact / 2 + $penc)}]
        if {$row eq "top"} {
            set cy1 [expr {$wf + $pca}]
            set cy2 [expr {$cy1 + $contact}]
            rect poly $gx [expr {-$gext}] [expr {$gx + $l}] [expr {$cy2 + $penc}]
            rect poly [expr {$gc - $half}] [expr {$cy1 - $penc}] [expr {$gc + $half}] [expr {$cy2 + $penc}]
            rect pc [expr {$gc - $contact / 2}] $cy1 [expr {$gc + $contact / 2}] $cy2
            set left [lindex $centres $i]
            set right [lindex $centres [expr {$i + 1}]]
            rect metal1 [expr {$left - $m1col / 2}] [expr {$cy1 - $m1enc}] \
                [expr {$right + $m1col / 2}] [expr {$cy2 + $m1enc}]
        } else {
            set cy2 [expr {-$pca - $row * $row_pitch}]
            set cy1 [expr {$cy2 - $contact}]
            rect poly $gx [expr {$cy1 - $penc}] [expr {$gx + $l}] [expr {$wf + $gext}]
            rect poly [expr {$gc - $half}] [expr {$cy1 - $penc}] [expr {$gc + $half}] [expr {$cy2 + $penc}]
            rect pc [expr {$gc - $contact / 2}] $cy1 [expr {$gc + $contact / 2}] $cy2
            dict lappend rows $row [list $gate $gc $cy1 $cy2]
        }
        rect [dict get $layer fet] $gx 0 [expr {$gx + $l}] $wf
        lappend drawn [list $device $gate [lindex $strips $i] [lindex $strips [expr {$i + 1}]] $wf $l]
        incr i
    }

    # gate straps, one Metal1 row per gate net
    foreach row [lsort -integer [dict keys $rows]] {
        set contacts [dict get $rows $row]
        set nets [lsort -unique [lmap item $contacts {lindex $item 0}]]
        if {[llength $nets] != 1} {
            error "agora: gate row $row joins nets $nets"
        }
        set xs [lmap item $contacts {lindex $item 1}]
        lassign [lindex $contacts 0] net gc cy1 cy2
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $contact / 2 - $m1enc}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $contact / 2 + $m1enc}]
        lassign [least_span $x1 $x2 $::agora::rule::m1_least_length] x1 x2
        rect metal1 $x1 [expr {$cy1 - $m1enc}] $x2 [expr {$cy2 + $m1enc}]
        pin $net metal1 $x1 [expr {$cy1 - $m1enc}] $x2 [expr {$cy2 + $m1enc}]
    }

    # diffusion contacts, columns and Metal2 buses
    set reach {}
    foreach net $strips cx $centres {
        rect [dict get $layer contact] [expr {$cx - $contact / 2}] $enc \
            [expr {$cx + $contact / 2}] [expr {$wf - $enc}]
        if {![dict exists $bus_of $net]} {
            error "agora: strip net $net has no bus"
        }
        set by [expr {$wf + $bus_start + [dict get $bus_of $net] * $bus_pitch}]
        rect metal1 [expr {$cx - $m1col / 2}] [expr {$enc - $m1enc}] \
            [expr {$cx + $m1col / 2}] [expr {$by + $bus}]
        set vy [expr {$by + ($bus - $via) / 2}]
        rect via1 [expr {$cx - $via / 2}] $vy [expr {$cx + $via / 2}] [expr {$vy + $via}]
        dict lappend reach $net $cx
    }
    foreach net $buses {
        set by [expr {$wf + $bus_start + [dict get $bus_of $net] * $bus_pitch}]
        set xs [dict get $reach $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $via / 2 - 50}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $via / 2 + 50}]
        lassign [least_span $x1 $x2 $::agora::rule::m2_least_length] x1 x2
        rect metal2 $x1 $by $x2 [expr {$by + $bus}]
        pin $net metal2 $x1 $by $x2 [expr {$by + $bus}]
    }

    # n-well of a PMOS row
    if {[dict get $layer well] ne ""} {
        set bottom [expr {-$pca - [llength [dict keys $rows]] * $row_pitch}]
        rect nwell [expr {-$nwenc}] [expr {min($bottom, -$nwenc)}] \
            [expr {$xend + $nwenc}] [expr {$wf + $bus_start + [llength $buses] * $bus_pitch}]
    }
}
