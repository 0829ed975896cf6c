namespace eval agora::rule {
    variable tie_width 300            ;# a contact with Cnt.c on both sides
    variable tie_space 300            ;# device Activ to tie Activ, over Act.b, pSD.d and pSD.d1
    variable tie_distance 20000       ;# LU.a and LU.b
    variable ring_allowance 1000      ;# a ring drawn within this of the variant's box
    variable tie_contact_pitch 340    ;# Cnt.a and Cnt.b
    variable tie_finger_least 600     ;# room for the via stack of the B line in a row
    variable tie_pad 500              ;# Metal2 under the stack, over M2.d
    variable ties_most 8              ;# most ties that auto tries
    variable tie_model_error 200      ;# plan against drawing, shapes such as poly ends past the model's box
    variable psd_area 250000          ;# pSD.k, nm2
}

# TIE PLANS
#
# Inner ties are columns of taps that split every finger row at the same unit
# boundaries, chosen in pairs about the row centre (and the centre itself for
# an odd count), so that the half turn or mirror image of a structure keeps
# its ties. Boundary b lies between units b - 1 and b.

# Each device keeps its centroid when the ties shift it exactly as they shift
# the centre of the row, that is when its units have count / 2 ties to their
# left on average. groups: name -> unit positions, over every row.
proc agora::ties_balanced {groups boundaries} {
    set count [llength $boundaries]
    dict for {name positions} $groups {
        set left 0
        foreach position $positions {
            foreach boundary $boundaries {
                if {$boundary <= $position} {
                    incr left
                }
            }
        }
        if {2 * $left != $count * [llength $positions]} {
            return 0
        }
    }
    return 1
}

# Largest number of units between two ties or a tie and a row end.
proc agora::ties_piece {units boundaries} {
    set edges [concat 0 [lsort -integer $boundaries] $units]
    set most 0
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set most [expr {max($most, $right - $left)}]
    }
    return $most
}

# The symmetric set of count boundaries in a row of units that keeps every
# group's centroid, spread as evenly as the groups allow, or {} when there
# is none. Each pair of ties is sought within two units of its even place.
proc agora::ties_choose {units count groups} {
    if {$count == 0} {
        return {}
    }
    if {$count > $units - 1} {
        return {}
    }
    set centre {}
    if {$count % 2} {
        if {$units % 2} {
            return {}
        }
        set centre [expr {$units / 2}]
    }
    set options {}
    for {set j 1} {$j <= $count / 2} {incr j} {
        set even [expr {round($units * $j / double($count + 1))}]
        set near {}
        foreach step [expr {$count > 8 ? {0 -1 1} : {0 -1 1 -2 2}}] {
            set boundary [expr {$even + $step}]
            if {$boundary >= 1 && 2 * $boundary < $units} {
                lappend near $boundary
            }
        }
        lappend options $near
    }
    set best {}
    set best_piece {}
    foreach chosen [ties_combinations $options] {
        if {[llength [lsort -unique $chosen]] != [llength $chosen]} continue
        set boundaries $centre
        foreach boundary $chosen {
            lappend boundaries $boundary [expr {$units - $boundary}]
        }
        set boundaries [lsort -integer $boundaries]
        if {![ties_balanced $groups $boundaries]} continue
        set piece [ties_piece $units $boundaries]
        if {$best_piece eq "" || $piece < $best_piece} {
            set best $boundaries
            set best_piece $piece
        }
    }
    return $best
}

proc agora::ties_combinations {options} {
    if {![llength $options]} {
        return [list {}]
    }
    set result {}
    foreach rest [ties_combinations [lrange $options 1 end]] {
        foreach value [lindex $options 0] {
            lappend result [concat $value $rest]
        }
    }
    return $result
}

# Units of a row split at the boundaries, one list a piece.
proc agora::ties_split {units boundaries} {
    set pieces {}
    set start 0
    foreach boundary [concat [lsort -integer $boundaries] [llength $units]] {
        lappend pieces [lrange $units $start $boundary-1]
        set start $boundary
    }
    return $pieces
}

# DISTANCE TO A TIE
#
# The largest distance (nm) from a point of the active area to a tie, in a
# model that is safe on the long side: a piece of a row reaches only the tie
# columns beside it and a ring around the variant's box, which is taken to
# stand ring_allowance beyond the box. pieces: {x1 x2} of the pieces of a
# row, left to right, each with a tie column between it and the next, extra
# wider than the least; rows: {y1 y2} of each finger row; box: the
# variant's {x1 y1 x2 y2}.
proc agora::ties_distance {pieces rows box {extra 0}} {
    namespace upvar ::agora::rule ring_allowance allowance
    lassign [tie_gap $extra] - space
    lassign $box box_x1 box_y1 box_x2 box_y2
    set across 0
    set last [expr {[llength $pieces] - 1}]
    set index 0
    foreach piece $pieces {
        lassign $piece x1 x2
        set left [expr {$index == 0 ? $box_x1 - $allowance : $x1 - $space}]
        set right [expr {$index == $last ? $box_x2 + $allowance : $x2 + $space}]
        set x [expr {min(max(($left + $right) / 2.0, $x1), $x2)}]
        set across [expr {max($across, min($x - $left, $right - $x))}]
        incr index
    }
    set low [expr {$box_y1 - $allowance}]
    set high [expr {$box_y2 + $allowance}]
    set worst 0
    foreach row $rows {
        lassign $row y1 y2
        set y [expr {min(max(($low + $high) / 2.0, $y1), $y2)}]
        set up [expr {min($y - $low, $high - $y)}]
        set worst [expr {max($worst, min($across, $up))}]
    }
    return $worst
}

# Gap between two pieces of a row that a tie column takes, widened by
# extra, and the space from a piece to the tie's Activ.
proc agora::tie_gap {extra} {
    namespace upvar ::agora::rule tie_space space tie_width width
    return [list [expr {2 * $space + $width + $extra}] [expr {$space + $extra / 2}]]
}

# Pieces {x1 x2} of a row of units of equal pitch laid from x = 0, each
# piece adding ends of its own, and a tie gap, widened by extra, between
# pieces.
proc agora::ties_model {counts pitch ends {extra 0}} {
    set gap [lindex [tie_gap $extra] 0]
    set x 0
    set pieces {}
    foreach count $counts {
        set length [expr {$count * $pitch + $ends}]
        lappend pieces [list $x [expr {$x + $length}]]
        set x [expr {$x + $length + $gap}]
    }
    return $pieces
}

# The boundaries of a tie request, a given count or with auto the fewest
# ties that bring the model's distance within the rule, and that distance
# (nm). The plan keeps tie_model_error inside the rule, which is as far as
# the drawing may then differ from it. model: a command that takes the unit
# counts of the pieces and returns {pieces rows box ?extra?}.
proc agora::ties_plan {generator request units groups model} {
    namespace upvar ::agora::rule tie_distance tie_distance ties_most most tie_model_error model_error
    set limit [expr {$tie_distance - $model_error}]
    if {$request ne "auto"} {
        set boundaries {}
        if {$request > 0} {
            set boundaries [ties_choose $units $request $groups]
            if {![llength $boundaries]} {
                set hint [expr {$request % 2 && $units % 2 ? "; an odd count needs an even number of units" : ""}]
                fail $generator "parameter 'ties' = $request has no placement in a row of $units units that keeps\
                    the centroids$hint"
            }
        }
        return [dict create boundaries $boundaries distance [ties_planned $units $boundaries $model]]
    }
    for {set count 0} {$count < min($units, $most + 1)} {incr count} {
        set boundaries {}
        if {$count > 0} {
            set boundaries [ties_choose $units $count $groups]
            if {![llength $boundaries]} continue
        }
        set distance [ties_planned $units $boundaries $model]
        if {$distance <= $limit} {
            return [dict create boundaries $boundaries distance $distance]
        }
    }
    fail $generator "no placement of inner ties in a row of $units units brings every active point within\
        [um $tie_distance] um of a tie; use more rows or shorter fingers"
}

proc agora::ties_planned {units boundaries model} {
    set counts [lmap piece [ties_split [lrepeat $units u] $boundaries] {llength $piece}]
    return [ties_distance {*}[{*}$model $counts]]
}

# PIECES OF A ROW

# Fingers of piece index of count with the dummies on a tie's side named
# DUMT, those at the ends of the row staying DUM.
proc agora::tie_dummies {fingers index count} {
    set first [lsearch -not -exact -index 0 $fingers DUM]
    set last [expr {[llength $fingers] - 1 - [lsearch -not -exact -index 0 [lreverse $fingers] DUM]}]
    set result {}
    set position 0
    foreach finger $fingers {
        if {[lindex $finger 0] eq "DUM" && (($position < $first && $index > 0)
                || ($position > $last && $index < $count - 1))} {
            lset finger 0 DUMT
        }
        lappend result $finger
        incr position
    }
    return $result
}

# Draws the pieces {fingers strips widths} of one finger row from x0, a tie
# gap apart (widened by extra), and returns what agora::fingers returns for
# one, over all the pieces, with the x spans {x1 x2} of the tie columns
# between them.
proc agora::finger_pieces {type wf l pieces x0 y0 side {reach 0} {extra 0}} {
    namespace upvar ::agora::rule tie_width width
    lassign [tie_gap $extra] gap space
    set result [dict create strips {} nets {} gates {} ties {}]
    set x $x0
    set boxes {}
    foreach piece $pieces {
        lassign $piece fingers strips widths
        set row [fingers $type $wf $l $fingers $strips $x $y0 $side $reach $widths]
        foreach key {strips nets gates} {
            dict lappend result $key {*}[dict get $row $key]
        }
        set box [dict get $row box]
        lappend boxes $box
        set x [expr {[lindex $box 2] + $gap}]
        if {[llength $boxes] < [llength $pieces]} {
            set tie_x [expr {[lindex $box 2] + $space}]
            dict lappend result ties [list $tie_x [expr {$tie_x + $width}]]
        }
    }
    dict set result box [union $boxes]
    dict set result pieces [lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]
    return $result
}

# DRAWN TIES

# A tie column from y1 to y2 at the span x1 x2: taps with a column of
# contacts under Metal1, and a via stack to the Metal3 B line at each of the
# heights given. Returns the tie's Activ box.
proc agora::tie_column {type x1 y1 x2 y2 stacks} {
    namespace upvar ::agora::rule contact contact diff_enclosure enclosure \
        tie_contact_pitch pitch metal1_enclosure m1_enclosure tie_pad pad bus bus \
        psd_area psd_area psd_over_tap psd_over metal1_least_length m1_least
    if {$type eq "nmos"} {
        set diff hvpsd
        set tap hvpsc
    } else {
        set diff hvnsd
        set tap hvnsc
    }

    # A tie one short row tall grows past the row, so that the pSD that
    # Magic writes around the tap keeps the area of pSD.k.
    set wide [expr {$x2 - $x1 + 2 * $psd_over}]
    set least [expr {($psd_area + $wide - 1) / $wide - 2 * $psd_over}]
    lassign [least_span $y1 $y2 $least] y1 y2
    rect $diff $x1 $y1 $x2 $y2
    set centre [expr {($x1 + $x2) / 2}]
    set room [expr {$y2 - $y1 - 2 * $enclosure - $contact}]
    set count [expr {$room / $pitch + 1}]
    set first [expr {$y1 + $enclosure + ($room - ($count - 1) * $pitch) / 2 / 5 * 5}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + $i * $pitch}]
        cut B $tap [expr {$centre - $contact / 2}] $y [expr {$centre + $contact / 2}] [expr {$y + $contact}]
    }
    set last [expr {$first + ($count - 1) * $pitch + $contact}]

    # a lone contact gets the Metal1 of M1.d and the endcap of V1.c1
    column B $centre {*}[least_span [expr {$first - $m1_enclosure}] [expr {$last + $m1_enclosure}] $m1_least]
    foreach y $stacks {
        via1 B $centre $y
        wire B metal2 [expr {$centre - $pad / 2}] [expr {$y - $bus / 2}] [expr {$centre + $pad / 2}] [expr {$y + $bus / 2}]
        via2 B $centre $y
    }
    return [list $x1 $y1 $x2 $y2]
}

# Tie columns over the spans xs, one tie for each extent {y1 y2 stacks} of
# rows it crosses, their B lines on Metal3 from bottom to top, and the B pin
# on the first line. Returns the boxes and lines for the manifest.
proc agora::tie_columns {type xs extents bottom top} {
    namespace upvar ::agora::rule track track
    set boxes {}
    set lines {}
    foreach span $xs {
        lassign $span x1 x2
        foreach extent $extents {
            lassign $extent low high stacks
            lappend boxes [tie_column $type $x1 $low $x2 $high $stacks]
        }
        set centre [expr {($x1 + $x2) / 2}]
        set line [list [expr {$centre - $track / 2}] $bottom [expr {$centre + $track / 2}] $top]
        wire B metal3 {*}$line
        lappend lines $line
    }
    if {[llength $lines]} {
        pin B metal3 {*}[lindex $lines 0]
    }
    return [dict create boxes [lmap box $boxes {lmap value $box {um $value}}] \
        lines [lmap box $lines {lmap value $box {um $value}}]]
}

# Tie record of a drawn variant: count, boundaries, boxes, B lines, and the
# model's distance from the drawn pieces, rows and box, which must agree
# with the plan within tie_model_error. A larger difference is a fault of
# the plan's model.
proc agora::ties_record {plan record pieces rows box {extra 0}} {
    set distance [ties_distance $pieces $rows $box $extra]
    set planned [dict get $plan distance]
    if {abs($distance - $planned) > $::agora::rule::tie_model_error} {
        error "agora: the tie plan gave [um [expr {round($planned)}]] um to a tie and the drawing\
            [um [expr {round($distance)}]] um"
    }
    set boundaries [dict get $plan boundaries]
    return [dict merge [dict create count [llength $boundaries] boundaries $boundaries \
        distance [um [expr {round($distance)}]] planned [um [expr {round($planned)}]]] $record]
}
