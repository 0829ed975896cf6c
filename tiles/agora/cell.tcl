# CELLS BUILT FROM VARIANTS

# Places a variant with its origin at x y (um) in the cell being edited.
proc agora::place {variant instance x y} {
    box values $x $y $x $y
    getcell $variant child 0 0
    identify $instance
    return [list $x $y]
}

# Labels a port of the top cell over a pin of a placed variant, on a pad of
# the pin's own layer, so the label has metal of the top cell under it.
proc agora::port_over {name variant pin offset} {
    variable outdir
    set manifest [read_manifest [file join $outdir $variant.manifest]]
    set found [lsearch -inline -index 0 [dict get $manifest pins] $pin]
    if {$found eq ""} {
        error "agora: $variant has no pin $pin"
    }
    lassign $found net layer x1 y1 x2 y2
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
    variable outdir
    set manifest [read_manifest [file join $outdir $variant.manifest]]
    set found [lsearch -inline -index 0 [dict get $manifest pins] $pin]
    if {$found eq "" || [lindex $found 1] ne "metal2"} {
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
