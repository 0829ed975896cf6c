namespace eval agora {
    variable layers {
        nmos {diff hvndiff fet hvnmos contact hvndc well {}}
        pmos {diff hvpdiff fet hvpmos contact hvpdc well nwell}
    }
    variable fingers {}   ;# what the current cell holds, finger by finger
    variable rows {}      ;# finger order and strip nets of each painted row
    variable pins {}      ;# name layer x1 y1 x2 y2, in nm
    variable wires {}     ;# net layer x1 y1 x2 y2 of routed metal and poly, in nm
    variable cuts {}      ;# net layer x1 y1 x2 y2 of contacts and vias, in nm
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
    variable bus_pitch 600            ;# 300 nm between buses, over M2.b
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
    variable wires
    variable cuts
    set fingers {}
    set rows {}
    set pins {}
    set wires {}
    set cuts {}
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

# ROUTED SHAPES
# Recorded by net, so that the manifest can give each net its wire length,
# its contacts and vias, and the shapes of other nets it crosses.

proc agora::wire {net layer x1 y1 x2 y2} {
    variable wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $net $layer $x1 $y1 $x2 $y2]
}

proc agora::cut {net layer x1 y1 x2 y2} {
    variable cuts
    rect $layer $x1 $y1 $x2 $y2
    lappend cuts [list $net $layer $x1 $y1 $x2 $y2]
}

# Metal1 column over a strip at x, from y1 to y2.
proc agora::column {net x y1 y2} {
    set half [expr {$::agora::rule::metal1_column / 2}]
    wire $net metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Via1 or via2 centred on x y.
proc agora::via1 {net x y {layer via1}} {
    set half [expr {$::agora::rule::via / 2}]
    cut $net $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc agora::via2 {net x y} {
    via1 $net $x $y via2
}

# Metal2 bus from x1 to x2 with its bottom at y, widened to M2.d.
proc agora::bus {net x1 x2 y} {
    namespace upvar ::agora::rule bus bus metal2_least_length least
    lassign [least_span $x1 $x2 $least] x1 x2
    wire $net metal2 $x1 $y $x2 [expr {$y + $bus}]
    return [list $x1 $y $x2 [expr {$y + $bus}]]
}

# Metal2 bus at y over the via columns at xs.
proc agora::bus_over {net xs y} {
    set half [expr {$::agora::rule::via / 2 + 50}]
    return [bus $net [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] $y]
}

# Strips of a row joined on Metal2 buses above it, a pinned bus for each net
# of levels {net y}. Each column runs up to its own bus, or to top if given.
proc agora::buses_above {row levels {top {}}} {
    namespace upvar ::agora::rule bus bus diff_enclosure enclosure metal1_enclosure metal1_enclosure
    lassign [dict get $row box] - y0
    set reach {}
    foreach net [dict get $row nets] x [dict get $row strips] {
        if {![dict exists $levels $net]} {
            error "agora: strip net $net has no bus"
        }
        set level [dict get $levels $net]
        column $net $x [expr {$y0 + $enclosure - $metal1_enclosure}] [expr {$top eq "" ? $level + $bus : $top}]
        via1 $net $x [expr {$level + $bus / 2}]
        dict lappend reach $net $x
    }
    dict for {net level} $levels {
        pin $net metal2 {*}[bus_over $net [dict get $reach $net] $level]
    }
}

# Extent {x1 x2} of a strap over gate contacts centred at xs.
proc agora::strap_span {xs} {
    set half [expr {$::agora::rule::contact / 2 + $::agora::rule::metal1_enclosure}]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}]]
}

# Metal1 strap over a row of gate contacts {bottom top}, widened to M1.d.
proc agora::strap {net x1 x2 contact} {
    namespace upvar ::agora::rule metal1_enclosure enclosure metal1_least_length least
    lassign $contact bottom top
    lassign [least_span $x1 $x2 $least] x1 x2
    wire $net metal1 $x1 [expr {$bottom - $enclosure}] $x2 [expr {$top + $enclosure}]
    return [list $x1 [expr {$bottom - $enclosure}] $x2 [expr {$top + $enclosure}]]
}

# FINGER ROW

# Gate contact {bottom top} of a row whose diffusion spans y0 .. y0 + wf, at
# the given depth away from the diffusion on side below or above.
proc agora::gate_contact {side y0 wf depth} {
    namespace upvar ::agora::rule contact contact poly_contact_activ clear row_pitch pitch
    if {$side eq "below"} {
        set top [expr {$y0 - $clear - $depth * $pitch}]
        return [list [expr {$top - $contact}] $top]
    }
    set bottom [expr {$y0 + $wf + $clear + $depth * $pitch}]
    return [list $bottom [expr {$bottom + $contact}]]
}

# One diffusion of gates with its contacts, the diffusion from x0 y0 (nm).
# fingers: {device gate depth ?side?}, where depth counts the gate contact
# rows away from the diffusion on the gate side, or is "top" for a dummy whose
# gate is strapped to its neighbour strips on the other side. A finger's own
# side, below or above, takes the place of the row's. strips: the net of each
# strip, one more than the fingers. reach: the depth to which every gate's
# poly runs, so that each strap crosses the poly of every other gate net
# alike. widths: inner strip widths, wider than the rule's to set a pitch.
# Returns the strip centres, the gates {net x depth side} and the diffusion box.
proc agora::fingers {type wf l fingers strips x0 y0 side {reach 0} {widths {}}} {
    variable layers
    variable rows
    upvar #0 ::agora::fingers drawn
    namespace upvar ::agora::rule \
        contact contact diff_enclosure diff_enclosure contact_gate contact_gate \
        end_strip end_strip inner_strip inner_strip gate_extension gate_extension \
        poly_enclosure poly_enclosure metal1_column metal1_column \
        metal1_enclosure metal1_enclosure
    set layer [dict get $layers $type]
    set last [llength $fingers]
    if {[llength $strips] != $last + 1} {
        error "agora: $last fingers need [expr {$last + 1}] strips"
    }
    if {$widths eq ""} {
        set widths [lrepeat [expr {max($last - 1, 0)}] $inner_strip]
    }
    set other [expr {$side eq "below" ? "above" : "below"}]

    # strip and gate positions
    set x $x0
    set centres {}
    set lefts {}
    for {set i 0} {$i <= $last} {incr i} {
        if {$i == 0} {
            lappend centres [expr {$x + $diff_enclosure + $contact / 2}]
            set width $end_strip
        } elseif {$i == $last} {
            lappend centres [expr {$x + $contact_gate + $contact / 2}]
            set width $end_strip
        } else {
            set width [lindex $widths $i-1]
            lappend centres [expr {$x + $width / 2}]
        }
        incr x $width
        if {$i < $last} {
            lappend lefts $x
            incr x $l
        }
    }
    set x1 $x
    set y1 [expr {$y0 + $wf}]
    rect [dict get $layer diff] $x0 $y0 $x1 $y1

    # gates
    set gates {}
    set recorded {}
    set i 0
    foreach finger $fingers gate_left $lefts {
        lassign $finger device gate depth own
        set gate_right [expr {$gate_left + $l}]
        set centre [expr {$gate_left + $l / 2}]
        set half [expr {max($l / 2, $contact / 2 + $poly_enclosure)}]
        if {$depth eq "top"} {
            set far [expr {$own eq "" ? $other : $own}]
            lassign [gate_contact $far $y0 $wf 0] bottom top
        } else {
            set far [expr {$own eq "" ? $side : $own}]
            lassign [gate_contact $far $y0 $wf $depth] bottom top
            lappend gates [list $gate $centre $depth $far]
        }
        if {$far eq "below"} {
            set end [lindex [gate_contact below $y0 $wf [expr {$depth eq "top" ? 0 : max($depth, $reach)}]] 0]
            wire $gate poly $gate_left [expr {$end - $poly_enclosure}] $gate_right [expr {$y1 + $gate_extension}]
        } else {
            set end [lindex [gate_contact above $y0 $wf [expr {$depth eq "top" ? 0 : max($depth, $reach)}]] 1]
            wire $gate poly $gate_left [expr {$y0 - $gate_extension}] $gate_right [expr {$end + $poly_enclosure}]
        }
        rect poly [expr {$centre - $half}] [expr {$bottom - $poly_enclosure}] \
            [expr {$centre + $half}] [expr {$top + $poly_enclosure}]
        cut $gate pc [expr {$centre - $contact / 2}] $bottom [expr {$centre + $contact / 2}] $top
        if {$depth eq "top"} {
            set left [lindex $centres $i]
            set right [lindex $centres $i+1]
            wire $gate metal1 [expr {$left - $metal1_column / 2}] [expr {$bottom - $metal1_enclosure}] \
                [expr {$right + $metal1_column / 2}] [expr {$top + $metal1_enclosure}]
        }
        rect [dict get $layer fet] $gate_left $y0 $gate_right $y1
        set left_strip [lindex $strips $i]
        set right_strip [lindex $strips $i+1]
        lappend drawn [list $device $gate $left_strip $right_strip $wf $l $centre [expr {$y0 + $wf / 2}] \
            [list $x0 $y0 $x1 $y1]]
        lappend recorded [list $device $gate $left_strip $right_strip]
        incr i
    }
    lappend rows [dict create fingers $recorded strips $strips]

    # strip contacts
    foreach net $strips centre $centres {
        cut $net [dict get $layer contact] [expr {$centre - $contact / 2}] [expr {$y0 + $diff_enclosure}] \
            [expr {$centre + $contact / 2}] [expr {$y1 - $diff_enclosure}]
    }
    return [dict create strips $centres nets $strips gates $gates box [list $x0 $y0 $x1 $y1]]
}

# Metal1 straps of the gates of one finger row, one per depth, each from x1
# to x2. Returns the strap boxes by net.
proc agora::gate_straps {row side x1 x2} {
    lassign [dict get $row box] - y0 - y1
    set nets {}
    foreach gate [dict get $row gates] {
        lassign $gate net x depth
        if {[dict exists $nets $depth] && [dict get $nets $depth] ne $net} {
            error "agora: gate depth $depth joins [dict get $nets $depth] and $net"
        }
        dict set nets $depth $net
    }
    set boxes {}
    dict for {depth net} $nets {
        dict lappend boxes $net [strap $net $x1 $x2 [gate_contact $side $y0 [expr {$y1 - $y0}] $depth]]
    }
    return $boxes
}

# Single row of a device: gates strapped below, strips joined on Metal2
# buses above, nearest first.
proc agora::row {type wf l fingers strips buses} {
    namespace upvar ::agora::rule bus_start bus_start bus_pitch bus_pitch \
        nwell_enclosure nwell_enclosure
    set row [fingers $type $wf $l $fingers $strips 0 0 below]
    lassign [dict get $row box] x0 y0 x1 y1
    set xs [lmap gate [dict get $row gates] {lindex $gate 1}]
    if {[llength $xs]} {
        set straps [gate_straps $row below {*}[strap_span $xs]]
        dict for {net boxes} $straps {
            pin $net metal1 {*}[lindex $boxes 0]
        }
    }
    set levels {}
    set index 0
    foreach net $buses {
        dict set levels $net [expr {$y1 + $bus_start + $index * $bus_pitch}]
        incr index
    }
    buses_above $row $levels
    if {$type eq "pmos"} {
        set depths [llength [lsort -unique [lmap gate [dict get $row gates] {lindex $gate 2}]]]
        set bottom [expr {$y0 - $::agora::rule::poly_contact_activ - $depths * $::agora::rule::row_pitch}]
        rect nwell [expr {$x0 - $nwell_enclosure}] [expr {min($bottom, $y0 - $nwell_enclosure)}] \
            [expr {$x1 + $nwell_enclosure}] [expr {$y1 + $bus_start + [llength $buses] * $bus_pitch}]
    }
}
