# MATCHING OF A PAIR

# Distances and orientations are summed over the rows, so that rows placed as
# mirror images of each other balance.
proc agora::matching {manifest} {
    if {[catch {dict size $manifest}]} {
        error "agora::matching: the manifest is not a dict"
    }
    foreach key {devices rows} {
        if {![dict exists $manifest $key]} {
            error "agora::matching: the manifest has no $key"
        }
    }
    set terminals {}
    set dummies {}
    foreach device [dict get $manifest devices] {
        foreach key {name pins tags} {
            if {![dict exists $device $key]} {
                error "agora::matching: a device of the manifest has no $key"
            }
        }
        set name [dict get $device name]
        dict set terminals $name [dict get $device pins]
        if {"dummy" in [dict get $device tags]} {
            lappend dummies $name
        }
    }
    foreach side {A B} {
        if {![dict exists $terminals $side]} {
            error "agora::matching: the manifest has no device $side"
        }
    }
    set rows [dict get $manifest rows]
    if {[llength $rows] == 0} {
        error "agora::matching: the manifest has no row"
    }

    set problems {}
    set distances {}
    set orientations {}
    set index 0
    foreach row $rows {
        if {[catch {dict get $row fingers} fingers] || [catch {dict get $row strips} strips]} {
            error "agora::matching: row $index lacks its fingers or strips"
        }
        set count [llength $fingers]
        if {[llength $strips] != $count + 1} {
            error "agora::matching: row $index has $count fingers and [llength $strips] strips"
        }

        # fingers against strips and terminals
        set kinds {}
        set position 0
        foreach finger $fingers {
            if {[llength $finger] != 4} {
                error "agora::matching: cannot read finger $position of row $index: '$finger'"
            }
            lassign $finger device gate left right
            if {$left ne [lindex $strips $position] || $right ne [lindex $strips $position+1]} {
                error "agora::matching: finger $position of row $index lies on $left and $right,\
                    but the strips there are [lrange $strips $position $position+1]"
            }
            if {![dict exists $terminals $device]} {
                error "agora::matching: finger $position of row $index belongs to $device, which is no device of the manifest"
            }
            if {$device in $dummies} {
                lappend kinds dummy
            } else {
                lappend kinds device
            }
            if {$device in {A B}} {
                lassign [dict get $terminals $device] drain gate_net source
                if {$left eq $source && $right eq $drain} {
                    set orientation S-D
                } elseif {$left eq $drain && $right eq $source} {
                    set orientation D-S
                } else {
                    error "agora::matching: finger $position of row $index joins $left and $right, not the drain and source of $device"
                }
                dict incr orientations "$device $orientation"
                dict incr distances "$device [expr {min($position, $count - 1 - $position)}]"
            }
            incr position
        }

        # dummies at both ends
        set left_dummies [lsearch -not -exact $kinds dummy]
        set right_dummies [lsearch -not -exact [lreverse $kinds] dummy]
        if {$left_dummies < 0} {
            set left_dummies [set right_dummies $count]
        }
        if {$left_dummies != $right_dummies} {
            lappend problems "row $index: $left_dummies dummies at the left end, $right_dummies at the right end"
        }
        incr index
    }

    # distances from the row ends
    set reach [lsort -unique -integer [lmap key [dict keys $distances] {lindex $key 1}]]
    foreach distance $reach {
        set a [expr {[dict exists $distances "A $distance"] ? [dict get $distances "A $distance"] : 0}]
        set b [expr {[dict exists $distances "B $distance"] ? [dict get $distances "B $distance"] : 0}]
        if {$a != $b} {
            lappend problems "A has $a and B has $b fingers at $distance from the row ends"
        }
    }

    # source-drain orientation
    foreach orientation {S-D D-S} {
        set a [expr {[dict exists $orientations "A $orientation"] ? [dict get $orientations "A $orientation"] : 0}]
        set b [expr {[dict exists $orientations "B $orientation"] ? [dict get $orientations "B $orientation"] : 0}]
        if {$a != $b} {
            lappend problems "A has $a and B has $b fingers drawn $orientation"
        }
    }
    return $problems
}
