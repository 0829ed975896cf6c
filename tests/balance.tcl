# WIRING OF A AGAINST B
# Sourced by the Magic test files that draw pairs.

proc swap {net} {
    string map {GA GB GB GA DA DB DB DA} $net
}

# value under a key, or the default where the key is absent
proc lookup {values key {default {}}} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

# length and cuts per layer
proc wiring_problems {nets a b} {
    set problems {}
    foreach field {length cuts} {
        set values_a [dict get $nets $a $field]
        set values_b [dict get $nets $b $field]
        foreach layer [lsort -unique [concat [dict keys $values_a] [dict keys $values_b]]] {
            set value_a [lookup $values_a $layer 0]
            set value_b [lookup $values_b $layer 0]
            if {abs($value_a - $value_b) > 1e-6} {
                lappend problems "$a has $field $value_a on $layer and $b $value_b"
            }
        }
    }
    return $problems
}

# crossings of every other net, with A and B swapped on the side of b
proc crossing_problems {crossings a b} {
    set problems {}
    set over_a [lookup $crossings $a]
    set over_b [lookup $crossings $b]
    set others [concat [dict keys $over_a] [lmap net [dict keys $over_b] {swap $net}]]
    foreach other [lsort -unique $others] {
        set count_a [lookup $over_a $other 0]
        set twin [swap $other]
        set count_b [lookup $over_b $twin 0]
        if {$count_a != $count_b} {
            lappend problems "$a crosses $other $count_a times and $b crosses $twin $count_b times"
        }
    }
    return $problems
}

# facing runs by "other layer space", the other net swapped on the side of b
proc facing_problems {facing a b} {
    set problems {}
    set runs_a [lookup $facing $a]
    set runs_b [lookup $facing $b]
    set sides [concat [dict keys $runs_a] \
        [lmap side [dict keys $runs_b] {lreplace $side 0 0 [swap [lindex $side 0]]}]]
    foreach side [lsort -unique $sides] {
        lassign $side other layer space
        set twin [list [swap $other] $layer $space]
        set run_a [lookup $runs_a $side 0]
        set run_b [lookup $runs_b $twin 0]
        if {abs($run_a - $run_b) > 1e-6} {
            lappend problems [format "%s faces %s on %s at %s um over %.3f um and %s faces %s over %.3f um" \
                $a $other $layer $space $run_a $b [lindex $twin 0] $run_b]
        }
    }
    return $problems
}

# overlap areas by other net and "layer other_layer", swapped as above
proc overlap_problems {overlaps a b} {
    set problems {}
    set by_a [lookup $overlaps $a]
    set by_b [lookup $overlaps $b]
    set others [concat [dict keys $by_a] [lmap net [dict keys $by_b] {swap $net}]]
    foreach other [lsort -unique $others] {
        set twin [swap $other]
        set areas_a [lookup $by_a $other]
        set areas_b [lookup $by_b $twin]
        foreach layers [lsort -unique [concat [dict keys $areas_a] [dict keys $areas_b]]] {
            lassign $layers layer other_layer
            set area_a [lookup $areas_a $layers 0]
            set area_b [lookup $areas_b $layers 0]
            if {abs($area_a - $area_b) > 1e-6} {
                lappend problems [format "%s on %s overlaps %s on %s by %.6f um2 and %s overlaps %s by %.6f um2" \
                    $a $layer $other $other_layer $area_a $b $twin $area_b]
            }
        }
    }
    return $problems
}

# GA against GB and DA against DB: length and cuts per layer, and the
# crossings, facing runs and overlaps of every other net with the roles
# of A and B swapped
proc balance_problems {summary} {
    set problems {}
    foreach key {facing overlaps} {
        if {![dict exists $summary $key]} {
            lappend problems "the summary has no $key"
        }
    }
    set nets [dict get $summary nets]
    set crossings [dict get $summary crossings]
    set facing [lookup $summary facing]
    set overlaps [lookup $summary overlaps]
    foreach {a b} {GA GB DA DB} {
        foreach net [list $a $b] {
            if {![dict exists $nets $net]} {
                lappend problems "no net $net"
            }
        }
        if {![dict exists $nets $a] || ![dict exists $nets $b]} continue
        lappend problems {*}[wiring_problems $nets $a $b] {*}[crossing_problems $crossings $a $b] \
            {*}[facing_problems $facing $a $b] {*}[overlap_problems $overlaps $a $b]
    }
    return $problems
}
