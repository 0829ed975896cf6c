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

# MATCHING OF A MIRROR

# Branches whose centroid lies further from the row centre than their unit
# count allows, from the centroids of the mirror units (um) and the unit
# pitch of the manifest.
proc agora::mirror_matching {manifest} {
    if {[catch {dict size $manifest}]} {
        error "agora::mirror_matching: the manifest is not a dict"
    }
    foreach key {params centroids pitch} {
        if {![dict exists $manifest $key]} {
            error "agora::mirror_matching: the manifest has no $key"
        }
    }
    set params [dict get $manifest params]
    if {[catch {dict get $params ratio} ratio]} {
        error "agora::mirror_matching: the manifest gives no ratio"
    }
    if {[catch {mirror_ratio $ratio} counts]} {
        error "agora::mirror_matching: cannot read the ratio: $counts"
    }
    set pitch [dict get $manifest pitch]
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "agora::mirror_matching: cannot read the pitch '$pitch'"
    }
    set centroids [dict get $manifest centroids]
    if {[catch {dict size $centroids}]} {
        error "agora::mirror_matching: the centroids are not a dict"
    }

    # unit centroids by branch
    set xs {}
    set branch 0
    foreach count $counts {
        for {set unit 1} {$unit <= $count} {incr unit} {
            set name M${branch}_$unit
            if {![dict exists $centroids $name]} {
                error "agora::mirror_matching: the manifest has no centroid of $name"
            }
            set x [lindex [dict get $centroids $name] 0]
            if {![string is double -strict $x]} {
                error "agora::mirror_matching: cannot read the centroid of $name: '[dict get $centroids $name]'"
            }
            dict lappend xs $branch $x
        }
        incr branch
    }
    foreach name [dict keys $centroids] {
        if {[regexp {^M([0-9]+)_([0-9]+)$} $name -> branch unit]
                && ($branch >= [llength $counts] || $unit < 1 || $unit > [lindex $counts $branch])} {
            error "agora::mirror_matching: $name is no unit of the ratio [join $counts ,]"
        }
    }

    # offsets in finger pitches, half the unit pitch
    set centre [mean [concat {*}[dict values $xs]]]
    set offsets {}
    dict for {branch values} $xs {
        dict set offsets $branch [expr {([mean $values] - $centre) / ($pitch / 2.0)}]
    }
    return [mirror_offset_problems $counts $offsets]
}

# The least offset of a branch is 0 for an even count. An odd branch of k
# units can reach 0 on a row of odd length and 1/k finger pitch on an even
# one, where every position is an odd number of finger pitches from the
# centre. Branches of one unit take the positions nearest the centre in turn,
# 0, 2, 2, 4 ... on an odd row and 1, 1, 3, 3 ... on an even one. Where the
# single units cannot balance each other (1,1,3 is the smallest such ratio),
# not every branch can have its least offset, and every placement fails.
proc agora::mirror_offset_problems {counts offsets} {
    set total [tcl::mathop::+ {*}$counts]
    set odd_row [expr {$total % 2}]
    set least {}
    set singles {}
    set branch 0
    foreach count $counts {
        if {![dict exists $offsets $branch]} {
            error "agora::mirror_offset_problems: no offset for branch $branch"
        }
        if {$count == 1} {
            lappend singles [list [expr {abs([dict get $offsets $branch])}] $branch]
        } elseif {$count % 2 == 0 || $odd_row} {
            dict set least $branch 0
        } else {
            dict set least $branch [expr {1.0 / $count}]
        }
        incr branch
    }
    set rank 0
    foreach single [lsort -real -index 0 [lsort -integer -index 1 $singles]] {
        set distance [expr {$odd_row ? 2 * (($rank + 1) / 2) : 2 * ($rank / 2) + 1}]
        dict set least [lindex $single 1] $distance
        incr rank
    }

    set problems {}
    set branch 0
    foreach count $counts {
        set offset [dict get $offsets $branch]
        set bound [dict get $least $branch]
        if {abs($offset) > $bound + 1e-3} {
            set units [expr {$count == 1 ? "1 unit" : "$count units"}]
            lappend problems [format "branch %d (%s) sits %+.4f finger pitches off the row centre, where the least is %.4g" \
                $branch $units $offset $bound]
        }
        incr branch
    }
    return $problems
}
