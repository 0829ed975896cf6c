# tcltest reads argv, which holds Magic's own options
set argv {}

# Magic carries on after a script error, so any error ends in exit 1 here.
if {[catch {
    package require tcltest
    namespace import tcltest::*

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require agora

    set run [file join $root build test ties.[pid]]
    set cells [file join $run cells]
    set refused [file join $run refused]
    file delete -force $run
    file mkdir $cells $refused
    set agora::outdir $cells

    # HELPERS

    source [file join $root tests generator_calls.tcl]

    # Manifest of a variant drawn by this call, so that agora::fingers and
    # agora::wires still hold its shapes.
    proc fresh {generator params} {
        set name [agora::$generator $params]
        if {![llength $agora::wires]} {
            error "$name was drawn before, so its shapes are not recorded"
        }
        drawn_manifest $name
    }

    # name, pins and ng of each device line
    proc device_lines {name} {
        set channel [open [file join $::cells $name.spice]]
        set lines [split [read $channel] \n]
        close $channel
        set devices {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[string match X* [lindex $words 0]]} {
                lappend devices [list [string range [lindex $words 0] 1 end] [lrange $words 1 end-4] \
                    [string range [lindex $words end] 3 end]]
            }
        }
        return $devices
    }

    source [file join $root tests balance.tcl]

    # B - A in x and the heights of A and B (um)
    proc placement {manifest} {
        lassign [dict get $manifest centroids A] xa ya
        lassign [dict get $manifest centroids B] xb yb
        format "%.3f %.3f %.3f" [expr {$xb - $xa}] $ya $yb
    }

    # the tie count that auto takes, from the plan alone
    proc pair_auto {params} {
        set wf [expr {[agora::to_nm pair w [dict get $params w]] / [dict get $params nf]}]
        set l [agora::to_nm pair l [dict get $params l]]
        set plan [agora::pair_plan [dict get $params pattern] [expr {[dict get $params nf] / 2}] [dict get $params rows]]
        llength [dict get [agora::pair_ties [dict merge $params {ties auto}] $wf $l $plan] boundaries]
    }

    proc mirror_auto {params} {
        set order [agora::mirror_order [agora::mirror_ratio [dict get $params ratio]]]
        set geometry [agora::mirror_geometry [dict get $params type] \
            [expr {[agora::to_nm mirror w [dict get $params w]] / 2}] [agora::to_nm mirror l [dict get $params l]] \
            [expr {[agora::to_nm mirror wc [dict get $params wc]] / 2}] [agora::to_nm mirror lc [dict get $params lc]] \
            $order [dict get $params dummies] [expr {[dict get $params diode] eq "reference"}]]
        llength [dict get [agora::mirror_ties [dict merge $params {ties auto}] $geometry $order] boundaries]
    }

    # count of the manifest's tie record and whether its distance is within
    # the 20 um of LU.a and LU.b
    proc tie_outcome {manifest} {
        set distance [dict get $manifest ties distance]
        list [dict get $manifest ties count] [expr {$distance <= $agora::rule::tie_distance / 1000.0 ? "within" : "past"}]
    }

    # count of the manifest's tie record and whether its drawn distance lies
    # past the 19.8 um that the plan keeps to
    proc untied_outcome {manifest} {
        set limit [expr {($agora::rule::tie_distance - $agora::rule::tie_model_error) / 1000.0}]
        set distance [dict get $manifest ties distance]
        list [dict get $manifest ties count] [expr {$distance > $limit ? "past the plan" : "within the plan"}]
    }

    # boundaries of a plan
    proc planned {args} {
        dict get [agora::ties_plan {*}$args] boundaries
    }

    # Space (um) from each tie box to the nearest device Activ on its left
    # and on its right, from the fingers of the variant drawn last, with the
    # rows of those neighbours that the tie does not cover from end to end.
    proc tie_spaces {manifest} {
        set diffusions [lsort -unique [lmap finger $agora::fingers {lindex $finger 8}]]
        set spaces {}
        foreach box [dict get $manifest ties boxes] {
            lassign [lmap value $box {expr {round($value * 1000)}}] x1 y1 x2 y2
            set left {}
            set right {}
            foreach diffusion $diffusions {
                lassign $diffusion u1 v1 u2 v2
                if {$v2 <= $y1 || $v1 >= $y2} continue
                if {$u2 <= $x1} {
                    lappend left [list [expr {$x1 - $u2}] $v1 $v2]
                } elseif {$u1 >= $x2} {
                    lappend right [list [expr {$u1 - $x2}] $v1 $v2]
                } else {
                    lappend spaces "Activ under the tie at [agora::um $x1] [agora::um $y1]"
                }
            }
            foreach side {left right} {
                set near [lindex [lsort -integer -index 0 [set $side]] 0]
                if {$near eq ""} {
                    lappend spaces "no Activ $side of the tie at [agora::um $x1] [agora::um $y1]"
                    continue
                }
                lassign $near space v1 v2
                lappend spaces [agora::um $space]
                if {$v1 < $y1 || $v2 > $y2} {
                    lappend spaces "the tie at [agora::um $x1] [agora::um $y1] leaves its $side row uncovered"
                }
            }
        }
        lsort -unique $spaces
    }

    # B lines against the tie boxes and the height of the variant's metal
    # wiring, from the variant drawn last
    proc line_problems {manifest} {
        set metal [lmap wire $agora::wires {
            expr {[lindex $wire 1] in {metal1 metal2 metal3} ? $wire : [continue]}
        }]
        set low [agora::um [tcl::mathfunc::min {*}[lmap wire $metal {lindex $wire 3}]]]
        set high [agora::um [tcl::mathfunc::max {*}[lmap wire $metal {lindex $wire 5}]]]
        lassign [dict get $manifest bbox] - bottom - top
        set lines [dict get $manifest ties lines]
        set boxes [dict get $manifest ties boxes]
        set problems {}
        if {[llength $lines] != [dict get $manifest ties count]} {
            lappend problems "[llength $lines] lines for [dict get $manifest ties count] ties"
        }
        foreach line $lines {
            lassign $line x1 y1 x2 y2
            if {$y1 > $low} {
                lappend problems "the line at $x1 starts at $y1 um, above the lowest metal at $low um"
            }
            if {$y2 < $high} {
                lappend problems "the line at $x1 ends at $y2 um, below the highest metal at $high um"
            }
            if {$y1 < $bottom || $y2 > $top} {
                lappend problems "the line at $x1 reaches out of the variant's box"
            }
            set column [lmap box $boxes {
                lassign $box u1 v1 u2 v2
                expr {$u1 <= $x1 && $x2 <= $u2 ? $box : [continue]}
            }]
            if {![llength $column]} {
                lappend problems "the line at $x1 crosses no tie"
            }
            foreach box $column {
                lassign $box u1 v1 u2 v2
                if {$v1 < $y1 || $v2 > $y2} {
                    lappend problems "the line at $x1 misses part of the tie at $u1 $v1"
                }
                if {abs(($u1 + $u2) - ($x1 + $x2)) > 1e-6} {
                    lappend problems "the line at $x1 is off the centre of the tie at $u1 $v1"
                }
            }
        }
        return $problems
    }

    # Stand-in for a generator's model: pieces of count x pitch + ends laid
    # out as the drawing lays them, one row 100 um tall and the box around.
    proc stand_in {pitch ends counts} {
        set pieces [agora::ties_model $counts $pitch $ends]
        list $pieces {{0 100000}} [list 0 0 [lindex $pieces end 1] 100000]
    }

    # the model's distance in um
    proc reach {args} {
        agora::um [expr {round([agora::ties_distance {*}$args])}]
    }

    proc plan_error {args} {
        if {![catch {agora::ties_plan {*}$args} message options]} {
            return "accepted as $message"
        }
        list [dict get $options -errorcode] $message
    }

    test tech-name {Magic has loaded the kit the generators draw for} -body {
        agora::check_tech [tech name]
    } -result {}

    # SPLIT AND PIECES
    test split-two {a row of six units split at 2 and 4} -body {
        agora::ties_split {a b c d e f} {2 4}
    } -result {{a b} {c d} {e f}}

    test split-unsorted {boundaries given out of order} -body {
        agora::ties_split {a b c d e f} {4 2}
    } -result {{a b} {c d} {e f}}

    test split-none {no boundary leaves the row whole} -body {
        agora::ties_split {a b c d e f} {}
    } -result {{a b c d e f}}

    test split-single {one unit between two ties} -body {
        agora::ties_split {a b c d e f g h i} {4 5}
    } -result {{a b c d} e {f g h i}}

    test piece-longer-right {pieces of 3 and 7 units} -body {
        agora::ties_piece 10 {3}
    } -result 7

    test piece-longer-left {pieces of 7 and 3 units} -body {
        agora::ties_piece 10 {7}
    } -result 7

    test piece-middle {pieces of 2, 7 and 3 units} -body {
        agora::ties_piece 12 {9 2}
    } -result 7

    test piece-none {no tie} -body {
        agora::ties_piece 10 {}
    } -result 10

    # BALANCE OF A PLAN
    # Row of six units with ties at 2 and 4: units 0 and 1 have no tie to
    # their left, 2 and 3 one, 4 and 5 two, and each group needs one on
    # average.
    foreach {label groups result} {
        balanced              {A {0 5} B {1 4} C {2 3}} 1
        balanced-reversed     {C {2 3} B {1 4} A {0 5}} 1
        off-last              {A {0 5} B {1 3}}         0
        off-first             {B {1 3} A {0 5}}         0
        off-right             {A {0 5} B {2 4}}         0
        off-right-first       {B {2 4} A {0 5}}         0
    } {
        test balanced-$label {groups of a row of six against ties at 2 and 4} -body {
            agora::ties_balanced $groups {2 4}
        } -result $result
    }

    test balanced-centre {A B A B with one tie at the centre} -body {
        agora::ties_balanced {A {0 2} B {1 3}} {2}
    } -result 1

    test balanced-centre-single {the single units of 2,1,1 cannot share one centre tie} -body {
        agora::ties_balanced {0 {0 3} 1 1 2 2} {2}
    } -result 0

    test balanced-none {no tie keeps every group} -body {
        agora::ties_balanced {A {0 1} B {2 3}} {}
    } -result 1

    # CHOICE OF BOUNDARIES
    set interdigitated_six {A {0 2 4} B {1 3 5}}
    set mirror_144 {0 4 1 {0 3 6 7} 2 {1 2 5 8}}

    test choose-six-one {one tie in A B A B A B has no place} -body {
        agora::ties_choose 6 1 $interdigitated_six
    } -result {}

    test choose-six-two {two ties in A B A B A B} -body {
        agora::ties_choose 6 2 $interdigitated_six
    } -result {2 4}

    test choose-odd-row {one tie in the nine units of 1,4,4 has no centre boundary} -body {
        agora::ties_choose 9 1 $mirror_144
    } -result {}

    test choose-mirror-two {two ties in 1,4,4 leave the reference unit between them} -body {
        agora::ties_choose 9 2 $mirror_144
    } -result {4 5}

    test choose-too-many {as many ties as units} -body {
        agora::ties_choose 4 4 {A {0 3} B {1 2}}
    } -result {}

    test choose-none {no tie} -body {
        agora::ties_choose 4 0 {A {0 3} B {1 2}}
    } -result {}

    # DUMMIES BESIDE TIES
    set piece {{DUM S top} {A GA 0} {A GA 0} {DUM S top}}

    test tie-dummies-first {the first of three pieces, a tie on its right} -body {
        agora::tie_dummies $piece 0 3
    } -result {{DUM S top} {A GA 0} {A GA 0} {DUMT S top}}

    test tie-dummies-middle {the middle of three pieces, ties on both sides} -body {
        agora::tie_dummies $piece 1 3
    } -result {{DUMT S top} {A GA 0} {A GA 0} {DUMT S top}}

    test tie-dummies-last {the last of three pieces, a tie on its left} -body {
        agora::tie_dummies $piece 2 3
    } -result {{DUMT S top} {A GA 0} {A GA 0} {DUM S top}}

    test tie-dummies-whole {a row without ties} -body {
        agora::tie_dummies $piece 0 1
    } -result $piece

    test tie-dummies-two {two dummies at each end of the middle piece} -body {
        agora::tie_dummies [concat {{DUM S top}} $piece {{DUM S top}}] 1 3
    } -result {{DUMT S top} {DUMT S top} {A GA 0} {A GA 0} {DUMT S top} {DUMT S top}}

    test tie-dummies-without {a piece without dummies} -body {
        agora::tie_dummies {{A GA 0} {B GB 0}} 1 3
    } -result {{A GA 0} {B GB 0}}

    # DISTANCE MODEL
    # The ring is taken 1 um beyond the box, a tie column 0.3 um beyond a
    # piece, and each point reaches the nearer of them in x or the ring in y.
    test distance-ring-in-y {one piece 30 um long, a row 4 um tall in a box 1 um beyond it} -body {
        reach {{0 30000}} {{0 4000}} {0 -1000 30000 5000}
    } -result 4.000

    # Each piece reaches 10.65 um from its middle: 9.65 um of half piece and
    # 1 um to the ring or 0.3 um to the tie column past the other half.
    test distance-two-pieces {two pieces of 20 um beside a tie column, a row 50 um tall} -body {
        reach {{0 20000} {20900 40900}} {{0 50000}} {0 0 40900 50000}
    } -result 10.650

    test distance-extra {the same with the tie 0.4 um wider, 0.2 um more on each side} -body {
        reach {{0 20000} {20900 40900}} {{0 50000}} {0 0 40900 50000} 400
    } -result 10.750

    test distance-rows-apart {two rows 2 um tall 28 um apart reach the ring 3 um away} -body {
        reach {{0 60000}} {{0 2000} {30000 32000}} {0 0 60000 32000}
    } -result 3.000

    test distance-box-wider {a box 10 um left of the piece: its left end lies 2 um from the ring on its right} -body {
        reach {{0 1000}} {{0 1000}} {-10000 -50000 1000 50000}
    } -result 2.000

    # PLANS OF AUTO
    # Four units of 9 um and the ends make a piece L um long, whose middle
    # lies (L + 2 um) / 2 from the ring: 19.795, 19.8 and 19.805 um, about
    # the 19.8 um that the plan keeps to, 0.2 um inside the rule.
    set groups_abba {A {0 3} B {1 2}}
    foreach {label ends result} {under 1590 {} at 1600 {} past 1610 2} {
        test plan-auto-$label "auto with the stand-in model $label the plan's limit" -body {
            planned pair auto 4 $groups_abba [list stand_in 9000 $ends]
        } -result $result
    }

    test plan-auto-distances {the stand-in's distances without ties} -body {
        lmap ends {1590 1600 1610} {reach {*}[stand_in 9000 $ends 4]}
    } -result {19.795 19.800 19.805}

    test plan-auto-distance {the plan returns the model's distance of the ties it takes} -body {
        agora::um [expr {round([dict get [agora::ties_plan pair auto 4 $groups_abba [list stand_in 9000 1610]] distance])}]
    } -result [reach {*}[stand_in 9000 1610 {2 2}]]

    test plan-auto-none {no count up to the most brings the units within reach} -body {
        plan_error pair auto 12 {A {0 3 4 7 8 11} B {1 2 5 6 9 10}} [list stand_in 100000 0]
    } -result {{AGORA PARAM pair} {agora::pair: no placement of inner ties in a row of 12 units brings every active point within 20.000 um of a tie; use more rows or shorter fingers}}

    test plan-given-zero {a count of 0 takes no tie, however far the model reads} -body {
        set plan [agora::ties_plan pair 0 4 $groups_abba [list stand_in 9000 1610]]
        list [dict get $plan boundaries] [agora::um [expr {round([dict get $plan distance])}]]
    } -result {{} 19.805}

    test plan-given-two {a count of 2 is drawn as asked, even within reach without ties} -body {
        planned pair 2 4 $groups_abba [list stand_in 9000 1590]
    } -result {1 3}

    test plan-given-unplaced {a count with no balanced placement} -body {
        plan_error mirror 1 9 $mirror_144 [list error "no model"]
    } -result {{AGORA PARAM mirror} {agora::mirror: parameter 'ties' = 1 has no placement in a row of 9 units that keeps the centroids; an odd count needs an even number of units}}

    # REFUSED VALUES
    set base {type nmos w 3.2 l 0.45 nf 4 pattern interdigitated rows 1 dummies 1}
    foreach {label change pattern} {
        negative       {ties -1}                 {parameter 'ties' must be auto or a whole number of tie columns, not '-1'}
        text           {ties x}                  {parameter 'ties' must be auto or a whole number of tie columns, not 'x'}
        leading-zero   {ties 01}                 {parameter 'ties' must be auto or a whole number of tie columns, not '01'}
        fraction       {ties 1.5}                {parameter 'ties' must be auto or a whole number of tie columns, not '1.5'}
        empty          {ties {}}                 {parameter 'ties' must be auto or a whole number of tie columns, not ''}
        word           {ties Auto}               {parameter 'ties' must be auto or a whole number of tie columns, not 'Auto'}
        unbalanced     {nf 6 w 4.8 ties 1}       {parameter 'ties' = 1 has no placement in a row of 6 units that keeps the centroids*}
        three-of-four  {ties 3}                  {parameter 'ties' = 3 has no placement in a row of 4 units that keeps the centroids*}
        as-many-as-units {ties 4}                {parameter 'ties' = 4 has no placement in a row of 4 units that keeps the centroids*}
        finger-narrow  {w 2.38 ties 1}           {parameter 'w' gives 0.595 um a finger, below the 0.600 um that inner ties need}
        centroid-narrow {w 4.76 nf 8 pattern centroid rows 2 ties 2} {parameter 'w' gives 0.595 um a finger, below the 0.600 um that inner ties need}
    } {
        test pair-refused-$label {the pair refuses the tie request} -body {
            refusal pair [dict merge $base $change]
        } -match glob -result "0 files: agora::pair: $pattern"
    }

    foreach {label change} {
        finger-least    {w 2.4 ties 1}
        centroid-least  {w 4.8 nf 8 pattern centroid rows 2 ties 2}
        zero            {ties 0}
        auto            {ties auto}
    } {
        test pair-drawn-$label {at the limit} -body {
            drawn pair [dict merge $base $change]
        } -result 3
    }

    # A pair always has an even number of units a row, so the row without a
    # centre boundary is that of a mirror of odd unit count.
    set mirror_base {type nmos w 1.2 l 0.45 wc 1.2 lc 0.45 ratio 2,1,1 dummies 1 diode none}
    foreach {label change pattern} {
        text           {ties x}                   {parameter 'ties' must be auto or a whole number of tie columns, not 'x'}
        negative       {ties -1}                  {parameter 'ties' must be auto or a whole number of tie columns, not '-1'}
        odd-row        {ratio 1,4,4 ties 1}       {parameter 'ties' = 1 has no placement in a row of 9 units that keeps the centroids*}
        singles        {ties 1}                   {parameter 'ties' = 1 has no placement in a row of 4 units that keeps the centroids*}
        even-count     {ties 4}                   {parameter 'ties' = 4 has no placement in a row of 4 units that keeps the centroids}
        finger-narrow  {w 1.19 ties 2}            {parameters 'w' and 'wc' give fingers of 0.595 um and 0.600 um, and inner ties need 0.600 um}
        cascode-narrow {wc 1.19 ties 2}           {parameters 'w' and 'wc' give fingers of 0.600 um and 0.595 um, and inner ties need 0.600 um}
    } {
        test mirror-refused-$label {the mirror refuses the tie request} -body {
            refusal mirror [dict merge $mirror_base $change]
        } -match glob -result "0 files: agora::mirror: $pattern"
    }

    test mirror-drawn-finger-least {fingers of 0.6 um take two ties} -body {
        drawn mirror [dict merge $mirror_base {ties 2}]
    } -result 3

    # CENTROIDS AND WIRING WITH TIES
    # Fingers of 0.8 um. One tie keeps both centroids only on the centre
    # boundary of a row of 4 or 8 units, so 6 units take two.
    set cases {
        interdigitated 1 4 1
        interdigitated 1 6 2
        interdigitated 1 8 1
        centroid 2 8 1
        centroid 2 8 2
        centroid 4 8 1
        centroid 4 16 2
    }
    set unit_pitch [format %.3f [expr {2 * (450 + $agora::rule::inner_strip) / 1000.0}]]
    foreach type {nmos pmos} {
        foreach {pattern rows nf ties} $cases {
            foreach dummies {0 1} {
                set label $type-$pattern$rows-nf$nf-dummies$dummies-ties$ties
                set params [list type $type w [expr {$nf * 0.8}] l 0.45 nf $nf pattern $pattern rows $rows dummies $dummies]
                set offset $unit_pitch
                if {$pattern eq "centroid"} {
                    set offset 0.000
                }

                test placement-$label {B - A and the heights of A and B as without ties} -body {
                    set plain [placement [drawn_manifest [agora::pair [dict merge $params {ties 0}]]]]
                    set tied [placement [drawn_manifest [agora::pair [dict merge $params [list ties $ties]]]]]
                    list [lindex $tied 0] [expr {$tied eq $plain ? "as without ties" : "$tied, and $plain without ties"}]
                } -result [list $offset "as without ties"]

                test balance-$label {GA matches GB and DA matches DB with the ties drawn} -body {
                    balance_problems [drawn_manifest [agora::pair [dict merge $params [list ties $ties]]]]
                } -result {}

                test matching-$label {A and B placed alike in every piece} -body {
                    agora::matching [drawn_manifest [agora::pair [dict merge $params [list ties $ties]]]]
                } -result {}
            }
        }
    }

    # MIRROR OFFSETS WITH TIES
    foreach type {nmos pmos} {
        foreach {ratio diode ties} {1,4,4 reference 2 2,1,1 none 2 3,5 none 2 1,3,3 none 2} {
            set label $type-[string map {, x} $ratio]-ties$ties
            set params [list type $type w 1.2 l 0.45 wc 1.2 lc 0.45 ratio $ratio dummies 1 diode $diode]

            test mirror-offsets-$label {the branch offsets as without ties} -body {
                set plain [drawn_manifest [agora::mirror [dict merge $params {ties 0}]]]
                set tied [drawn_manifest [agora::mirror [dict merge $params [list ties $ties]]]]
                list [dict get $tied ties count] \
                    [expr {[dict get $tied offsets] eq [dict get $plain offsets] ? "as without ties" \
                        : "[dict get $tied offsets], and [dict get $plain offsets] without ties"}]
            } -result [list $ties "as without ties"]

            test mirror-matching-$label {every branch at its least offset with the ties drawn} -body {
                agora::mirror_matching [drawn_manifest [agora::mirror [dict merge $params [list ties $ties]]]]
            } -result {}
        }
    }

    # AUTO AT THE LIMIT
    # Sizes found from the plan's model, which keeps to 19.8 um. A centroid
    # pair of two rows, nf 8 and l 4 um is long enough that its height
    # decides: fingers of 17.9 um leave a point 19.8 um from the ring and
    # 17.905 um one 19.805 um away. With fingers of 30 um the row decides,
    # and its side margin differs by type: l 3.265 um (NMOS) or 3.225 um
    # (PMOS) gives 19.795 um and 5 nm more 19.82 um, and nf 12, a unit more
    # on each side of the row centre, takes a tie.
    set pair_sizes {
        nmos {
            finger-under  {w 143.2 l 4 nf 8}      0
            finger-over   {w 143.24 l 4 nf 8}     1
            length-under  {w 240 l 3.265 nf 8}    0
            length-over   {w 240 l 3.27 nf 8}     1
            units-over    {w 360 l 3.265 nf 12}   1
        }
        pmos {
            finger-under  {w 143.2 l 4 nf 8}      0
            finger-over   {w 143.24 l 4 nf 8}     1
            length-under  {w 240 l 3.225 nf 8}    0
            length-over   {w 240 l 3.23 nf 8}     1
            units-over    {w 360 l 3.225 nf 12}   1
        }
    }
    foreach type {nmos pmos} {
        foreach {label size ties} [dict get $pair_sizes $type] {
            set params [dict merge [list type $type pattern centroid rows 2 dummies 1] $size]

            test auto-model-pair-$type-$label {the plan's tie count on this side of the limit} -body {
                expr {[pair_auto $params] > 0}
            } -result $ties

            # length-under and the under side of units-over are one variant
            test auto-drawn-pair-$type-$label {the drawn variant has the plan's ties and its distance within the limit} -body {
                set outcome [tie_outcome [drawn_manifest [agora::pair $params]]]
                list [expr {[lindex $outcome 0] > 0}] [lindex $outcome 1]
            } -result [list $ties within]
        }
        foreach {label size ties} [dict get $pair_sizes $type] {
            if {!$ties} continue
            set params [dict merge [list type $type pattern centroid rows 2 dummies 1 ties 0] $size]
            test auto-drawn-pair-$type-$label-untied {without ties the drawn variant is past the plan's limit} -body {
                untied_outcome [drawn_manifest [agora::pair $params]]
            } -result {0 {past the plan}}
        }
    }

    # A 1,4,4 mirror of l 2 um, wc 4 um and lc 1 um: w is two fingers, so
    # 10 nm of w is a 5 nm step of the finger.
    set mirror_sizes {
        nmos under {w 63.6}  0
        nmos over  {w 63.61} 1
        pmos under {w 63.2}  0
        pmos over  {w 63.21} 1
    }
    foreach {type label size ties} $mirror_sizes {
        set params [dict merge [list type $type l 2 wc 4 lc 1 ratio 1,4,4 dummies 1 diode reference] $size]

        test auto-model-mirror-$type-$label {the plan's tie count on this side of the limit} -body {
            expr {[mirror_auto $params] > 0}
        } -result $ties

        test auto-drawn-mirror-$type-$label {the drawn variant has the plan's ties and its distance within the limit} -body {
            set outcome [tie_outcome [drawn_manifest [agora::mirror $params]]]
            list [expr {[lindex $outcome 0] > 0}] [lindex $outcome 1]
        } -result [list $ties within]

        if {$ties} {
            test auto-drawn-mirror-$type-$label-untied {without ties the drawn variant is past the plan's limit} -body {
                untied_outcome [drawn_manifest [agora::mirror [dict merge $params {ties 0}]]]
            } -result {0 {past the plan}}
        }
    }

    # SHORT TIES
    # A tie of a row of short fingers grows past the row to 0.635 um or
    # more, so that the pSD around its 0.3 um tap holds the 0.25 um2 of
    # pSD.k. At 0.6 um fingers it then holds two contacts. At 0.605 um it
    # holds one, and its Metal1 grows to 0.4 um for M1.d and the endcap of
    # V1.c1. Drawings without these failed the kit deck at both widths.
    foreach type {nmos pmos} {
        foreach {w result} {2.4 {0.640 0.600} 2.42 {0.635 0.400}} {
            test tie-short-$type-w$w {a tie of a row of short fingers: Activ and Metal1 heights} -body {
                set manifest [fresh pair [list type $type w $w l 0.5 nf 4 pattern interdigitated rows 1 dummies 0 ties 1]]
                lassign [lindex [dict get $manifest ties boxes] 0] - y1 - y2
                set metal [lmap shape $agora::wires {
                    lassign $shape net layer - low - high
                    expr {$net eq "B" && $layer eq "metal1" ? $high - $low : [continue]}
                }]
                list [format %.3f [expr {$y2 - $y1}]] [agora::um [lindex $metal 0]]
            } -result $result
        }
    }

    # DRAWN TIES
    # Fingers of 0.9 um, unused elsewhere in this file, so that each
    # variant is drawn here with its shapes recorded.
    set drawn_ties {
        pair   {type nmos w 7.2 l 0.45 nf 8 pattern interdigitated rows 1 dummies 1 ties 1}
        pair   {type pmos w 5.4 l 0.45 nf 6 pattern interdigitated rows 1 dummies 0 ties 2}
        pair   {type nmos w 7.2 l 0.45 nf 8 pattern centroid rows 2 dummies 2 ties 2}
        pair   {type pmos w 14.4 l 0.45 nf 16 pattern centroid rows 4 dummies 1 ties 2}
        mirror {type nmos w 1.8 l 0.45 wc 1.8 lc 0.45 ratio 1,4,4 dummies 1 diode reference ties 2}
        mirror {type pmos w 1.8 l 0.5 wc 1.8 lc 0.5 ratio 3,5 dummies 0 diode none ties 2}
        mirror {type nmos w 1.8 l 0.45 wc 1.8 lc 2 ratio 2,1,1 dummies 0 diode none ties 2}
    }
    foreach {generator params} $drawn_ties {
        set label $generator-[dict get $params type]-[join [lmap key {nf rows ratio dummies} {
            expr {[dict exists $params $key] ? "$key[string map {, x} [dict get $params $key]]" : [continue]}
        }] -]
        test tie-boxes-$label {every tie 0.3 um from the device Activ on both sides, over the rows beside it; its B line across the wiring} -body {
            set manifest [fresh $generator $params]
            list [tie_spaces $manifest] [line_problems $manifest]
        } -result {0.300 {}}
    }

    # dummies beside ties in the subcircuit: name, pins and fingers
    foreach {label params want} {
        ties0-dummies0 {ties 0 dummies 0} {}
        ties0-dummies1 {ties 0 dummies 1} {{DUM {S S S B} 2}}
        ties1-dummies0 {ties 1 dummies 0} {}
        ties1-dummies1 {ties 1 dummies 1} {{DUM {S S S B} 2} {DUMT {S S S B} 2}}
        ties1-dummies2 {ties 1 dummies 2} {{DUM {S S S B} 4} {DUMT {S S S B} 4}}
    } {
        test subcircuit-pair-$label {DUMT only with ties and dummies, two fingers for each dummy beside a tie} -body {
            set name [agora::pair [dict merge {type nmos w 5.6 l 0.45 nf 8 pattern interdigitated rows 1} $params]]
            lmap device [device_lines $name] {
                expr {[string match DUM* [lindex $device 0]] ? $device : [continue]}
            }
        } -result $want
    }

    test subcircuit-pair-centroid {two ties across four rows and two dummies: 32 DUMT fingers} -body {
        set name [agora::pair {type nmos w 12.8 l 0.45 nf 16 pattern centroid rows 4 dummies 2 ties 2}]
        lsearch -inline -index 0 [device_lines $name] DUMT
    } -result {DUMT {S S S B} 32}

    test subcircuit-mirror {two ties of 1,4,4 with a dummy: DUMT on the mirror row only} -body {
        set name [agora::mirror {type nmos w 1.2 l 0.45 wc 1.2 lc 0.45 ratio 1,4,4 dummies 1 diode reference ties 2}]
        lmap device [device_lines $name] {
            expr {[string match DUM* [lindex $device 0]] ? $device : [continue]}
        }
    } -result {{DUM {S S S B} 2} {DUMC {GC GC GC B} 2} {DUMT {S S S B} 4}}

    test subcircuit-mirror-untied {no DUMT without ties} -body {
        set name [agora::mirror {type nmos w 1.2 l 0.45 wc 1.2 lc 0.45 ratio 1,4,4 dummies 1 diode reference ties 0}]
        lsearch -index 0 [device_lines $name] DUMT
    } -result -1

    # the count of the manifest against the _t suffix and the boundaries
    foreach {generator params} [concat $drawn_ties {
        pair   {type nmos w 5.6 l 0.45 nf 8 pattern interdigitated rows 1 dummies 1 ties 0}
        pair   {type nmos w 144.84 l 4 nf 8 pattern centroid rows 2 dummies 1 ties auto}
        pair   {type nmos w 360 l 3.39 nf 12 pattern centroid rows 2 dummies 1 ties auto}
        mirror {type pmos w 64.01 l 2 wc 4 lc 1 ratio 1,4,4 dummies 1 diode reference ties auto}
        mirror {type nmos w 1.2 l 0.45 wc 1.2 lc 0.45 ratio 1,4,4 dummies 1 diode reference ties 0}
    }] {
        set label $generator-[dict get $params type]-w[agora::name_number [dict get $params w]]-ties[dict get $params ties]
        if {[dict exists $params ratio]} {
            append label -[string map {, x} [dict get $params ratio]]
        } else {
            append label -[dict get $params pattern]
        }
        test suffix-$label {the manifest's tie count is the count in the variant's name} -body {
            set name [agora::$generator $params]
            set count [dict get [drawn_manifest $name] ties count]
            set suffix [expr {[regexp {_t([0-9]+)$} $name -> number] ? $number : 0}]
            list [expr {$count == $suffix}] [expr {$count == [llength [dict get [drawn_manifest $name] ties boundaries]]}]
        } -result {1 1}
    }

    # TOTALS
    set failed $tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "test_ties.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]
