namespace eval agora {}

# SHAPE OF A MIM UNIT ARRAY
#
# Read by the generator and by expand.tcl, so that the schematic and the
# layout count the same dummies and the same groups in a column.

# Rows and columns for a number of units: the most rows up to the square
# root that divide it, so that every position of the array holds a unit.
proc agora::mim_shape {units} {
    set rows [expr {int(sqrt($units))}]
    while {$units % $rows} {
        incr rows -1
    }
    return [list $rows [expr {$units / $rows}]]
}

# Dummy units of the rings around the array.
proc agora::mim_dummies {units rings} {
    lassign [mim_shape $units] rows columns
    return [expr {($rows + 2 * $rings) * ($columns + 2 * $rings) - $units}]
}

# Group sizes from "256,128,1" or a Tcl list. Returns an error text, or the list.
proc agora::mim_groups {text} {
    if {[string first , $text] >= 0} {
        set items [lmap item [split $text ,] {string trim $item}]
    } elseif {[catch {llength $text}]} {
        return [list error "'$text' is not a list"]
    } else {
        set items $text
    }
    if {[llength $items] == 0} {
        return [list error "is empty"]
    }
    foreach item $items {
        if {$item eq ""} {
            return [list error "holds an empty group in '$text'"]
        }
        if {![regexp {^[1-9][0-9]*$} $item]} {
            return [list error "holds '$item', which is not a whole number of units above 0"]
        }
    }
    return [list ok $items]
}

proc agora::range {first last} {
    set result {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend result $i
    }
    return $result
}

# PLACEMENT
#
# Groups large enough take whole pairs of columns, mirrored about the centre
# and interleaved outwards. The rest fill the centre columns in pairs of
# positions that are point images of each other, so every group's centroid is
# the centre. Groups of odd size share a pair with another odd group, nearest
# the centre first, so the 1-unit groups sit next to it. The other pairs are
# dealt out row by row, so that each group spreads over the centre columns.

# Indexes 0.. of needs, interleaved so that each comes up evenly.
proc agora::interleave {needs} {
    set total [tcl::mathop::+ 0 {*}$needs]
    set given [lrepeat [llength $needs] 0]
    set result {}
    for {set step 1} {$step <= $total} {incr step} {
        set best -1
        set best_lead 0
        foreach need $needs done $given index [range 0 [expr {[llength $needs] - 1}]] {
            if {$done >= $need} continue
            set lead [expr {$need * $step - $done * $total}]
            if {$best < 0 || $lead > $best_lead} {
                set best $index
                set best_lead $lead
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lappend result $best
    }
    return $result
}

# A dict from "row column" to the group index (1..) of that position.
proc agora::mim_place {groups rows columns} {
    set pair [expr {2 * $rows}]
    set whole [lmap n $groups {expr {$n / $pair}}]
    set rest [lmap n $groups {expr {$n % $pair}}]
    set pairs [tcl::mathop::+ {*}$whole]
    set map {}

    # whole column pairs, inner to outer
    set step 0
    foreach index [interleave $whole] {
        incr step
        set left [expr {$pairs - $step}]
        set right [expr {$columns - 1 - $pairs + $step}]
        for {set row 0} {$row < $rows} {incr row} {
            dict set map "$row $left" [expr {$index + 1}]
            dict set map "$row $right" [expr {$index + 1}]
        }
    }

    # centre columns, nearest positions first
    set positions {}
    for {set column $pairs} {$column < $columns - $pairs} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set dx [expr {2 * $column - ($columns - 1)}]
            set dy [expr {2 * $row - ($rows - 1)}]
            lappend positions [list [expr {$dx * $dx + $dy * $dy}] $row $column]
        }
    }
    set orbits {}
    set taken {}
    foreach position [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $positions]]] {
        lassign $position - row column
        if {[dict exists $taken "$row $column"]} continue
        set image [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
        dict set taken "$row $column" 1
        dict set taken $image 1
        if {$image eq [list $row $column]} {
            lappend orbits [list [list $row $column]]
        } else {
            lappend orbits [list [list $row $column] $image]
        }
    }

    # odd groups, smallest first, one unit each on the nearest orbits
    set odd {}
    foreach n $rest size $groups index [range 0 [expr {[llength $rest] - 1}]] {
        if {$n % 2} {
            lappend odd [list $size $index]
        }
    }
    set odd [lmap item [lsort -integer -index 0 $odd] {lindex $item 1}]
    set next 0
    while {[llength $odd]} {
        set orbit [lindex $orbits $next]
        incr next
        foreach position $orbit {
            set index [lindex $odd 0]
            set odd [lrange $odd 1 end]
            dict set map $position [expr {$index + 1}]
            lset rest $index [expr {[lindex $rest $index] - 1}]
        }
    }

    # even rests, pairs interleaved along the rows of the left half
    set orbits [lmap orbit [lrange $orbits $next end] {
        lsort -integer -index 1 [lsort -integer -index 0 $orbit]
    }]
    set orbits [lsort -integer -index {0 0} [lsort -integer -index {0 1} $orbits]]
    foreach index [interleave [lmap n $rest {expr {$n / 2}}]] orbit $orbits {
        foreach position $orbit {
            dict set map $position [expr {$index + 1}]
        }
    }
    return $map
}

# Why the placement misses the centroid its groups are promised, or "". An
# odd group of three or more units must lie within half a pitch of the centre
# and a group of one unit next to it. Offsets are counted in half pitches.
proc agora::mim_centring {groups map rows columns} {
    foreach size $groups index [range 1 [llength $groups]] {
        if {$size % 2 == 0} continue
        set sum_x 0
        set sum_y 0
        set far 0
        dict for {position group} $map {
            if {$group != $index} continue
            lassign $position row column
            set dx [expr {2 * $column - $columns + 1}]
            set dy [expr {2 * $row - $rows + 1}]
            incr sum_x $dx
            incr sum_y $dy
            if {abs($dx) > 2 || abs($dy) > 2} {
                set far 1
            }
        }
        if {$size == 1} {
            if {$far} {
                return "holds more groups of one unit than there are positions next to the centre"
            }
        } elseif {abs($sum_x) > $size || abs($sum_y) > $size} {
            return "leaves the centroid of group $index, of $size units, more than half a pitch from the centre"
        }
    }
    return ""
}

# Most groups in one column, each needing a Metal3 track under the plates.
proc agora::mim_slots {map columns} {
    set most 0
    for {set column 0} {$column < $columns} {incr column} {
        set here {}
        dict for {position group} $map {
            if {[lindex $position 1] == $column} {
                dict set here $group 1
            }
        }
        set most [expr {max($most, [dict size $here])}]
    }
    return $most
}
