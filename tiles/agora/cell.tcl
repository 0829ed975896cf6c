# CELLS BUILT FROM VARIANTS

# Reads the agora instances of an xschem schematic: a dict from instance name
# to {symbol attributes}. Attributes are plain key=value words.
proc agora::schematic_instances {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach {match symbol body} [regexp -all -inline {(?n)^C \{([^\}]*agora_[a-z]+\.sym)\} [-0-9. ]+\{([^\}]*)\}} $text] {
        set attributes {}
        foreach word [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Za-z_]+)=([^\s"]+)$} $word -> key value]} {
                error "agora: cannot read '$word' of $symbol in $path"
            }
            dict set attributes $key $value
        }
        if {![dict exists $attributes name]} {
            error "agora: an instance of $symbol in $path has no name"
        }
        set name [dict get $attributes name]
        dict unset attributes name
        dict set result $name [list [file rootname [file tail $symbol]] $attributes]
    }
    if {[dict size $result] == 0} {
        error "agora: $path holds no agora instance"
    }
    return $result
}

# The generator parameters of one instance, as the schematic gives them.
proc agora::instance_params {path instance symbol} {
    set instances [schematic_instances $path]
    if {![dict exists $instances $instance]} {
        error "agora: $path has no instance $instance"
    }
    lassign [dict get $instances $instance] found params
    if {$found ne $symbol} {
        error "agora: $instance in $path is $found, not $symbol"
    }
    return $params
}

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
