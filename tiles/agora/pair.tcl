namespace eval agora::rule {
    variable bus_clear 150            ;# Metal2 buses over the Metal1 of the dummy gates
    variable link_gap 180             ;# gate link to the end strip's column, M1.b
    variable strap_gap 250            ;# between gate regions of stacked rows, Gat.b at the poly ends
}

# UNIT PLAN
#
# Sides of the units in each row, A or B, two fingers around a drain each.
# Interdigitated: one row A B A B. Centroid: row r holds ABBA ABBA ... cut to
# its length for even r and the complement for odd r, so that over each pair
# of rows A and B sit alike in x and in y.
proc agora::pair_plan {pattern units rows} {
    set plan {}
    if {$pattern eq "interdigitated"} {
        set row {}
        for {set unit 0} {$unit < 2 * $units} {incr unit} {
            lappend row [expr {$unit % 2 ? "B" : "A"}]
        }
        return [list $row]
    }
    set per_row [expr {2 * $units / $rows}]
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set unit 0} {$unit < $per_row} {incr unit} {
            set side [expr {$unit % 4 in {0 3} ? "A" : "B"}]
            if {$r % 2} {
                set side [expr {$side eq "A" ? "B" : "A"}]
            }
            lappend row $side
        }
        lappend plan $row
    }
    return $plan
}

# Centroid {x y} of each side of a plan, in unit pitches and rows.
proc agora::plan_centroids {plan} {
    set sums {}
    set r 0
    foreach row $plan {
        set position 0
        foreach side $row {
            dict lappend sums $side [list $position $r]
            incr position
        }
        incr r
    }
    set result {}
    dict for {side points} $sums {
        dict set result $side [mean_point $points]
    }
    return $result
}

# PAIR
#
# Units of two fingers around a drain, every outer strip the common source S,
# dummy fingers at both ends of each row with their gates strapped to S.
# Both gate nets have a strap over the whole row, one next to the diffusion
# and one beyond it, and every gate's poly runs out to the far strap, so each
# strap crosses the other net's poly alike.
#
# In the centroid pattern the rows come in pairs. The lower row has its gates
# below with GA next to it, the upper row above with GB next to it, and the
# straps of a net are joined on its own side, GA left and GB right. The
# drains and sources of both rows run to five Metal2 buses between them, from
# the bottom DA and DB of the lower row, S, and DA and DB of the upper row.
# Each drain's two buses are joined on Metal3 at the outer sources, DA on the
# left and DB on the right.
#
# A single interdigitated row has both straps below and the buses DA, S, DB
# above it, and every column runs up to the top of the DB bus, so that DA and
# DB cross the same buses.
proc agora::pair {given} {
    set params [params pair {
        {type type -}
        {w length -}
        {l length -}
        {nf count:2 =}
        {pattern choice:interdigitated,centroid =}
        {rows count:1 =}
        {dummies count:0 =}
        {sensitive flag =}
        {ties ties =}
    } $given]
    pair_checks $params
    set wf [device_checks pair $params]
    set type [dict get $params type]
    set l [to_nm pair l [dict get $params l]]
    set pattern [dict get $params pattern]
    set rows [dict get $params rows]
    set dummies [dict get $params dummies]
    set plan [pair_plan $pattern [expr {[dict get $params nf] / 2}] $rows]
    set tie_plan [pair_ties $params $wf $l $plan]
    set boundaries [dict get $tie_plan boundaries]

    set name "[device_name agora_pair $params]_d$dummies"
    if {$pattern eq "centroid"} {
        append name "_cc$rows"
    }
    if {[llength $boundaries]} {
        append name "_t[llength $boundaries]"
    }
    if {![open_cell $name]} {
        return $name
    }

    if {$pattern eq "interdigitated"} {
        set drawn [pair_single $type $wf $l [lindex $plan 0] $dummies $boundaries]
    } else {
        set drawn [pair_stacked $type $wf $l $plan $dummies $boundaries]
    }
    if {$type eq "pmos"} {
        rect nwell {*}[dict get $drawn box]
    }

    set tags [expr {[dict get $params sensitive] ? "sensitive" : ""}]
    set model [dict get $::agora::models $type]
    set meant [list [list A $model DA GA S B $tags] [list B $model DB GB S B $tags]]
    if {$dummies > 0} {
        lappend meant [list DUM $model S S S B dummy]
        if {[llength $boundaries]} {
            lappend meant [list DUMT $model S S S B dummy]
        }
    }
    set devices [collect pair $meant]
    set bbox [close_cell $name]
    set ties [ties_record $tie_plan [dict get $drawn ties] \
        [dict get $drawn pieces] [dict get $drawn rows] [lmap value $bbox {expr {round($value * 1000)}}]]
    write_views $name pair $params {DA DB GA GB S B} $devices $bbox \
        [dict merge [centroids] [net_summary] [dict create ties $ties]]
    return $name
}

proc agora::pair_checks {params} {
    set nf [dict get $params nf]
    set rows [dict get $params rows]
    if {$nf % 2} {
        fail pair "parameter 'nf' = $nf must be even, because fingers pair up around a drain"
    }
    if {[dict get $params pattern] eq "interdigitated"} {
        if {$rows != 1} {
            fail pair "parameter 'rows' = $rows must be 1 with pattern interdigitated, which draws one row"
        }
        if {$nf < 4} {
            fail pair "parameter 'nf' = $nf gives one unit per device, which pattern interdigitated would draw side by side; use nf 4 or more, or pattern centroid"
        }
    } else {
        if {$rows < 2 || $rows % 2} {
            fail pair "parameter 'rows' = $rows must be even and at least 2 with pattern centroid"
        }
        if {$nf % (2 * $rows)} {
            fail pair "parameter 'nf' = $nf must be a multiple of 2 x rows = [expr {2 * $rows}] with pattern centroid"
        }
    }
}

# Unit boundaries of the inner ties of a pair. The model lays the rows of
# the plan out as the drawing does, with every tie adding a gap and a piece
# adding its end strips and dummies.
proc agora::pair_ties {params wf l plan} {
    namespace upvar ::agora::rule inner_strip inner end_strip end tie_finger_least least
    set request [dict get $params ties]
    set groups {}
    foreach row $plan {
        set position 0
        foreach side $row {
            dict lappend groups $side $position
            incr position
        }
    }
    set pitch [expr {2 * ($l + $inner)}]
    set ends [expr {2 * $end - $inner + [dict get $params dummies] * $pitch}]
    if {[dict get $params pattern] eq "interdigitated"} {
        set margin [pair_single_margin]
        if {[dict get $params type] eq "pmos"} {
            set margin [expr {max($margin, $::agora::rule::nwell_enclosure)}]
        }
        set rows [list [list 0 $wf]]
        set box_y [list [expr {-$margin}] [expr {$wf + $margin}]]
    } else {
        set rows [lmap y [pair_row_heights $wf [llength $plan]] {list $y [expr {$y + $wf}]}]
        set box_y [list 0 [expr {[lindex $rows end 1] + [pair_region]}]]
    }
    set side [pair_side_margin [dict get $params type] [dict get $params pattern] [llength $plan]]
    set model [list ::agora::pair_ties_model $pitch $ends $side $rows $box_y]
    set tie_plan [ties_plan pair $request [llength [lindex $plan 0]] $groups $model]
    if {[llength [dict get $tie_plan boundaries]] && $wf < $least} {
        fail pair "parameter 'w' gives [um $wf] um a finger, below the [um $least] um that inner ties need"
    }
    return $tie_plan
}

proc agora::pair_ties_model {pitch ends side rows box_y counts} {
    set pieces [ties_model $counts $pitch $ends]
    lassign $box_y y1 y2
    return [list $pieces $rows [list [expr {-$side}] $y1 [expr {[lindex $pieces end 1] + $side}] $y2]]
}

# How far the box of a pair reaches past the ends of its rows: the n-well,
# the gate links of a centroid pair, and for stacked pairs of rows the
# Metal2 stubs to the S links beyond the drain links.
proc agora::pair_side_margin {type pattern rows} {
    namespace upvar ::agora::rule nwell_enclosure well diff_enclosure enclosure \
        metal1_enclosure m1_enclosure link_gap gap metal1_column column_width \
        track track track_pitch track_pitch via via
    set margin [expr {$type eq "pmos" ? $well : 0}]
    if {$pattern eq "centroid"} {
        set link [expr {$gap + $column_width + $m1_enclosure - $enclosure}]
        if {$rows > 2} {
            set link [expr {$link + $gap + $track + $track_pitch + $via / 2 + 50}]
        }
        set margin [expr {max($margin, $link)}]
    }
    return $margin
}

# Fingers and strips of one row of units, dummies at both ends.
proc agora::pair_row {sides dummies depths} {
    set dummy [lrepeat $dummies {DUM S top}]
    set fingers $dummy
    set strips [lrepeat [expr {$dummies + 1}] S]
    foreach side $sides {
        set finger [list $side G$side [dict get $depths $side]]
        lappend fingers $finger $finger
        lappend strips D$side S
    }
    lappend fingers {*}$dummy
    lappend strips {*}[lrepeat $dummies S]
    return [list $fingers $strips]
}

# Interdigitated row, drawn so that a half turn about its centre with A and
# B exchanged maps it onto itself. The gates of A run up past the buses DA
# and S to the GA strap and those of B down past DB and S to the GB strap.
# The dummies next to A are tied below and those next to B above, away from
# the poly that runs out beside them. Inner ties split the row at the
# boundaries. Returns the n-well box, the tie record, and the pieces and
# rows of the drawing.
proc agora::pair_single {type wf l sides dummies boundaries} {
    namespace upvar ::agora::rule bus_pitch pitch bus bus gate_extension extension \
        metal1_enclosure m1_enclosure diff_enclosure enclosure nwell_enclosure well
    set near [expr {$extension + 20}]
    set depth [pair_single_depth]

    set pieces {}
    set split [ties_split $sides $boundaries]
    foreach piece $split index [lsearch -all $split *] {
        lassign [pair_row $piece $dummies {A 0 B 0}] fingers strips
        set fingers [tie_dummies $fingers $index [llength $split]]
        lappend pieces [list [pair_single_fingers $fingers $depth] $strips {}]
    }
    set row [finger_pieces $type $wf $l $pieces 0 0 below]
    lassign [dict get $row box] x0 y0 x1 y1

    # gate straps
    set straps {}
    foreach net {GA GB} side {above below} {
        set xs [lmap gate [dict get $row gates] {
            expr {[lindex $gate 0] eq $net ? [lindex $gate 1] : [continue]}
        }]
        set box [strap $net {*}[strap_span $xs] [gate_contact $side $y0 $wf $depth]]
        pin $net metal1 {*}$box
        lappend straps $box
    }

    # columns and buses, DA and S above, DB and S below
    set levels [dict create DA [expr {$y1 + $near}] S.above [expr {$y1 + $near + $pitch}] \
        DB [expr {$y0 - $near - $bus}] S.below [expr {$y0 - $near - $pitch - $bus}]]
    set reach {}
    foreach net [dict get $row nets] x [dict get $row strips] {
        switch $net {
            DA {
                column DA $x [expr {$y0 + $enclosure - $m1_enclosure}] [expr {[dict get $levels DA] + $bus}]
                set keys DA
            }
            DB {
                column DB $x [dict get $levels DB] [expr {$y1 - $enclosure + $m1_enclosure}]
                set keys DB
            }
            default {
                column S $x [dict get $levels S.below] [expr {[dict get $levels S.above] + $bus}]
                set keys {S.above S.below}
            }
        }
        foreach key $keys {
            via1 $net $x [expr {[dict get $levels $key] + $bus / 2}]
            dict lappend reach $key $x
        }
    }
    dict for {key level} $levels {
        set net [lindex [split $key .] 0]
        set box [bus_over $net [dict get $reach $key] $level]
        if {$key ne "S.below"} {
            pin $net metal2 {*}$box
        }
    }

    set bottom [lindex $straps 1 1]
    set top [lindex $straps 0 3]
    set extents [list [list $y0 $y1 [list [expr {($y0 + $y1) / 2}]]]]
    set ties [tie_columns $type [dict get $row ties] $extents $bottom $top]
    set box [list [expr {$x0 - $well}] [expr {min($bottom, $y0 - $well)}] \
        [expr {$x1 + $well}] [expr {max($top, $y1 + $well)}]]
    return [dict create box $box ties $ties pieces [dict get $row pieces] rows [list [list $y0 $y1]]]
}

# Gate rows out from the diffusion to the straps of the interdigitated row:
# the drain buses keep off the poly ends of the other device, and the straps
# lie past the ends of the S columns.
proc agora::pair_single_depth {} {
    namespace upvar ::agora::rule bus_pitch pitch bus bus gate_extension extension \
        metal1_space m1_space metal1_enclosure m1_enclosure poly_contact_activ clear row_pitch row_pitch
    set far [expr {$extension + 20 + $pitch + $bus}]
    return [expr {int(ceil(($far + $m1_space + $m1_enclosure - $clear) / double($row_pitch)))}]
}

# From the diffusion to the outer edge of a strap of the interdigitated row.
proc agora::pair_single_margin {} {
    namespace upvar ::agora::rule poly_contact_activ clear row_pitch row_pitch contact contact \
        metal1_enclosure m1_enclosure
    return [expr {$clear + [pair_single_depth] * $row_pitch + $contact + $m1_enclosure}]
}

# Finger specs of the interdigitated row: gates of A above, of B below, each
# at the strap depth, the dummies of each end tied on the side its
# neighbouring unit keeps free.
proc agora::pair_single_fingers {fingers depth} {
    set first [lsearch -not -regexp -index 0 $fingers {^DUMT?$}]
    set last [expr {[llength $fingers] - 1 - [lsearch -not -regexp -index 0 [lreverse $fingers] {^DUMT?$}]}]
    set result {}
    set index 0
    foreach finger $fingers {
        lassign $finger device gate
        if {$device in {DUM DUMT}} {
            set neighbour [lindex $fingers [expr {$index < $first ? $first : $last}] 0]
            lappend result [list $device S top [expr {$neighbour eq "A" ? "below" : "above"}]]
        } else {
            lappend result [list $device $gate $depth [expr {$device eq "A" ? "above" : "below"}]]
        }
        incr index
    }
    return $result
}

# Gate region below or above a row of a centroid pair, both straps and the
# poly contact clearance.
proc agora::pair_region {} {
    namespace upvar ::agora::rule poly_contact_activ clear row_pitch row_pitch contact contact \
        metal1_enclosure m1_enclosure
    return [expr {$clear + $row_pitch + $contact + $m1_enclosure}]
}

# Bottom of the diffusion of each row of a centroid pair: five buses between
# the rows of a pair, two gate regions and the strap gap between pairs.
proc agora::pair_row_heights {wf rows} {
    namespace upvar ::agora::rule bus_clear clear bus_pitch pitch bus bus strap_gap strap_gap
    set region [pair_region]
    set middle [expr {2 * $clear + 4 * $pitch + $bus}]
    set heights {}
    set y $region
    for {set r 0} {$r < $rows} {incr r} {
        lappend heights $y
        incr y [expr {$r % 2 ? $wf + 2 * $region + $strap_gap : $wf + $middle}]
    }
    return $heights
}

# Centroid rows, stacked in pairs, and inner ties at the boundaries. Returns
# the n-well box, the tie record, and the pieces and rows of the drawing.
proc agora::pair_stacked {type wf l plan dummies boundaries} {
    namespace upvar ::agora::rule nwell_enclosure well
    set region [pair_region]

    # rows
    set drawn {}
    foreach sides $plan y [pair_row_heights $wf [llength $plan]] r [lsearch -all $plan *] {
        if {$r % 2 == 0} {
            set side below
            set depths {A 0 B 1}
        } else {
            set side above
            set depths {B 0 A 1}
        }
        set split [ties_split $sides $boundaries]
        set pieces [lmap piece $split index [lsearch -all $split *] {
            lassign [pair_row $piece $dummies $depths] fingers strips
            list [tie_dummies $fingers $index [llength $split]] $strips {}
        }]
        lappend drawn [list [finger_pieces $type $wf $l $pieces 0 $y $side 1] $side]
    }
    lassign [dict get [lindex $drawn 0 0] box] x0 - x1
    lassign [pair_stacked_straps $drawn $wf] left right

    # columns and buses between the rows of each pair
    set buses_all {}
    set extents {}
    foreach {lower upper} $drawn {
        lappend buses_all [pair_middle $lower $upper $dummies [expr {![llength $buses_all]}]]
        set y0 [lindex [dict get [lindex $lower 0] box] 1]
        set y1 [lindex [dict get [lindex $upper 0] box] 3]
        lappend extents [list $y0 $y1 [list [expr {$y0 + $wf / 2}] [expr {$y1 - $wf / 2}]]]
    }
    if {[llength $buses_all] > 1} {
        pair_bus_links $buses_all $left $right
    }

    set bottom [expr {[lindex [dict get [lindex $drawn 0 0] box] 1] - $region}]
    set top [expr {[lindex [dict get [lindex $drawn end 0] box] 3] + $region}]
    set ties [tie_columns $type [dict get [lindex $drawn 0 0] ties] $extents $bottom $top]
    set box [list [expr {min($left, $x0 - $well)}] $bottom [expr {max($right, $x1 + $well)}] $top]
    set rows [lmap item $drawn {lmap index {1 3} {lindex [dict get [lindex $item 0] box] $index}}]
    return [dict create box $box ties $ties pieces [dict get [lindex $drawn 0 0] pieces] rows $rows]
}

# Gate straps of the centroid rows, GA out to the left link and GB to the
# right, each over the whole row. Returns the x of both links.
proc agora::pair_stacked_straps {drawn wf} {
    namespace upvar ::agora::rule diff_enclosure enclosure metal1_enclosure metal1_enclosure \
        metal1_column column_width link_gap gap
    lassign [dict get [lindex $drawn 0 0] box] x0 - x1
    set left [expr {$x0 + $enclosure - $metal1_enclosure - $gap - $column_width}]
    set right [expr {$x1 - $enclosure + $metal1_enclosure + $gap + $column_width}]
    set ends {}
    foreach item $drawn {
        lassign $item row side
        lassign [dict get $row box] - y0 - y1
        foreach {net x1_strap x2_strap} [list GA $left [expr {$x1 - $enclosure + $metal1_enclosure}] \
                GB [expr {$x0 + $enclosure - $metal1_enclosure}] $right] {
            set depth [lsearch -exact [expr {$side eq "below" ? {GA GB} : {GB GA}}] $net]
            set box [strap $net $x1_strap $x2_strap [gate_contact $side $y0 $wf $depth]]
            dict lappend ends $net $box
        }
    }
    foreach net {GA GB} x [list $left [expr {$right - $column_width}]] {
        set boxes [dict get $ends $net]
        pin $net metal1 {*}[lindex $boxes 0]
        set bottom [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
        set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
        wire $net metal1 $x $bottom [expr {$x + $column_width}] $top
    }
    return [list $left $right]
}

# Columns and the five buses between the rows of one pair of rows, the
# drains joined on Metal3 at the outer sources, pins on the first pair.
# Returns the buses that link stacked pairs.
proc agora::pair_middle {lower upper dummies first} {
    namespace upvar ::agora::rule bus_clear clear bus_pitch pitch bus bus via via \
        diff_enclosure enclosure metal1_enclosure metal1_enclosure track track
    set row_lower [lindex $lower 0]
    set base [expr {[lindex [dict get $row_lower box] 3] + $clear}]
    set levels {}
    foreach key {DA.below DB.below S DA.above DB.above} index {0 1 2 3 4} {
        dict set levels $key [expr {$base + $index * $pitch}]
    }
    set reach {}
    foreach item [list $lower $upper] {
        lassign $item row side
        lassign [dict get $row box] - y0 - y1
        foreach net [dict get $row nets] x [dict get $row strips] {
            set key [expr {$net eq "S" ? "S" : "$net.$side"}]
            set level [dict get $levels $key]
            if {$side eq "below"} {
                column $net $x [expr {$y0 + $enclosure - $metal1_enclosure}] [expr {$level + $bus}]
            } else {
                column $net $x $level [expr {$y1 - $enclosure + $metal1_enclosure}]
            }
            via1 $net $x [expr {$level + $bus / 2}]
            dict lappend reach $net $x
        }
    }

    # drain buses over every unit, joined on Metal3 at the outer sources
    set strips [dict get $row_lower strips]
    set sources [list [lindex $strips $dummies] [lindex $strips end-$dummies]]
    set buses {}
    foreach key {DA.below DB.below DA.above DB.above} {
        set net [lindex [split $key .] 0]
        dict set buses $key [bus_over $net $sources [dict get $levels $key]]
    }
    dict set buses S [bus_over S [dict get $reach S] [dict get $levels S]]
    foreach net {DA DB} x $sources {
        set y1_jumper [expr {[dict get $levels $net.below] + ($bus - $via) / 2 - 50}]
        set y2_jumper [expr {[dict get $levels $net.above] + ($bus + $via) / 2 + 50}]
        wire $net metal3 [expr {$x - $track / 2}] $y1_jumper [expr {$x + $track / 2}] $y2_jumper
        foreach side {below above} {
            set y [expr {[dict get $levels $net.$side] + $bus / 2}]
            via2 $net $x $y
        }
    }
    if {$first} {
        foreach key {DA.below DB.below S} {
            pin [lindex [split $key .] 0] metal2 {*}[dict get $buses $key]
        }
    }
    return [dict create DA [dict get $buses DA.below] DB [dict get $buses DB.above] S [dict get $buses S]]
}

# Buses of stacked row pairs joined on Metal3 outside the gate links: DA on
# the left from its bus next to the lower row, DB on the right from its bus
# next to the upper row, S on both sides beyond them.
proc agora::pair_bus_links {buses_all left right} {
    namespace upvar ::agora::rule via via track track track_pitch track_pitch link_gap gap
    set step [expr {$gap + $track}]
    set links [list DA [expr {$left - $step}] DB [expr {$right + $step}] \
        S [expr {$left - $step - $track_pitch}] S [expr {$right + $step + $track_pitch}]]
    foreach {net x} $links {
        set ys {}
        foreach buses $buses_all {
            lassign [dict get $buses $net] x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2}]
            lappend ys $y
            if {$x < $x1} {
                wire $net metal2 [expr {$x - $via / 2 - 50}] $y1 [expr {$x1 + $via}] $y2
            } else {
                wire $net metal2 [expr {$x2 - $via}] $y1 [expr {$x + $via / 2 + 50}] $y2
            }
            via2 $net $x $y
        }
        wire $net metal3 [expr {$x - $track / 2}] [expr {[tcl::mathfunc::min {*}$ys] - $via / 2 - 50}] \
            [expr {$x + $track / 2}] [expr {[tcl::mathfunc::max {*}$ys] + $via / 2 + 50}]
    }
}
