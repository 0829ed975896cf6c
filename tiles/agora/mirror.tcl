namespace eval agora::rule {
    variable island_space 210         ;# Act.b between cascode islands
    variable metal1_space 180         ;# M1.b
}

# INTERLEAVE
#
# Branch of each unit position along the row, for unit counts per branch.
# Mirrored pairs of positions go to one branch each, so a branch of even
# count sits on the row centre. The odd units take the centre position (the
# smallest odd branch) and then the innermost pairs, split between two odd
# branches. The other pairs go out from the centre in turn to the branch
# furthest behind its share. Twins, two branches of equal count, then split
# all their pairs between them, so that each is the mirror image of the other
# and their drain buses span the same width over the same nets. Last, two odd
# branches that are still off the centre trade positions.
proc agora::mirror_order {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set slots [lrepeat $total -]
    set inner [expr {($total - 1) / 2}]
    set pairs {}
    for {set i $inner} {$i >= 0} {incr i -1} {
        if {$total - 1 - $i != $i} {
            lappend pairs [list $i [expr {$total - 1 - $i}]]
        }
    }

    # odd units
    set odd [mirror_odd $counts]
    if {$total % 2} {
        lset slots $inner [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    set single {}
    set flip 0
    foreach {first second} $odd {
        lassign [lindex $pairs 0] left right
        set pairs [lrange $pairs 1 end]
        if {$flip} {
            lassign [list $first $second] second first
        }
        lset slots $left $first
        lset slots $right $second
        dict set single $first [expr {2 * $left - ($total - 1)}]
        dict set single $second [expr {2 * $right - ($total - 1)}]
        set flip [expr {!$flip}]
    }

    # mirrored pairs
    set need {}
    set given {}
    set branch 0
    foreach count $counts {
        dict set need $branch [expr {$count / 2}]
        dict set given $branch 0
        incr branch
    }
    set owned {}
    foreach pair $pairs {
        set best -1
        set best_key {}
        dict for {branch wanted} $need {
            set left [expr {$wanted - [dict get $given $branch]}]
            if {$left <= 0} continue
            set key [list [expr {double($left) / $wanted}] $wanted [expr {-$branch}]]
            if {$best < 0 || [mirror_ahead $key $best_key]} {
                set best $branch
                set best_key $key
            }
        }
        dict incr given $best
        dict lappend owned $best $pair
        lassign $pair left right
        lset slots $left $best
        lset slots $right $best
    }

    # twins
    set split {}
    foreach {first second} [mirror_twins $counts] {
        set pool {}
        foreach branch [list $first $second] {
            if {[dict exists $owned $branch]} {
                lappend pool {*}[dict get $owned $branch]
            }
        }
        set start [expr {[dict exists $single $first] ? [dict get $single $first] : 0}]
        set lefts [mirror_split $pool $start]
        if {$lefts eq "none"} continue
        lappend split $first $second
        dict unset owned $first
        dict unset owned $second
        foreach pair $pool {
            lassign $pair left right
            if {$right - $left in $lefts} {
                lset slots $left $first
                lset slots $right $second
            } else {
                lset slots $left $second
                lset slots $right $first
            }
        }
    }

    # odd branches still off the centre
    set least [expr {$total % 2 ? 0 : 1}]
    foreach {first second} $odd {
        if {[lindex $counts $first] < 3 || [lindex $counts $second] < 3 || $first in $split} continue
        set start [dict get $single $first]
        if {abs($start) > $least} {
            mirror_exchange slots owned $first $second $start $least
        }
    }
    return $slots
}

# Moves two odd branches that split a pair of positions towards the centre.
# The first owns a whole pair P and the second a whole pair Q, and they trade
# the positions of P and Q on one side, which moves the first by the
# difference of the two distances and the second back by as much. P and Q
# may first change owner with other whole pairs, which moves no centroid.
# start is the offset sum of the first (finger pitches) and least the sum it
# should reach.
proc agora::mirror_exchange {slots_name owned_name first second start least} {
    upvar $slots_name slots $owned_name owned
    set whole {}
    dict for {branch pairs} $owned {
        foreach pair $pairs {
            lappend whole [list [expr {[lindex $pair 1] - [lindex $pair 0]}] $pair $branch]
        }
    }

    # trades that need no change of owner first, then the innermost
    set trades {}
    foreach p $whole {
        foreach q $whole {
            lassign $p p_distance p_pair p_owner
            lassign $q q_distance q_pair q_owner
            if {$p_pair eq $q_pair} continue
            set gap [expr {$p_distance - $q_distance}]
            # the left side moves the first by +gap, the right side by -gap
            foreach side {0 1} move [list $gap [expr {-$gap}]] {
                if {abs($start + $move) == $least} {
                    set changes [expr {($p_owner != $first) + ($q_owner != $second)}]
                    lappend trades [list $changes $p_distance $q_distance $side $p_pair $q_pair]
                }
            }
        }
    }
    foreach trade [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $trades]]] {
        lassign $trade - - - side p_pair q_pair
        set trial_slots $slots
        set trial_owned $owned
        if {![mirror_take trial_slots trial_owned $p_pair $first $q_pair]
                || ![mirror_take trial_slots trial_owned $q_pair $second $p_pair]} {
            continue
        }
        dict set trial_owned $first [lsearch -all -inline -not -exact [dict get $trial_owned $first] $p_pair]
        dict set trial_owned $second [lsearch -all -inline -not -exact [dict get $trial_owned $second] $q_pair]
        lset trial_slots [lindex $p_pair $side] $second
        lset trial_slots [lindex $q_pair $side] $first
        set slots $trial_slots
        set owned $trial_owned
        return 1
    }
    return 0
}

# Gives the whole pair to branch in exchange for one of its own whole pairs
# other than keep.
proc agora::mirror_take {slots_name owned_name pair branch keep} {
    upvar $slots_name slots $owned_name owned
    set owner [lindex $slots [lindex $pair 0]]
    if {$owner == $branch} {
        return 1
    }
    set mine [expr {[dict exists $owned $branch] ? [dict get $owned $branch] : {}}]
    set give [lsearch -inline -not -exact $mine $keep]
    if {$give eq ""} {
        return 0
    }
    set theirs [dict get $owned $owner]
    set at [lsearch -exact $mine $give]
    dict set owned $branch [lreplace $mine $at $at $pair]
    set at [lsearch -exact $theirs $pair]
    dict set owned $owner [lreplace $theirs $at $at $give]
    foreach index $pair {
        lset slots $index $branch
    }
    foreach index $give {
        lset slots $index $owner
    }
    return 1
}

# Odd branches, the smallest count first and then by index.
proc agora::mirror_odd {counts} {
    set odd {}
    set branch 0
    foreach count $counts {
        if {$count % 2} {
            lappend odd [list $count $branch]
        }
        incr branch
    }
    return [lmap item [lsort -integer -index 0 [lsort -integer -index 1 $odd]] {lindex $item 1}]
}

# Twin branches {first second ...}: branches of equal count taken two at a
# time. Odd twins are those whose odd units share one pair of positions,
# even twins follow in index order within their count.
proc agora::mirror_twins {counts} {
    set twins {}
    set odd [mirror_odd $counts]
    if {[tcl::mathop::+ {*}$counts] % 2} {
        set odd [lrange $odd 1 end]
    }
    foreach {first second} $odd {
        if {[lindex $counts $first] == [lindex $counts $second]} {
            lappend twins $first $second
        }
    }
    set even {}
    set branch 0
    foreach count $counts {
        if {$count % 2 == 0} {
            dict lappend even $count $branch
        }
        incr branch
    }
    dict for {count branches} $even {
        foreach {first second} $branches {
            if {$second ne ""} {
                lappend twins $first $second
            }
        }
    }
    return $twins
}

# Sides of a twin's pairs: the distances (finger pitches) of the pairs whose
# left position goes to the first twin. start is the offset sum that the
# first twin has before these pairs. The split brings that sum to the least
# its parity allows, and "none" is returned when it cannot come as close to
# the centre as whole pairs leave it.
proc agora::mirror_split {pool start} {
    if {[llength $pool] == 0} {
        return none
    }
    set distances [lsort -integer -decreasing [lmap pair $pool {
        expr {[lindex $pair 1] - [lindex $pair 0]}
    }]]
    set sum [tcl::mathop::+ {*}$distances]

    # reachable sums of each tail of the distances
    set reach [list [dict create 0 1]]
    foreach distance [lreverse $distances] {
        set sums [lindex $reach 0]
        dict for {value -} [lindex $reach 0] {
            dict set sums [expr {$value + $distance}] 1
        }
        set reach [linsert $reach 0 $sums]
    }

    if {($start + $sum) % 2 == 0} {
        set targets 0
    } elseif {$start < 0} {
        set targets {-1 1}
    } else {
        set targets {1 -1}
    }
    foreach target $targets {
        if {abs($target) > abs($start)} continue
        # left sides sum to this
        set want [expr {$start + $sum - $target}]
        if {$want % 2 || ![dict exists [lindex $reach 0] [expr {$want / 2}]]} continue
        set want [expr {$want / 2}]
        set lefts {}
        set index 0
        foreach distance $distances {
            incr index
            set rest [expr {$want - $distance}]
            if {$rest >= 0 && [dict exists [lindex $reach $index] $rest]} {
                lappend lefts $distance
                set want $rest
            }
        }
        return $lefts
    }
    return none
}

proc agora::mirror_ahead {key other} {
    foreach a $key b $other {
        if {$a > $b} {
            return 1
        }
        if {$a < $b} {
            return 0
        }
    }
    return 0
}

# Centroid offset of each branch from the row centre, in unit positions.
proc agora::order_offsets {order} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set sums {}
    set position 0
    foreach branch $order {
        dict lappend sums $branch [expr {$position - $centre}]
        incr position
    }
    set result {}
    foreach branch [lsort -integer [dict keys $sums]] {
        set values [dict get $sums $branch]
        dict set result $branch [mean $values]
    }
    return $result
}

# Unit counts from "1,4,4" or a Tcl list.
proc agora::mirror_ratio {text} {
    if {[string first , $text] >= 0} {
        set items [split $text ,]
    } elseif {[catch {llength $text}]} {
        fail mirror "parameter 'ratio' = '$text' is not a list"
    } else {
        set items $text
    }
    if {[llength $items] == 0} {
        fail mirror "parameter 'ratio' is empty"
    }
    foreach item $items {
        set item [string trim $item]
        if {[regexp {^0+[0-9]+$} $item]} {
            fail mirror "parameter 'ratio' holds '$item', a count with a leading zero"
        }
        if {![regexp {^[1-9][0-9]*$} $item]} {
            fail mirror "parameter 'ratio' holds '$item', which is not a whole number of units above 0"
        }
    }
    if {[llength $items] < 2} {
        fail mirror "parameter 'ratio' = '$text' has one branch, and a mirror needs a reference and an output"
    }
    return [lmap item $items {string trim $item}]
}

# CASCODED MIRROR
#
# Mirror units on a lower row, each two fingers of w/2 around its own drain
# with the sources shared, and over each one its cascode on an island of its
# own, two fingers of wc/2 around the branch drain. Between the rows, from
# the bottom: the source bus S, the Metal1 jog of each unit from its mirror
# drain to its cascode sources, and one drain bus per branch. The mirror
# gates are strapped below the lower row (G), the cascode gates above the
# upper row (GC). Dummy fingers end the lower row, tied to S, and dummy
# islands end the upper row, tied to GC. A diode-connected reference drops
# from its drain bus to the G strap on Metal3.
proc agora::mirror {given} {
    set params [params mirror {
        {type type -}
        {w length -}
        {l length -}
        {wc length -}
        {lc length -}
        {ratio list -}
        {dummies count:0 =}
        {sensitive flag =}
        {diode choice:none,reference =}
        {ties ties =}
    } $given]
    set counts [mirror_ratio [dict get $params ratio]]
    set wf [device_checks mirror [dict merge $params {nf 2}]]
    set wfc [device_checks mirror [dict merge $params {nf 2}] wc lc]
    set dummies [dict get $params dummies]
    set diode [expr {[dict get $params diode] eq "reference"}]
    set type [dict get $params type]
    set l [to_nm mirror l [dict get $params l]]
    set lc [to_nm mirror lc [dict get $params lc]]
    set order [mirror_order $counts]
    set geometry [mirror_geometry $type $wf $l $wfc $lc $order $dummies $diode]
    set tie_plan [mirror_ties $params $geometry $order]
    set boundaries [dict get $tie_plan boundaries]

    set name [mirror_name $params $counts [llength $boundaries]]
    if {![open_cell $name]} {
        return $name
    }
    set drawn [mirror_draw $geometry $order $dummies $diode $boundaries]
    set pitch [dict get $drawn pitch]

    set tags [expr {[dict get $params sensitive] ? "sensitive" : ""}]
    set model [dict get $::agora::models $type]
    set meant {}
    set ports {S G GC}
    set branch 0
    foreach count $counts {
        set drain [expr {$diode && $branch == 0 ? "G" : "D$branch"}]
        if {$drain ne "G"} {
            lappend ports $drain
        }
        for {set unit 1} {$unit <= $count} {incr unit} {
            lappend meant [list M${branch}_$unit $model m${branch}_$unit G S B $tags]
            lappend meant [list C${branch}_$unit $model $drain GC m${branch}_$unit B $tags]
        }
        incr branch
    }
    lappend ports B
    if {$dummies > 0} {
        lappend meant [list DUM $model S S S B dummy] [list DUMC $model GC GC GC B dummy]
        if {[llength $boundaries]} {
            lappend meant [list DUMT $model S S S B dummy]
        }
    }
    set devices [collect mirror $meant]
    set bbox [close_cell $name]
    set ties [ties_record $tie_plan [dict get $drawn ties] \
        [dict get $drawn pieces] [dict get $drawn rows] [lmap value $bbox {expr {round($value * 1000)}}] \
        [dict get $geometry tie_extra]]
    write_views $name mirror $params $ports $devices $bbox \
        [dict merge [centroids] [net_summary] \
            [dict create order $order offsets [mirror_offsets $pitch] pitch $pitch ties $ties]]
    return $name
}

# A long ratio goes into the name as its count and checksum.
proc agora::mirror_name {params counts tie_count} {
    set head "agora_mirror_[dict get $params type]"
    foreach key {w l wc lc} {
        append head "_$key[name_number [dict get $params $key]]"
    }
    set tail "_d[dict get $params dummies]"
    if {[dict get $params diode] eq "reference"} {
        append tail "_ref"
    }
    if {[dict get $params sensitive]} {
        append tail "_sensitive"
    }
    if {$tie_count > 0} {
        append tail "_t$tie_count"
    }
    set list [join $counts x]
    set name "${head}_r$list$tail"
    if {[string length $name] > $::agora::rule::name_most} {
        set name "${head}_r[llength $counts]b[format %08x [zlib crc32 $list]]$tail"
    }
    return $name
}

# MIRROR GEOMETRY
#
# Sizes that both the tie plan and the drawing take (nm): the unit pitch,
# the source strip, the cascode island, the gap that a tie column needs
# beside the islands, the heights of the two rows and the bus levels, and
# the bottom and top of the metal, down to the Metal2 pad of a diode
# reference below the G strap.
proc agora::mirror_geometry {type wf l wfc lc order dummies diode} {
    namespace upvar ::agora::rule inner_strip inner end_strip end bus_clear clear bus bus \
        bus_pitch pitch metal1_column column_width metal1_enclosure m1_enclosure \
        island_space island_space metal1_space m1_space gate_extension extension \
        metal2_least_length m2_least
    set island [expr {2 * $lc + 2 * $end + $inner}]
    set unit_pitch [expr {max(2 * $l + 2 * $inner, $island + $island_space)}]
    set source_strip [expr {$unit_pitch - 2 * $l - $inner}]

    # The islands of the units beside a tie reach past the ends of the
    # mirror row when the cascodes are longer, and the tie keeps its space
    # from them too.
    set overhang [expr {$lc - $l - $dummies * ($l + $source_strip)}]
    set tie_extra [expr {2 * max(0, $overhang)}]

    set source_level [expr {$wf + $clear}]
    set dummy_top [expr {[lindex [gate_contact above 0 $wf 0] 1] + $m1_enclosure}]
    set jog_bottom [expr {max($source_level + $bus, $dummy_top) + $m1_space}]
    set jog_top [expr {$jog_bottom + $column_width}]
    set lowest [expr {$jog_top + $m1_space}]
    set branches [llength [lsort -unique $order]]
    set upper_y [expr {$lowest + ($branches - 1) * $pitch + $bus + max($clear, $extension)}]
    lassign [gate_contact below 0 $wf 0] contact_bottom contact_top
    set bottom [expr {$contact_bottom - $m1_enclosure}]
    if {$diode} {
        set bottom [expr {min($bottom, ($contact_bottom + $contact_top) / 2 - $m2_least / 2)}]
    }
    set top [expr {[lindex [gate_contact above $upper_y $wfc 0] 1] + $m1_enclosure}]
    return [dict create type $type wf $wf l $l wfc $wfc lc $lc island $island unit_pitch $unit_pitch \
        source_strip $source_strip tie_extra $tie_extra source_level $source_level jog_bottom $jog_bottom \
        jog_top $jog_top lowest $lowest upper_y $upper_y bottom $bottom top $top]
}

# Unit boundaries of the inner ties of a mirror, each branch keeping its
# centroid.
proc agora::mirror_ties {params geometry order} {
    namespace upvar ::agora::rule nwell_enclosure well tie_finger_least least end_strip end
    set groups {}
    set position 0
    foreach branch $order {
        dict lappend groups $branch $position
        incr position
    }
    dict with geometry {}
    set d [dict get $params dummies]
    set ends [expr {2 * $end + (2 * $d - 1) * $source_strip + 2 * $d * $l}]
    set margin [expr {$type eq "pmos" ? $well : 0}]
    set rows [list [list 0 $wf] [list $upper_y [expr {$upper_y + $wfc}]]]
    set box_y [list [expr {min($bottom, -$margin)}] [expr {max($top, $upper_y + $wfc + $margin)}]]
    set side [mirror_side_margin $geometry $d]
    set model [list ::agora::mirror_ties_model $unit_pitch $ends $tie_extra $side $rows $box_y]
    set tie_plan [ties_plan mirror [dict get $params ties] [llength $order] $groups $model]
    if {[llength [dict get $tie_plan boundaries]] && min($wf, $wfc) < $least} {
        fail mirror "parameters 'w' and 'wc' give fingers of [um $wf] um and [um $wfc] um, and inner ties\
            need [um $least] um"
    }
    return $tie_plan
}

proc agora::mirror_ties_model {pitch ends extra side rows box_y counts} {
    set pieces [ties_model $counts $pitch $ends $extra]
    lassign $box_y y1 y2
    return [list $pieces $rows [list [expr {-$side}] $y1 [expr {[lindex $pieces end 1] + $side}] $y2] $extra]
}

# How far the box of a mirror reaches past the ends of its mirror row: the
# outer cascode island, or the dummy island beyond it, and the n-well.
proc agora::mirror_side_margin {geometry dummies} {
    namespace upvar ::agora::rule island_space island_space end_strip end inner_strip inner \
        nwell_enclosure well
    dict with geometry {}
    set island_left [expr {$dummies * ($l + $source_strip) + $l - $lc}]
    set left [expr {min(0, $island_left)}]
    if {$dummies > 0} {
        set span [expr {2 * $end + $dummies * $lc + ($dummies - 1) * $inner}]
        set left [expr {min($left, $island_left - $island_space - $span)}]
    }
    if {$type eq "pmos"} {
        set left [expr {$left - $well}]
    }
    return [expr {-$left}]
}

# Centroid offset of each branch's mirror fingers from the centre of all
# mirror fingers, in finger pitches (half the unit pitch, um).
proc agora::mirror_offsets {pitch} {
    variable fingers
    set xs {}
    foreach finger $fingers {
        lassign $finger owner - - - - - x
        if {[regexp {^M([0-9]+)_[0-9]+$} $owner -> branch]} {
            dict lappend xs $branch $x
        }
    }
    set centre [mean [concat {*}[dict values $xs]]]
    set result {}
    foreach branch [lsort -integer [dict keys $xs]] {
        set offset [expr {([mean [dict get $xs $branch]] - $centre) / ($pitch * 500.0)}]
        dict set result $branch [format %.4f $offset]
    }
    return $result
}

# Paints both rows, their wiring and the inner ties. Returns the unit pitch
# (um), the tie record, and the pieces and rows of the drawing.
proc agora::mirror_draw {geometry order dummies diode boundaries} {
    set type [dict get $geometry type]
    set branches [lsort -integer -unique $order]
    set lower [mirror_lower $geometry $order $dummies $boundaries]
    set units [dict get $lower units]
    set levels [mirror_levels $geometry $order]
    mirror_sources $geometry $lower
    set cascodes [mirror_cascodes $geometry $lower $order $units $dummies $levels $diode]
    set g_strap [dict get $lower g_strap]
    mirror_drains $branches [dict get $cascodes reach] $levels $diode $g_strap

    # inner ties across both rows, joined on their B lines
    dict with geometry {}
    set extents [list [list 0 [expr {$upper_y + $wfc}] [list [expr {$wf / 2}]]]]
    set ties [tie_columns $type [dict get $lower row ties] $extents $bottom $top]

    if {$type eq "pmos"} {
        namespace upvar ::agora::rule nwell_enclosure well
        lassign [dict get $lower row box] x0 - x1
        set islands [dict get $cascodes islands]
        set left [tcl::mathfunc::min $x0 {*}[lmap box $islands {lindex $box 0}]]
        set right [tcl::mathfunc::max $x1 {*}[lmap box $islands {lindex $box 2}]]
        rect nwell [expr {$left - $well}] [expr {min($bottom, -$well)}] \
            [expr {$right + $well}] [expr {max($top, $upper_y + $wfc + $well)}]
    }
    set rows [list [list 0 $wf] [list $upper_y [expr {$upper_y + $wfc}]]]
    return [dict create pitch [um $unit_pitch] ties $ties pieces [dict get $lower row pieces] rows $rows]
}

# Mirror row in pieces between the ties, each unit two fingers around its
# drain, dummies at the ends of every piece, and the G strap below.
proc agora::mirror_lower {geometry order dummies boundaries} {
    namespace upvar ::agora::rule inner_strip inner
    dict with geometry {}
    set units {}
    set seen {}
    foreach branch $order {
        dict incr seen $branch
        lappend units ${branch}_[dict get $seen $branch]
    }
    set pieces {}
    set split [ties_split $units $boundaries]
    foreach piece $split index [lsearch -all $split *] {
        set fingers [lrepeat $dummies {DUM S top}]
        set strips [lrepeat [expr {$dummies + 1}] S]
        foreach unit $piece {
            lappend fingers [list M$unit G 0] [list M$unit G 0]
            lappend strips m$unit S
        }
        lappend fingers {*}[lrepeat $dummies {DUM S top}]
        lappend strips {*}[lrepeat $dummies S]
        set fingers [tie_dummies $fingers $index [llength $split]]
        set widths [lmap net [lrange $strips 1 end-1] {expr {$net eq "S" ? $source_strip : $inner}}]
        lappend pieces [list $fingers $strips $widths]
    }
    set row [finger_pieces $type $wf $l $pieces 0 0 below 0 $tie_extra]
    set unit_gates [lmap gate [dict get $row gates] {lindex $gate 1}]
    set g_strap [strap G {*}[strap_span $unit_gates] [gate_contact below 0 $wf 0]]
    pin G metal1 {*}$g_strap
    return [dict create row $row units $units g_strap $g_strap]
}

# Drain bus level of each branch. Branches without a twin take the lowest
# levels and twins the ones above in neighbouring pairs, so that every other
# bus lies above both twins or below both, and neither twin alone faces the
# source bus.
proc agora::mirror_levels {geometry order} {
    namespace upvar ::agora::rule bus_pitch pitch
    set branches [lsort -integer -unique $order]
    set counts [lmap branch $branches {llength [lsearch -all -exact $order $branch]}]
    set twin {}
    foreach {first second} [mirror_twins $counts] {
        dict set twin $first $second
        dict set twin $second $first
    }
    set stack {}
    foreach branch [lreverse $branches] {
        if {![dict exists $twin $branch]} {
            lappend stack $branch
        }
    }
    foreach branch [lreverse $branches] {
        if {[dict exists $twin $branch] && $branch ni $stack} {
            lappend stack $branch [dict get $twin $branch]
        }
    }
    set levels {}
    set index 0
    foreach branch $stack {
        dict set levels $branch [expr {[dict get $geometry lowest] + $index * $pitch}]
        incr index
    }
    return $levels
}

# Source columns up to the source bus, and the mirror drains up to their jogs.
proc agora::mirror_sources {geometry lower} {
    namespace upvar ::agora::rule bus bus diff_enclosure enclosure metal1_enclosure m1_enclosure
    dict with geometry {}
    set row [dict get $lower row]
    set reach {}
    foreach net [dict get $row nets] x [dict get $row strips] {
        if {$net eq "S"} {
            column S $x [expr {$enclosure - $m1_enclosure}] [expr {$source_level + $bus}]
            via1 S $x [expr {$source_level + $bus / 2}]
            lappend reach $x
        } else {
            column $net $x [expr {$enclosure - $m1_enclosure}] $jog_top
        }
    }
    pin S metal2 {*}[bus_over S $reach $source_level]
}

# Cascode islands over the units, each joined to its mirror drain by a
# Metal1 jog, and dummy islands beyond, tied to GC. The cascode poly ends
# above the top bus, which would otherwise cross the gates of every unit it
# spans. Returns the drain columns by branch and the island boxes.
proc agora::mirror_cascodes {geometry lower order units dummies levels diode} {
    namespace upvar ::agora::rule inner_strip inner end_strip end bus bus metal1_column column_width \
        metal1_enclosure m1_enclosure diff_enclosure enclosure island_space island_space
    dict with geometry {}
    set row [dict get $lower row]
    set drains [lmap net [dict get $row nets] x [dict get $row strips] {
        if {[string match m* $net]} {list $net $x} else continue
    }]
    set gc_gates {}
    set drain_reach {}
    set islands {}
    set top_cover [expr {$upper_y + $wfc - $enclosure + $m1_enclosure}]
    foreach item $drains branch $order unit $units {
        lassign $item net x
        set drain [expr {$diode && $branch == 0 ? "G" : "D$branch"}]
        set left [expr {$x - $inner / 2 - $lc - $end}]
        set island [fingers $type $wfc $lc [lrepeat 2 [list C$unit GC 0]] [list $net $drain $net] \
            $left $upper_y above]
        lassign [dict get $island strips] source_left drain_x source_right
        foreach xs [list $source_left $source_right] {
            column $net $xs $jog_bottom $top_cover
        }
        wire $net metal1 [expr {$source_left - $column_width / 2}] $jog_bottom \
            [expr {$source_right + $column_width / 2}] $jog_top
        set level [dict get $levels $branch]
        column $drain $drain_x $level $top_cover
        via1 $drain $drain_x [expr {$level + $bus / 2}]
        dict lappend drain_reach $branch $drain_x
        lappend gc_gates {*}[lmap gate [dict get $island gates] {lindex $gate 1}]
        lappend islands [dict get $island box]
    }
    set outer [list [lindex $islands 0 0] [lindex $islands end 2]]
    if {$dummies > 0} {
        set span [expr {2 * $end + $dummies * $lc + ($dummies - 1) * $inner}]
        foreach left [list [expr {[lindex $outer 0] - $island_space - $span}] [expr {[lindex $outer 1] + $island_space}]] {
            set island [fingers $type $wfc $lc [lrepeat $dummies {DUMC GC 0}] \
                [lrepeat [expr {$dummies + 1}] GC] $left $upper_y above]
            set strap_bottom [lindex [gate_contact above $upper_y $wfc 0] 0]
            foreach xs [dict get $island strips] {
                column GC $xs [expr {$upper_y + $enclosure - $m1_enclosure}] $strap_bottom
            }
            lappend gc_gates {*}[lmap gate [dict get $island gates] {lindex $gate 1}] {*}[dict get $island strips]
            lappend islands [dict get $island box]
        }
    }
    set gc_strap [strap GC {*}[strap_span $gc_gates] [gate_contact above $upper_y $wfc 0]]
    pin GC metal1 {*}$gc_strap
    return [dict create reach $drain_reach islands $islands]
}

# Drain buses of the branches, and with a diode reference its drain bus down
# to the G strap on Metal3.
proc agora::mirror_drains {branches drain_reach levels diode g_strap} {
    namespace upvar ::agora::rule bus bus via via track track metal2_least_length m2_least
    foreach branch $branches {
        set xs [dict get $drain_reach $branch]
        set drain [expr {$diode && $branch == 0 ? "G" : "D$branch"}]
        set box [bus_over $drain $xs [dict get $levels $branch]]
        if {!($diode && $branch == 0)} {
            pin D$branch metal2 {*}$box
        }
    }
    if {!$diode} {
        return
    }
    set x [lindex [dict get $drain_reach 0] 0]
    set y_bus [expr {[dict get $levels 0] + $bus / 2}]
    lassign $g_strap - strap_bottom - strap_top
    set y_strap [expr {($strap_bottom + $strap_top) / 2}]
    via1 G $x $y_strap
    wire G metal2 [expr {$x - $bus / 2}] [expr {$y_strap - $m2_least / 2}] [expr {$x + $bus / 2}] [expr {$y_strap + $m2_least / 2}]
    foreach y [list $y_strap $y_bus] {
        via2 G $x $y
    }
    wire G metal3 [expr {$x - $track / 2}] [expr {$y_strap - $via / 2 - 50}] \
        [expr {$x + $track / 2}] [expr {$y_bus + $via / 2 + 50}]
}
