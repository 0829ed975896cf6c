# VIEWS OF A VARIANT
#
# The subcircuit is written from the fingers that were painted, grouped by
# device, so it records what the layout holds rather than what was asked for.

proc agora::spice_number {nm} {
    return "[plain_number [expr {$nm / 1000.0}]]u"
}

# devices: list of {name model d g s b tags}, the terminals each device is meant to have.
# The extent of a device is the box of the diffusions its fingers sit on.
proc agora::collect {generator devices} {
    variable fingers
    set result {}
    foreach device $devices {
        lassign $device name model d g s b tags
        set count 0
        set width 0
        set length {}
        set diffusions {}
        foreach finger $fingers {
            lassign $finger owner gate left right wf l - - diffusion
            if {$owner ne $name} continue
            if {$gate ne $g || [lsort [list $left $right]] ne [lsort [list $d $s]]} {
                error "agora::$generator: a finger of $name joins $gate, $left and $right, not $g, $d and $s"
            }
            if {$length ne "" && $length != $l} {
                error "agora::$generator: fingers of $name differ in length"
            }
            set length $l
            incr count
            incr width $wf
            lappend diffusions $diffusion
        }
        if {$count == 0} {
            error "agora::$generator: device $name has no finger"
        }
        lappend result [dict create name $name model $model pins [list $d $g $s $b] \
            w $width l $length ng $count extent [union $diffusions] tags $tags]
    }
    set owners [lsort -unique [lmap finger $fingers {lindex $finger 0}]]
    foreach owner $owners {
        if {$owner ni [lmap device $devices {lindex $device 0}]} {
            error "agora::$generator: fingers of $owner belong to no device"
        }
    }
    return $result
}

proc agora::spice_text {name ports devices} {
    set lines [list ".subckt $name [join $ports]"]
    foreach device $devices {
        set line [format "X%s %s %s w=%s l=%s" \
            [dict get $device name] [join [dict get $device pins]] [dict get $device model] \
            [spice_number [dict get $device w]] [spice_number [dict get $device l]]]
        if {[dict exists $device ng]} {
            append line [format " ng=%d" [dict get $device ng]]
        }
        lappend lines $line
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# extra: more keys for the manifest, such as the placement of an array.
proc agora::write_views {name generator params ports devices bbox {extra {}}} {
    variable outdir
    variable pins
    variable rows
    set channel [open [file join $outdir $name.spice] w]
    puts -nonewline $channel [spice_text $name $ports $devices]
    close $channel

    set manifest [dict create cell $name generator $generator params $params \
        ports $ports bbox $bbox \
        pins [lmap pin $pins {
            lassign $pin net layer x1 y1 x2 y2
            list $net $layer [um $x1] [um $y1] [um $x2] [um $y2]
        }] \
        devices [lmap device $devices {
            set record [dict create name [dict get $device name] model [dict get $device model] \
                pins [dict get $device pins] w [um [dict get $device w]] l [um [dict get $device l]]]
            if {[dict exists $device ng]} {
                dict set record ng [dict get $device ng]
            }
            if {[dict exists $device extent]} {
                dict set record extent [lmap value [dict get $device extent] {um $value}]
            }
            dict set record tags [dict get $device tags]
        }] \
        rows $rows]
    set manifest [dict merge $manifest $extra]
    set channel [open [file join $outdir $name.manifest] w]
    dict for {key value} $manifest {
        puts $channel [list $key $value]
    }
    close $channel
    return $manifest
}

# instance -> variant of a cell's .variants file, in the order of the file
proc agora::read_variants {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set variants {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "cannot read the line '$line' of $path"
        }
        lassign $line instance variant
        if {[dict exists $variants $instance]} {
            error "$path names $instance twice"
        }
        dict set variants $instance $variant
    }
    if {[dict size $variants] == 0} {
        error "$path names no variant"
    }
    return $variants
}

proc agora::read_manifest {path} {
    if {[catch {open $path} channel]} {
        error "agora: cannot read the manifest $path"
    }
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "agora: $path is not a manifest"
    }
    foreach key {cell generator params ports bbox pins devices rows} {
        if {![dict exists $text $key]} {
            error "agora: $path has no $key"
        }
    }
    return $text
}

# MANIFEST FIGURES OF ROUTED CELLS

proc agora::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Mean {x y} of a list of points.
proc agora::mean_point {points} {
    return [list [mean [lmap point $points {lindex $point 0}]] [mean [lmap point $points {lindex $point 1}]]]
}

# Centroid {x y} (um) of each device, from the centres of its painted fingers.
proc agora::centroids {} {
    variable fingers
    set sums {}
    foreach finger $fingers {
        lassign $finger owner - - - - - x y
        dict lappend sums $owner [list $x $y]
    }
    set result {}
    dict for {owner points} $sums {
        lassign [mean_point $points] x y
        dict set result $owner [list [format %.4f [expr {$x / 1000.0}]] [format %.4f [expr {$y / 1000.0}]]]
    }
    return [dict create centroids $result]
}

proc agora::overlap {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [expr {$x1 < $u2 && $u1 < $x2 && $y1 < $v2 && $v1 < $y2}]
}

# LEAST SPACES OF ROUTED LAYERS (nm)
# Metal1 takes metal1_space (M1.b) of mirror.tcl.

namespace eval agora::rule {
    variable poly_space 180           ;# Gat.b
    variable metal_space 210          ;# Mn.b, Metal2 to Metal5
}

proc agora::least_space {layer} {
    namespace upvar ::agora::rule poly_space poly metal1_space metal1 metal_space metal
    switch -- $layer {
        poly {return $poly}
        metal1 {return $metal1}
        metal2 - metal3 - metal4 - metal5 {return $metal}
    }
    error "agora: no least space for $layer, so the edges that face each other on it cannot be measured"
}

# NET SUMMARY

# Wire length (um) by layer and the contacts and vias of each net.
proc agora::net_lengths {} {
    variable wires
    variable cuts
    set lengths {}
    foreach shape $wires {
        lassign $shape net layer x1 y1 x2 y2
        dict incr lengths "$net $layer" [expr {max($x2 - $x1, $y2 - $y1)}]
    }
    set counts {}
    foreach shape $cuts {
        lassign $shape net layer
        dict incr counts "$net $layer"
    }
    set nets {}
    foreach net [lsort -unique [lmap shape [concat $wires $cuts] {lindex $shape 0}]] {
        dict set nets $net [dict create length {} cuts {}]
    }
    dict for {key length} $lengths {
        lassign $key net layer
        dict set nets $net length $layer [um $length]
    }
    dict for {key count} $counts {
        lassign $key net layer
        dict set nets $net cuts $layer $count
    }
    return $nets
}

# Wire length (um) by layer, contacts and vias of each net, and for every
# pair of shapes of two nets: on one layer the run of the edges that face
# each other within three least spaces (facing, um by "other layer space"),
# on two layers the crossing and its area (overlaps, um2 by other net and
# "layer other_layer"). Shapes of two nets that touch on one layer are a
# short, and stop the drawing.
proc agora::net_summary {} {
    variable wires
    set windows {}
    foreach layer [lsort -unique [lmap shape $wires {lindex $shape 1}]] {
        dict set windows $layer [expr {3 * [least_space $layer]}]
    }

    # wires only, every cut lies inside wires of its own net
    set crossings {}
    set runs {}
    set areas {}
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] net layer x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other other_layer u1 v1 u2 v2
            if {$other eq $net} continue

            # two layers: crossing and its area
            if {$layer ne $other_layer} {
                if {$x1 < $u2 && $u1 < $x2 && $y1 < $v2 && $v1 < $y2} {
                    dict incr crossings "$net $other"
                    dict incr crossings "$other $net"
                    set area [expr {(min($x2, $u2) - max($x1, $u1)) * (min($y2, $v2) - max($y1, $v1))}]
                    dict incr areas [list $net $other [list $layer $other_layer]] $area
                    dict incr areas [list $other $net [list $other_layer $layer]] $area
                }
                continue
            }

            # one layer: short, or facing along one axis
            set gap_x [expr {$u1 - $x2 > $x1 - $u2 ? $u1 - $x2 : $x1 - $u2}]
            set gap_y [expr {$v1 - $y2 > $y1 - $v2 ? $v1 - $y2 : $y1 - $v2}]
            if {$gap_x < 1 && $gap_y < 1} {
                error "agora: $net and $other touch on $layer at [lmap value [list $x1 $y1 $x2 $y2] {um $value}]"
            }
            set window [dict get $windows $layer]
            if {$gap_x > 0 && $gap_x <= $window && $gap_y < 0} {
                set space $gap_x
                set run [expr {min($y2, $v2) - max($y1, $v1)}]
            } elseif {$gap_y > 0 && $gap_y <= $window && $gap_x < 0} {
                set space $gap_y
                set run [expr {min($x2, $u2) - max($x1, $u1)}]
            } else {
                continue
            }
            dict incr runs [list $net [list $other $layer [um $space]]] $run
            dict incr runs [list $other [list $net $layer [um $space]]] $run
        }
    }

    set by_net {}
    dict for {key count} $crossings {
        lassign $key net other
        dict set by_net $net $other $count
    }
    set facing {}
    foreach key [lsort [dict keys $runs]] {
        lassign $key net side
        dict set facing $net $side [um [dict get $runs $key]]
    }
    set overlaps {}
    foreach key [lsort [dict keys $areas]] {
        lassign $key net other layers
        dict set overlaps $net $other $layers [format %.6f [expr {[dict get $areas $key] / 1e6}]]
    }
    return [dict create nets [net_lengths] crossings $by_net facing $facing overlaps $overlaps]
}
