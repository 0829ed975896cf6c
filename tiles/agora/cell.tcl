# CELLS BUILT FROM VARIANTS

# Places a variant with its origin at x y (um) in the cell being edited.
proc agora::place {variant instance x y} {
    box values $x $y $x $y
    getcell $variant child 0 0
    identify $instance
    return [list $x $y]
}

# The pin {net layer x1 y1 x2 y2} (um) of a variant, from its manifest.
proc agora::variant_pin {variant pin} {
    variable outdir
    set manifest [read_manifest [file join $outdir $variant.manifest]]
    set found [lsearch -inline -index 0 [dict get $manifest pins] $pin]
    if {$found eq ""} {
        error "agora: $variant has no pin $pin"
    }
    return $found
}

# Labels a port of the top cell over a pin of a placed variant, on a pad of
# the pin's own layer, so the label has metal of the top cell under it.
proc agora::port_over {name variant pin offset} {
    lassign [variant_pin $variant $pin] net layer x1 y1 x2 y2
    lassign $offset dx dy
    box values [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    paint $layer
    label $name c $layer
    port make
}

proc agora::bbox {variant} {
    variable outdir
    return [dict get [read_manifest [file join $outdir $variant.manifest]] bbox]
}

proc agora::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# A box moved by the first two values of offset.
proc agora::shift {box offset} {
    lassign $box x1 y1 x2 y2
    lassign $offset dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Offsets {dx dy} that place variants left to right from x = left, gap um
# apart box to box, with every bottom at y = bottom.
proc agora::row_offsets {variants left bottom gap} {
    set result {}
    foreach variant $variants {
        lassign [bbox $variant] x1 y1 x2 y2
        set dx [format %.3f [expr {$left - $x1}]]
        lappend result [list $dx [format %.3f [expr {$bottom - $y1}]]]
        set left [expr {$x2 + $dx + $gap}]
    }
    return $result
}

proc agora::union {boxes} {
    lassign [lindex $boxes 0] left bottom right top
    foreach box [lrange $boxes 1 end] {
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Ring parameters from the schematic with the box the layout needs.
proc agora::ring_around {params box} {
    return [ring [dict merge $params [dict create box [lmap value $box {format %.3f $value}]]]]
}

proc agora::write_variants {path variants} {
    set channel [open $path w]
    dict for {instance variant} $variants {
        puts $channel [list $instance $variant]
    }
    close $channel
}

proc agora::begin_cell {name folder} {
    load $name -silent
    cellname filepath $name [file normalize $folder]
    snap internal
    units microns
    box values 0 0 0 0
}

proc agora::end_cell {name folder variants} {
    select top cell
    save
    write_variants [file join $folder $name.variants] $variants
}

# Runs a Metal2 pin of a placed variant sideways to x (um), the centre of a
# ring side, and drops it there on a via1.
proc agora::tie {variant pin offset x} {
    if {[catch {variant_pin $variant $pin} found] || [lindex $found 1] ne "metal2"} {
        error "agora: $variant has no Metal2 pin $pin"
    }
    lassign [shift [lrange $found 2 5] $offset] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$x < $x1} {
        box values [expr {$x - 0.15}] $y1 $x2 $y2
    } else {
        box values $x1 $y1 [expr {$x + 0.15}] $y2
    }
    paint metal2
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint via1
}

# CELLS AROUND A ROUTE
# These take the geometry of a horizontal route placed at the origin, as
# agora::route_geometry gives it (nm).

proc agora::microns_box {box} {
    return [lmap value $box {expr {$value / 1000.0}}]
}

# The signal of the route alone, as the route draws it, without its shields.
proc agora::bare_signal {geometry} {
    box values {*}[microns_box [dict get $geometry signal]]
    paint [dict get $::agora::rule::metals [dict get $geometry layer] type]
}

# An unshielded wire as wide and as long as the signal, on its layer, outside
# the upper shield at the least space beside it, labelled as the port name.
proc agora::aggressor {name geometry} {
    set layer [dict get $geometry layer]
    lassign [dict get $geometry signal] - y1 length y2
    set width [expr {$y2 - $y1}]
    set space [route_space $layer [list $width [dict get $geometry shield]] $length]
    set bottom [expr {[dict get $geometry total] + $space}]
    set type [dict get $::agora::rule::metals $layer type]
    box values 0 [um $bottom] [um $length] [um [expr {$bottom + $width}]]
    paint $type
    box values 0 [um $bottom] [um [expr {min($width, $length / 2)}]] [um [expr {$bottom + $width}]]
    label $name c $type
    port make
}

# Variants of a device that ends the signal on its gate and of the ring
# around it, made before the top cell is opened: load and ring by name, the
# offset of the load, its gate strap where it is placed, the ring's hole and
# its width.
proc agora::gate_load {geometry device_params ring_params} {
    set load [device $device_params]
    set gate [lrange [variant_pin $load G] 2 5]
    set offset [load_offset $load $gate $geometry]
    set inner [grow [shift [bbox $load] $offset] 0.25]
    set ring [ring_around $ring_params $inner]
    return [dict create load $load offset $offset gate [shift $gate $offset] inner $inner \
        ring $ring ring_width [dict get $ring_params width]]
}

# Offset of a device variant that ends the signal on its gate strap (box in
# the variant): 3 um right of the route's end, the strap at the signal's height.
proc agora::load_offset {device gate geometry} {
    lassign [microns_box [dict get $geometry signal]] - y1 end y2
    lassign $gate - gy1 - gy2
    lassign [bbox $device] x1
    set dy [expr {round((($y1 + $y2) - ($gy1 + $gy2)) / 2.0 * 200) / 200.0}]
    return [list [format %.3f [expr {$end + 3.0 - $x1}]] [format %.3f $dy]]
}

# Wiring of the load of agora::gate_load, placed inside its ring: the
# signal runs on Metal3 past the route's end, drops on Via2 before the ring
# and reaches the gate strap on Metal2 and Via1. Drain and source run out to
# the ring's sides, so the device is a gate capacitor to the ring's net.
# With shield, a Metal2 strap along the bottom of the plane below the route
# ties the shield to the ring as well.
proc agora::load_wiring {gate_load geometry shield} {
    set device [dict get $gate_load load]
    set offset [dict get $gate_load offset]
    set inner [dict get $gate_load inner]
    set ring_width [dict get $gate_load ring_width]
    if {[dict get $geometry layer] ne "metal3"} {
        error "agora: load_wiring joins a metal3 route, not [dict get $geometry layer]"
    }
    lassign [microns_box [dict get $geometry signal]] - y1 end y2
    set y [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $gate_load gate] gx1 - gx2
    set gate_x [expr {round(($gx1 + $gx2) / 2.0 * 200) / 200.0}]
    lassign $inner left bottom right
    set via_x [expr {$end + 0.6}]

    # signal to the gate
    box values $end $y1 [expr {$via_x + 0.15}] $y2
    paint metal3
    box values [expr {$via_x - 0.1}] [expr {$y - 0.1}] [expr {$via_x + 0.1}] [expr {$y + 0.1}]
    paint via2
    box values [expr {$via_x - 0.15}] [expr {$y - 0.15}] [expr {$gate_x + 0.15}] [expr {$y + 0.15}]
    paint metal2
    box values [expr {$gate_x - 0.1}] [expr {$y - 0.1}] [expr {$gate_x + 0.1}] [expr {$y + 0.1}]
    paint via1

    # drain and source to the ring
    set half [expr {$ring_width / 2.0}]
    tie $device S $offset [expr {$left - $half}]
    tie $device D $offset [expr {$right + $half}]

    # shield to the ring
    if {$shield} {
        lassign [microns_box [lindex [dict get $geometry planes] 0 1]] - plane_bottom
        if {$bottom - $ring_width > $plane_bottom} {
            error "agora: the ring's left side does not reach the bottom of the shield plane"
        }
        box values $end $plane_bottom [expr {$left - $half + 0.15}] [expr {$plane_bottom + 0.2}]
        paint metal2
        box values [expr {$left - $half - 0.1}] $plane_bottom [expr {$left - $half + 0.1}] [expr {$plane_bottom + 0.2}]
        paint via1
    }
}

# Runs the B line of every inner tie of a placed variant down on Metal3 to
# y (um), the centre of a ring side below it, and drops it there on Via2 and
# Via1, so that the ties reach the ring's net on metal.
proc agora::ties_down {variant offset y} {
    variable outdir
    set manifest [read_manifest [file join $outdir $variant.manifest]]
    if {![dict exists $manifest ties lines]} {
        error "agora: $variant records no inner ties"
    }
    foreach line [dict get $manifest ties lines] {
        lassign [shift $line $offset] x1 y1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$y1 < $y} {
            error "agora: a B line of $variant ends at $y1 um, below the ring side at $y um"
        }
        box values $x1 [expr {$y - 0.15}] $x2 $y1
        paint metal3
        box values [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        paint metal2
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        paint via2
        paint via1
    }
}
