# tcltest reads argv, which holds Magic's own options
set argv {}

# Magic carries on after a script error, so any error ends in exit 1 here.
if {[catch {
    package require tcltest
    namespace import tcltest::*

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require agora

    set run [file join $root build test structures.[pid]]
    set cells [file join $run cells]
    set refused [file join $run refused]
    file delete -force $run
    file mkdir $cells $refused
    set agora::outdir $cells

    # HELPERS

    source [file join $root tests generator_calls.tcl]

    # ports, and name pins model w l ng of each device line
    proc subcircuit {name} {
        set channel [open [file join $::cells $name.spice]]
        set lines [split [read $channel] \n]
        close $channel
        set ports {}
        set devices {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq ".subckt"} {
                set ports [lrange $words 2 end]
            } elseif {[string match X* [lindex $words 0]]} {
                lassign [lrange $words end-3 end] model w l ng
                if {![regexp {^w=([0-9.]+)u$} $w -> w] || ![regexp {^l=([0-9.]+)u$} $l -> l]
                        || ![regexp {^ng=([0-9]+)$} $ng -> ng]} {
                    error "cannot read the sizes of '$line'"
                }
                lappend devices [list [string range [lindex $words 0] 1 end] \
                    [lrange $words 1 end-4] $model [format %g $w] [format %g $l] $ng]
            } elseif {[lindex $words 0] ni {"" .ends}} {
                error "cannot read the line '$line'"
            }
        }
        return [list $ports $devices]
    }

    # A and B of a unit plan: equal unit counts and one centroid
    proc centroid_problems {plan} {
        set units {}
        foreach row $plan {
            foreach side $row {
                dict incr units $side
            }
        }
        foreach side {A B} {
            if {![dict exists $units $side]} {
                return "the plan holds no unit of $side"
            }
        }
        set problems {}
        if {[dict get $units A] != [dict get $units B]} {
            lappend problems "A has [dict get $units A] units and B [dict get $units B]"
        }
        set centres [agora::plan_centroids $plan]
        foreach axis {x y} index {0 1} unit {{unit pitches} rows} {
            set a [lindex [dict get $centres A] $index]
            set b [lindex [dict get $centres B] $index]
            if {abs($a - $b) > 1e-9} {
                lappend problems [format "A and B differ in %s: %.3f and %.3f %s" $axis $a $b $unit]
            }
        }
        return [join $problems "; "]
    }

    # A and B of a drawn pair, from the manifest centroids (um)
    proc centroid_gap {manifest} {
        set centres [dict get $manifest centroids]
        lassign [dict get $centres A] xa ya
        lassign [dict get $centres B] xb yb
        if {abs($xa - $xb) > 1e-3 || abs($ya - $yb) > 1e-3} {
            return "A at $xa $ya um and B at $xb $yb um"
        }
        return {}
    }

    source [file join $root tests balance.tcl]

    # branches whose offset is off by more than 1e-3
    proc offset_misses {got want} {
        set misses {}
        if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
            return [list "branches [dict keys $got], not [dict keys $want]"]
        }
        dict for {branch value} $want {
            if {abs([dict get $got $branch] - $value) > 1e-3} {
                lappend misses "branch $branch at [dict get $got $branch], not $value"
            }
        }
        return $misses
    }

    test tech-name {Magic has loaded the kit the generators draw for} -body {
        agora::check_tech [tech name]
    } -result {}

    # CENTROID PLAN
    foreach rows {2 4 6} {
        foreach m {1 2 3} {
            set nf [expr {2 * $rows * $m}]
            test plan-centroid-rows$rows-nf$nf {A and B of the plan share one centroid} -body {
                set plan [agora::pair_plan centroid [expr {$nf / 2}] $rows]
                list [llength $plan] [lsort -unique [lmap row $plan {llength $row}]] \
                    [centroid_problems $plan]
            } -result [list $rows [expr {$nf / $rows}] {}]
        }
    }

    # CENTROID DRAWN
    # Every finger is 0.5 um wide.
    foreach type {nmos pmos} {
        foreach {rows nf} {2 4 2 8 4 8 4 16} {
            foreach dummies {0 1} {
                test drawn-centroid-$type-rows$rows-nf$nf-dummies$dummies {A and B of the drawn pair share one centroid} -body {
                    centroid_gap [drawn_manifest [agora::pair [list type $type w [expr {$nf * 0.5}] \
                        l 0.45 nf $nf pattern centroid rows $rows dummies $dummies]]]
                } -result {}
            }
        }
    }

    # CENTROID CHECK
    test centroid-check-real {the plan of rows 2, nf 12 passes} -body {
        centroid_problems [agora::pair_plan centroid 6 2]
    } -result {}

    test centroid-check-row-copied {the second row a copy of the first} -body {
        set plan [agora::pair_plan centroid 6 2]
        centroid_problems [lreplace $plan 1 1 [lindex $plan 0]]
    } -result {A and B differ in x: 2.333 and 2.667 unit pitches}

    test centroid-check-row-swapped {A and B swapped in the third of four rows} -body {
        set plan [agora::pair_plan centroid 4 4]
        centroid_problems [lreplace $plan 2 2 [string map {A B B A} [lindex $plan 2]]]
    } -result {A and B differ in x: 0.750 and 0.250 unit pitches}

    test centroid-check-row-swapped-six {A and B swapped in the first row of six units} -body {
        set plan [agora::pair_plan centroid 6 2]
        centroid_problems [lreplace $plan 0 0 [string map {A B B A} [lindex $plan 0]]]
    } -result {A and B differ in x: 2.667 and 2.333 unit pitches}

    # A row of ABBA is its own mirror image, so swapping A and B in it
    # leaves both centroids where they were.
    test centroid-check-row-swapped-symmetric {A and B swapped in a row of ABBA} -body {
        set plan [agora::pair_plan centroid 8 4]
        centroid_problems [lreplace $plan 0 0 [string map {A B B A} [lindex $plan 0]]]
    } -result {}

    test centroid-check-rows-split {A all in the lower row, B in the upper} -body {
        centroid_problems {{A A} {B B}}
    } -result {A and B differ in y: 0.000 and 1.000 rows}

    test centroid-check-unit-turned {a unit of A turned to B} -body {
        centroid_problems {{A B} {B B}}
    } -result {A has 1 units and B 3; A and B differ in x: 0.000 and 0.667 unit pitches; A and B differ in y: 0.000 and 0.667 rows}

    test centroid-check-side-missing {a plan with no A} -body {
        centroid_problems {{B B} {B B}}
    } -result {the plan holds no unit of A}

    # INTERDIGITATED CENTROIDS
    # A unit is two gates and two inner strips (its drain and its share of
    # the sources), so the unit pitch is 2 x (0.45 + 0.38) = 1.66 um.
    set unit_pitch [format %.3f [expr {2 * (450 + $agora::rule::inner_strip) / 1000.0}]]
    foreach type {nmos pmos} {
        foreach nf {4 6} {
            test drawn-interdigitated-$type-nf$nf {B sits one unit pitch right of A, at the same height} -body {
                set centres [dict get [drawn_manifest [agora::pair [list type $type w [expr {$nf * 0.5}] \
                    l 0.45 nf $nf pattern interdigitated rows 1 dummies 1]]] centroids]
                lassign [dict get $centres A] xa ya
                lassign [dict get $centres B] xb yb
                list [format %.3f [expr {$xb - $xa}]] [format %.3f [expr {abs($yb - $ya)}]]
            } -result [list $unit_pitch 0.000]
        }
    }

    # STRAP AND BUS BALANCE
    foreach type {nmos pmos} {
        foreach {pattern rows nf} {interdigitated 1 4 interdigitated 1 6 centroid 2 4 centroid 2 8 centroid 4 8} {
            foreach dummies {0 1 2} {
                test balance-$type-$pattern$rows-nf$nf-dummies$dummies {GA matches GB and DA matches DB} -body {
                    balance_problems [drawn_manifest [agora::pair [list type $type w [expr {$nf * 0.5}] \
                        l 0.45 nf $nf pattern $pattern rows $rows dummies $dummies]]]
                } -result {}
            }
        }
    }

    # HALF TURN
    # A shape {net layer x1 y1 x2 y2} (nm) turned by 180 degrees about a
    # centre given as span {2x 2y} (nm), with A and B exchanged if asked.
    proc turned {shape span exchange} {
        if {[llength $shape] != 6} {
            error "cannot turn '$shape'"
        }
        lassign $shape net layer x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is integer -strict $value]} {
                error "cannot turn '$shape': $value is not a whole number of nm"
            }
        }
        lassign $span span_x span_y
        if {$exchange} {
            set net [swap $net]
        }
        return [list $net $layer [expr {$span_x - $x2}] [expr {$span_y - $y2}] \
            [expr {$span_x - $x1}] [expr {$span_y - $y1}]]
    }

    proc counted {keys} {
        set counts {}
        foreach key [lsort $keys] {
            dict incr counts $key
        }
        return $counts
    }

    # Shapes that the turn with A and B exchanged puts on no shape of the
    # exchanged net: kept if they land on their own net, none otherwise.
    # Both given as "net layer" with a count.
    proc turned_shapes {shapes span} {
        if {![llength $shapes]} {
            error "no shapes to turn"
        }
        set drawn {}
        foreach shape $shapes {
            dict set drawn $shape 1
        }
        set kept {}
        set none {}
        foreach shape $shapes {
            if {[dict exists $drawn [turned $shape $span 1]]} continue
            if {[dict exists $drawn [turned $shape $span 0]]} {
                lappend kept [lrange $shape 0 1]
            } else {
                lappend none [lrange $shape 0 1]
            }
        }
        return [list kept [counted $kept] none [counted $none]]
    }

    # Every crossing of two nets on two layers, as the pair of "net layer"
    # in order and the box where the two shapes overlap.
    proc crossings_at {wires} {
        set found {}
        set count [llength $wires]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $wires $i] net layer x1 y1 x2 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $wires $j] other other_layer u1 v1 u2 v2
                if {$other eq $net || $other_layer eq $layer} continue
                if {![agora::overlap [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2]]} continue
                lappend found [list {*}[lsort [list "$net $layer" "$other $other_layer"]] \
                    [expr {max($x1, $u1)}] [expr {max($y1, $v1)}] [expr {min($x2, $u2)}] [expr {min($y2, $v2)}]]
            }
        }
        return [lsort $found]
    }

    # Crossings found only after the turn (added) and only before it (lost),
    # counted by the two "net layer" they join.
    proc turned_crossings {wires span} {
        set before [crossings_at $wires]
        set after [crossings_at [lmap shape $wires {turned $shape $span 1}]]
        set added [lmap crossing $after {expr {$crossing in $before ? [continue] : [lrange $crossing 0 1]}}]
        set lost [lmap crossing $before {expr {$crossing in $after ? [continue] : [lrange $crossing 0 1]}}]
        return [list added [counted $added] lost [counted $lost]]
    }

    # Finger rows of the manifest after the turn: the last row first, each
    # read from its right end, so the strips of every finger change sides.
    proc turned_rows {rows exchange} {
        set result {}
        foreach row [lreverse $rows] {
            set fingers {}
            foreach finger [lreverse [dict get $row fingers]] {
                lassign $finger device gate left right
                if {$exchange} {
                    set device [string map {A B B A} $device]
                    lassign [lmap net [list $gate $left $right] {swap $net}] gate left right
                }
                lappend fingers [list $device $gate $right $left]
            }
            set strips [lreverse [dict get $row strips]]
            if {$exchange} {
                set strips [lmap net $strips {swap $net}]
            }
            lappend result [dict create fingers $fingers strips $strips]
        }
        return $result
    }

    proc rows_outcome {rows} {
        if {![llength $rows]} {
            error "no finger rows to turn"
        }
        if {[turned_rows $rows 1] eq $rows} {
            return exchanged
        }
        if {[turned_rows $rows 0] eq $rows} {
            return kept
        }
        return none
    }

    # Centre of the turn (um): the common centroid of A and B, or in an
    # interdigitated pair, where B sits one unit pitch right of A, their
    # midpoint.
    proc turn_centre {manifest} {
        if {![dict exists $manifest centroids A] || ![dict exists $manifest centroids B]} {
            error "the manifest has no centroids of A and B"
        }
        set a [dict get $manifest centroids A]
        set b [dict get $manifest centroids B]
        if {[dict exists $manifest params pattern] && [dict get $manifest params pattern] eq "interdigitated"} {
            return [lmap u $a v $b {expr {($u + $v) / 2.0}}]
        }
        if {$a ne $b} {
            error "A at $a um and B at $b um have no common centre"
        }
        return $a
    }

    # The turn of a pair about the centre of A and B, from its manifest and
    # the shapes that the generator recorded for it.
    proc half_turn {manifest wires cuts} {
        set centre [turn_centre $manifest]
        set span {}
        foreach value $centre {
            set doubled [expr {$value * 2000}]
            if {abs($doubled - round($doubled)) > 1e-6} {
                error "the centre $centre um is off the half-nm grid"
            }
            lappend span [expr {round($doubled)}]
        }
        return [list rows [rows_outcome [dict get $manifest rows]] \
            {*}[turned_shapes [concat $wires $cuts] $span] {*}[turned_crossings $wires $span]]
    }

    # The generator keeps the shapes of the cell it drew last, and none of a
    # variant that was already in memory.
    proc half_turn_drawn {params} {
        set name [agora::pair [dict merge {type nmos l 0.45 pattern centroid} $params]]
        if {![llength $agora::wires]} {
            error "$name was drawn before, so its shapes are not recorded"
        }
        half_turn [drawn_manifest $name] $agora::wires $agora::cuts
    }

    # Four units a row (ABBA over BAAB) land on the pair itself with A and B
    # exchanged. The widths are unused elsewhere in this file, so that every
    # variant is drawn here.
    foreach {nf rows dummies} {8 2 0 8 2 1 16 4 0 16 4 2} {
        test half-turn-four-units-nf$nf-rows$rows-dummies$dummies {every shape, crossing and finger lands on its exchanged twin} -body {
            half_turn_drawn [list w [expr {$nf * 0.6}] nf $nf rows $rows dummies $dummies]
        } -result {rows exchanged kept {} none {} added {} lost {}}
    }

    # Two units a row (A B over B A) fail the exchange. Straps, buses, links
    # and sources land on their twins, but each unit of A lands on the other
    # unit of A. Its gate poly and drain contacts fall on A's own, and its
    # drain columns, their vias and its gate contacts on nothing, because each
    # runs to a bus or strap that has gone over to B. The crossings that move
    # are the same kinds in the same numbers, so the counts per net agree.
    foreach {nf rows dummies} {4 2 0 4 2 1 8 4 0 8 4 2} {
        set units [expr {$nf / 2}]
        set moved [list {{DA metal1} {DB metal2}} [expr {$units / 2}] {{DA metal2} {DB metal1}} [expr {$units / 2}] \
            {{DA metal2} {GA poly}} $units {{DA metal2} {GB poly}} $units {{DB metal2} {GA poly}} $units \
            {{DB metal2} {GB poly}} $units {{GA metal1} {GB poly}} $nf {{GA poly} {GB metal1}} $nf]
        test half-turn-two-units-nf$nf-rows$rows-dummies$dummies {the units of A land on A, the wiring on B} -body {
            half_turn_drawn [list w [expr {$nf * 0.6}] nf $nf rows $rows dummies $dummies]
        } -result [list rows kept \
            kept [list {DA hvndc} $units {DB hvndc} $units {GA poly} $nf {GB poly} $nf] \
            none [list {DA metal1} $units {DA via1} $units {DB metal1} $units {DB via1} $units {GA pc} $nf {GB pc} $nf] \
            added $moved lost $moved]
    }

    # Interdigitated rows ABAB... turned about the midpoint of A and B, and
    # centroid pairs with ties. The tie columns lie in pairs about the row
    # centre, so they land on themselves. One tie keeps the centroids only
    # on the centre boundary of a row of 4 or 8 units, so nf 6 takes two.
    foreach type {nmos pmos} {
        foreach {nf ties} {4 0 6 0 8 0 4 1 8 1 6 2} {
            foreach dummies {0 1 2} {
                test half-turn-interdigitated-$type-nf$nf-dummies$dummies-ties$ties {every shape, crossing and finger lands on its exchanged twin} -body {
                    half_turn_drawn [list type $type w [expr {$nf * 0.7}] nf $nf pattern interdigitated rows 1 \
                        dummies $dummies ties $ties]
                } -result {rows exchanged kept {} none {} added {} lost {}}
            }
        }
        foreach {nf rows ties} {8 2 1 8 2 2 16 4 2} {
            test half-turn-centroid-$type-nf$nf-rows$rows-ties$ties {every shape, crossing and finger lands on its exchanged twin} -body {
                half_turn_drawn [list type $type w [expr {$nf * 0.7}] nf $nf rows $rows dummies 1 ties $ties]
            } -result {rows exchanged kept {} none {} added {} lost {}}
        }
    }

    # HALF TURN ON HAND-MADE SHAPES
    # GA strap below and GB strap above the centre at 500, 500 nm
    set centred {centroids {A {0.5 0.5} B {0.5 0.5}} rows {{fingers {{A GA S DA}} strips {S DA}} {fingers {{B GB DB S}} strips {DB S}}}}
    set halves {
        {GA metal1 0 0 1000 200}
        {GB metal1 0 800 1000 1000}
    }

    test half-turn-hand-twins {GA and GB straps on either side of the centre} -body {
        half_turn $centred $halves {}
    } -result {rows exchanged kept {} none {} added {} lost {}}

    test half-turn-hand-kept {GA on both sides of the centre} -body {
        half_turn $centred [lreplace $halves 1 1 {GA metal1 0 800 1000 1000}] {}
    } -result {rows exchanged kept {{GA metal1} 2} none {} added {} lost {}}

    test half-turn-hand-gb-moved {GB 5 nm higher} -body {
        half_turn $centred [lreplace $halves 1 1 {GB metal1 0 805 1000 1005}] {}
    } -result {rows exchanged kept {} none {{GA metal1} 1 {GB metal1} 1} added {} lost {}}

    test half-turn-hand-ga-moved {GA 5 nm to the right} -body {
        half_turn $centred [lreplace $halves 0 0 {GA metal1 5 0 1005 200}] {}
    } -result {rows exchanged kept {} none {{GA metal1} 1 {GB metal1} 1} added {} lost {}}

    test half-turn-hand-cut {a DA contact without its DB twin} -body {
        half_turn $centred $halves {{DA hvndc 100 100 260 260}}
    } -result {rows exchanged kept {} none {{DA hvndc} 1} added {} lost {}}

    test half-turn-hand-crossing-twins {GA poly under GB and GB poly under GA} -body {
        half_turn $centred [concat $halves {{GA poly 400 700 500 900} {GB poly 500 100 600 300}}] {}
    } -result {rows exchanged kept {} none {} added {} lost {}}

    test half-turn-hand-crossing-alone {GA poly under GB only} -body {
        half_turn $centred [concat $halves {{GA poly 400 700 500 900}}] {}
    } -result {rows exchanged kept {} none {{GA poly} 1} added {{{GA metal1} {GB poly}} 1} lost {{{GA poly} {GB metal1}} 1}}

    test half-turn-hand-crossing-after {GB poly under GA only} -body {
        half_turn $centred [concat $halves {{GB poly 500 100 600 300}}] {}
    } -result {rows exchanged kept {} none {{GB poly} 1} added {{{GA poly} {GB metal1}} 1} lost {{{GA metal1} {GB poly}} 1}}

    test half-turn-hand-rows-kept {the upper row a turned copy of the lower} -body {
        half_turn [dict replace $centred rows {{fingers {{A GA S DA}} strips {S DA}} {fingers {{A GA DA S}} strips {DA S}}}] $halves {}
    } -result {rows kept kept {} none {} added {} lost {}}

    test half-turn-hand-rows-none {one finger row alone} -body {
        half_turn [dict replace $centred rows {{fingers {{A GA S DA}} strips {S DA}}}] $halves {}
    } -result {rows none kept {} none {} added {} lost {}}

    test half-turn-hand-no-shapes {no recorded shapes} -body {
        half_turn $centred {} {}
    } -returnCodes error -result {no shapes to turn}

    test half-turn-hand-no-rows {no finger rows} -body {
        half_turn [dict replace $centred rows {}] $halves {}
    } -returnCodes error -result {no finger rows to turn}

    test half-turn-hand-no-centroids {a manifest without centroids} -body {
        half_turn [dict remove $centred centroids] $halves {}
    } -returnCodes error -result {the manifest has no centroids of A and B}

    test half-turn-hand-apart {A and B 5 nm apart} -body {
        half_turn [dict replace $centred centroids {A {0.5 0.5} B {0.505 0.5}}] $halves {}
    } -returnCodes error -result {A at 0.5 0.5 um and B at 0.505 0.5 um have no common centre}

    test half-turn-hand-off-grid {a centre off the half-nm grid} -body {
        half_turn [dict replace $centred centroids {A {0.5002 0.5} B {0.5002 0.5}}] $halves {}
    } -returnCodes error -result {the centre 0.5002 0.5 um is off the half-nm grid}

    test half-turn-hand-half-nm {a centre on a half nm} -body {
        half_turn [dict replace $centred centroids {A {0.5005 0.5} B {0.5005 0.5}}] \
            {{GA metal1 0 0 1000 200} {GB metal1 1 800 1001 1000}} {}
    } -result {rows exchanged kept {} none {} added {} lost {}}

    test half-turn-hand-garbled {a shape with a corner missing} -body {
        half_turn $centred [list {*}$halves {GA metal1 0 0 1000}] {}
    } -returnCodes error -result {cannot turn 'GA metal1 0 0 1000'}

    test half-turn-hand-text {a shape with a corner in um} -body {
        half_turn $centred [list {*}$halves {GA metal1 0 0 1.0 200}] {}
    } -returnCodes error -result {cannot turn 'GA metal1 0 0 1.0 200': 1.0 is not a whole number of nm}

    # B one unit pitch right of A, about 500, 500 nm
    set beside [dict replace $centred params {pattern interdigitated} centroids {A {0.4 0.5} B {0.6 0.5}}]

    test half-turn-hand-midpoint {an interdigitated pair turned about the midpoint of A and B} -body {
        half_turn $beside $halves {}
    } -result {rows exchanged kept {} none {} added {} lost {}}

    test half-turn-hand-midpoint-common {an interdigitated manifest with one centroid for A and B} -body {
        half_turn [dict replace $beside centroids {A {0.5 0.5} B {0.5 0.5}}] $halves {}
    } -result {rows exchanged kept {} none {} added {} lost {}}

    test half-turn-hand-midpoint-moved {B 10 nm further right moves the centre by 5 nm} -body {
        half_turn [dict replace $beside centroids {A {0.4 0.5} B {0.61 0.5}}] $halves {}
    } -result {rows exchanged kept {} none {{GA metal1} 1 {GB metal1} 1} added {} lost {}}

    test half-turn-hand-midpoint-half-nm {a midpoint on a half nm} -body {
        half_turn [dict replace $beside centroids {A {0.4 0.5} B {0.601 0.5}}] \
            {{GA metal1 0 0 1000 200} {GB metal1 1 800 1001 1000}} {}
    } -result {rows exchanged kept {} none {} added {} lost {}}

    test half-turn-hand-midpoint-off-grid {a midpoint off the half-nm grid} -body {
        half_turn [dict replace $beside centroids {A {0.4 0.5} B {0.6003 0.5}}] $halves {}
    } -returnCodes error -match glob -result {the centre 0.5001* 0.5 um is off the half-nm grid}

    test half-turn-hand-centroid-apart {a centroid pattern named in the manifest still needs one centre} -body {
        half_turn [dict replace $beside params {pattern centroid}] $halves {}
    } -returnCodes error -result {A at 0.4 0.5 um and B at 0.6 0.5 um have no common centre}

    test half-turn-drawn-before {a variant already in memory has no recorded shapes} -body {
        half_turn_drawn {w 4.8 nf 8 rows 2 dummies 0}
    } -returnCodes error -match glob -result {agora_pair_nmos_w4p8_*_cc2 was drawn before, so its shapes are not recorded}

    # MIRROR INTERLEAVE
    # Expected orders from the rule: pairs of positions mirrored about the
    # centre go to one branch each; the smallest odd branch takes the centre
    # of an odd row, two odd branches split the innermost pair, and the other
    # pairs go out in turn to the branch furthest behind its share. Twins of
    # 1,4,4 share their four pairs as mirror images (-4 -1 +2 +3 and
    # -3 -2 +1 +4 unit positions). In 3,3 the pairs at 1.5 and 2.5 go one
    # each way, 1,3,3 is split alike about its centre unit, and 1,5,5, whose
    # split cannot reach the centre, trades the outer sides of the pairs at 2
    # and 3 (-4 -2 -1 +3 +4 against -5 -3 +1 +2 +5).
    # Offsets of the manifest are in finger pitches, twice the unit positions.
    foreach {ratio order positions fingers} {
        {1 4}   {1 1 0 1 1}         {0 0.0 1 0.0}            {0 0 1 0}
        {1 4 4} {1 2 2 1 0 2 1 1 2} {0 0.0 1 0.0 2 0.0}      {0 0 1 0 2 0}
        {3 3}   {1 0 0 1 1 0}       {0 0.166667 1 -0.166667} {0 0.333333 1 -0.333333}
        {1 3 3} {2 1 1 0 2 2 1}     {0 0.0 1 0.0 2 0.0}      {0 0 1 0 2 0}
        {1 5 5} {2 1 2 1 1 0 2 2 1 1 2} {0 0.0 1 0.0 2 0.0}  {0 0 1 0 2 0}
        {2 1 1} {0 1 2 0}           {0 0.0 1 -0.5 2 0.5}     {0 0 1 -1 2 1}
        {1 1}   {0 1}               {0 -0.5 1 0.5}           {0 -1 1 1}
        {3 5}   {1 0 1 0 1 1 0 1}   {0 -0.166667 1 0.1}      {0 -0.333333 1 0.2}
    } {
        set label [join $ratio x]
        test mirror-order-$label {the branch of each unit position} -body {
            agora::mirror_order $ratio
        } -result $order

        test mirror-order-offsets-$label {the centroid offset of each branch, in unit positions} -body {
            offset_misses [agora::order_offsets [agora::mirror_order $ratio]] $positions
        } -result {}

        test mirror-drawn-$label {the drawn order and finger offsets} -body {
            set manifest [drawn_manifest [agora::mirror [list type nmos w 0.6 l 0.45 wc 0.6 lc 0.45 \
                ratio $ratio]]]
            list [dict get $manifest order] [offset_misses [dict get $manifest offsets] $fingers]
        } -result [list $order {}]
    }

    test mirror-drawn-comma-ratio {the ratio 2,1,1 given as text} -body {
        dict get [drawn_manifest [agora::mirror {type pmos w 0.6 l 0.45 wc 0.6 lc 0.45 ratio 2,1,1}]] offsets
    } -result {0 0.0000 1 -1.0000 2 1.0000}

    # MIRROR TWINS
    # Drain net of a branch, G for a diode-connected reference.
    proc drain_net {manifest branch} {
        expr {$branch == 0 && [dict get $manifest params diode] eq "reference" ? "G" : "D$branch"}
    }

    # Crossings of a drain net, counted by what is crossed: own or twin inner
    # nodes, the twin's drain, and other nets by branch or name.
    proc crossing_kinds {crossings net own twin twin_drain} {
        set kinds {}
        if {![dict exists $crossings $net]} {
            return $kinds
        }
        dict for {other count} [dict get $crossings $net] {
            if {[regexp {^m([0-9]+)_[0-9]+$} $other -> branch]} {
                set kind [expr {$branch == $own ? "own units" : $branch == $twin ? "twin units" : "units of $branch"}]
            } elseif {$other eq $twin_drain} {
                set kind "twin drain"
            } else {
                set kind $other
            }
            dict incr kinds $kind $count
        }
        return $kinds
    }

    # Metal2 length, cuts and crossings of the drain nets of every twin
    proc twin_problems {manifest} {
        set counts [agora::mirror_ratio [dict get $manifest params ratio]]
        set nets [dict get $manifest nets]
        set crossings [dict get $manifest crossings]
        set problems {}
        foreach {first second} [agora::mirror_twins $counts] {
            set a [drain_net $manifest $first]
            set b [drain_net $manifest $second]
            foreach net [list $a $b] {
                if {![dict exists $nets $net]} {
                    lappend problems "no net $net"
                }
            }
            if {![dict exists $nets $a] || ![dict exists $nets $b]} continue
            set bus_a [expr {[dict exists $nets $a length metal2] ? [dict get $nets $a length metal2] : 0}]
            set bus_b [expr {[dict exists $nets $b length metal2] ? [dict get $nets $b length metal2] : 0}]
            if {$bus_a != $bus_b} {
                lappend problems "$a has a bus of $bus_a um and $b of $bus_b um"
            }
            if {[lsort -stride 2 [dict get $nets $a cuts]] ne [lsort -stride 2 [dict get $nets $b cuts]]} {
                lappend problems "$a has cuts [dict get $nets $a cuts] and $b [dict get $nets $b cuts]"
            }
            set kinds_a [crossing_kinds $crossings $a $first $second $b]
            set kinds_b [crossing_kinds $crossings $b $second $first $a]
            foreach kind [lsort -unique [concat [dict keys $kinds_a] [dict keys $kinds_b]]] {
                set count_a [expr {[dict exists $kinds_a $kind] ? [dict get $kinds_a $kind] : 0}]
                set count_b [expr {[dict exists $kinds_b $kind] ? [dict get $kinds_b $kind] : 0}]
                if {$count_a != $count_b} {
                    lappend problems "$a crosses $kind $count_a times and $b $count_b times"
                }
            }
        }
        return $problems
    }

    # The twins of 2,2 and 1,6,6 cannot be mirror images with their centroids
    # on the row centre, so they keep whole pairs and are not listed here. A
    # diode reference is left out of twins too, as G carries the gate wiring.
    foreach type {nmos pmos} {
        foreach {ratio dummies diode} {
            1,4,4 1 reference
            1,4,4 0 none
            2,1,1 0 none
            3,3   2 none
            1,3,3 1 reference
            4,4   0 none
            6,6   1 none
            4,4,4 0 none
            1,8,8 1 reference
        } {
            test mirror-twins-$type-[string map {, x} $ratio]-d$dummies-$diode {twin drain buses of equal length over the same nets} -body {
                twin_problems [drawn_manifest [agora::mirror [list type $type w 1 l 0.45 wc 1 lc 0.45 \
                    ratio $ratio dummies $dummies diode $diode]]]
            } -result {}
        }
    }

    test mirror-twins-levels {the twins of 1,4,4 lie on neighbouring levels above the reference} -body {
        set manifest [drawn_manifest [agora::mirror {type nmos w 1 l 0.45 wc 1 lc 0.45 ratio 1,4,4 diode reference}]]
        set levels {}
        foreach pin [dict get $manifest pins] {
            lassign $pin net layer - y
            if {$net in {D1 D2}} {
                dict set levels $net $y
            }
        }
        set bottoms [lsort -real [dict values $levels]]
        list [expr {[dict get $levels D2] < [dict get $levels D1]}] \
            [format %.3f [expr {[lindex $bottoms 1] - [lindex $bottoms 0]}]]
    } -result [list 1 [format %.3f [expr {$agora::rule::bus_pitch / 1000.0}]]]

    test mirror-twins-mirrored {each twin of 1,8,8 is the mirror image of the other} -body {
        set order [agora::mirror_order {1 8 8}]
        string equal [lreverse $order] [string map {1 2 2 1} $order]
    } -result 1

    # The comparison itself on a drawn 1,4,4 with one bus lengthened and
    # one crossing added, each on either twin.
    set twins [drawn_manifest [agora::mirror {type nmos w 1 l 0.45 wc 1 lc 0.45 ratio 1,4,4 diode reference}]]
    foreach {label net} {d1 D1 d2 D2} {
        test mirror-twins-check-longer-$label {a longer bus on $net} -body {
            set manifest $twins
            dict set manifest nets $net length metal2 [expr {[dict get $manifest nets $net length metal2] + 0.5}]
            twin_problems $manifest
        } -match glob -result "{D1 has a bus of * um and D2 of * um}"

        test mirror-twins-check-crossing-$label {one crossing of S more on $net} -body {
            set manifest $twins
            dict set manifest crossings $net S 1
            twin_problems $manifest
        } -result [list [expr {$net eq "D1" ? "D1 crosses S 1 times and D2 0 times" : "D1 crosses S 0 times and D2 1 times"}]]
    }

    test mirror-twins-check-via {a via more on D2} -body {
        set manifest $twins
        dict set manifest nets D2 cuts via1 5
        twin_problems $manifest
    } -result {{D1 has cuts hvndc 4 via1 4 and D2 hvndc 4 via1 5}}

    test mirror-twins-check-net-missing {a manifest without D2} -body {
        set manifest $twins
        dict unset manifest nets D2
        twin_problems $manifest
    } -result {{no net D2}}

    # MIRROR VIEWS
    # Expected lines of a 1,4,4 mirror, M then C of each unit by branch.
    proc mirror_lines {drain0} {
        set lines {}
        foreach branch {0 1 2} count {1 4 4} {
            set drain [expr {$branch == 0 ? $drain0 : "D$branch"}]
            for {set unit 1} {$unit <= $count} {incr unit} {
                lappend lines [list M${branch}_$unit [list m${branch}_$unit G S B] sg13_hv_nmos 0.6 0.45 2]
                lappend lines [list C${branch}_$unit [list $drain GC m${branch}_$unit B] sg13_hv_nmos 0.6 0.45 2]
            }
        }
        return $lines
    }
    set small {type nmos w 0.6 l 0.45 wc 0.6 lc 0.45 ratio 1,4,4}

    test mirror-spice-reference {ports and units of a 1,4,4 mirror with a diode reference} -body {
        subcircuit [agora::mirror [dict merge $small {diode reference dummies 0}]]
    } -result [list {S G GC D1 D2 B} [mirror_lines G]]

    test mirror-spice-reference-drain {C0_1 has its drain on G} -body {
        lindex [lsearch -index 0 -inline [lindex [subcircuit [agora::mirror [dict merge $small {diode reference dummies 0}]]] 1] C0_1] 1 0
    } -result G

    test mirror-spice-none {ports and units of a 1,4,4 mirror without a diode} -body {
        subcircuit [agora::mirror [dict merge $small {diode none dummies 0}]]
    } -result [list {S G GC D0 D1 D2 B} [mirror_lines D0]]

    test mirror-spice-dummies {dummy fingers tied to S and dummy islands tied to GC} -body {
        lassign [subcircuit [agora::mirror [dict merge $small {diode reference dummies 1}]]] ports devices
        list $ports [lrange $devices 0 end-2] [lmap device [lrange $devices end-1 end] {lrange $device 0 2}]
    } -result [list {S G GC D1 D2 B} [mirror_lines G] {{DUM {S S S B} sg13_hv_nmos} {DUMC {GC GC GC B} sg13_hv_nmos}}]

    # MIRROR LIMITS
    set base {type nmos w 0.6 l 0.45 wc 0.6 lc 0.45 ratio 1,4 dummies 0}
    foreach {label change pattern} {
        ratio-empty       {ratio {}}            {*'ratio' is empty}
        ratio-gap         {ratio 1,,4}          {*'ratio' holds '', which is not a whole number*}
        ratio-text        {ratio 1,x,4}         {*'ratio' holds 'x', which is not a whole number*}
        ratio-zero        {ratio 0,4}           {*'ratio' holds '0', which is not a whole number*}
        ratio-leading     {ratio 01,4}          {*'ratio' holds '01', a count with a leading zero}
        ratio-leading-two {ratio 1,02}          {*'ratio' holds '02', a count with a leading zero}
        ratio-one-branch  {ratio 4}             {*'ratio' = '4' has one branch*}
        length-nmos       {l 0.445}             {*'l' = 0.445 um is below the sg13_hv_nmos minimum of 0.45 um}
        length-pmos       {type pmos l 0.395}   {*'l' = 0.395 um is below the sg13_hv_pmos minimum of 0.4 um}
        cascode-nmos      {lc 0.445}            {*'lc' = 0.445 um is below the sg13_hv_nmos minimum of 0.45 um}
        cascode-pmos      {type pmos lc 0.395}  {*'lc' = 0.395 um is below the sg13_hv_pmos minimum of 0.4 um}
        finger-narrow     {w 0.59}              {*'w' gives 0.295 um a finger, below the 0.300 um*}
        cascode-narrow    {wc 0.59}             {*'wc' gives 0.295 um a finger, below the 0.300 um*}
        finger-split      {w 0.605}             {*'w' = 0.605 um does not split into 2 fingers on the 5 nm grid}
        cascode-split     {wc 0.605}            {*'wc' = 0.605 um does not split into 2 fingers on the 5 nm grid}
        diode-unknown     {diode yes}           {*'diode' must be one of none, reference, not 'yes'}
    } {
        test mirror-refused-$label {one step past the limit} -body {
            refusal mirror [dict merge $base $change]
        } -match glob -result "0 files: agora::mirror: parameter $pattern"
    }

    test mirror-refused-key-unknown {an unknown key} -body {
        refusal mirror [dict merge $base {nf 2}]
    } -match glob -result {0 files: agora::mirror: unknown parameter 'nf'*}

    test mirror-refused-not-dict {parameters that are not a dict} -body {
        refusal mirror {type nmos w}
    } -match glob -result {0 files: agora::mirror: parameters are not a dict*}

    foreach {label change} {
        ratio-two         {ratio 1,4}
        ratio-list        {ratio {1 4}}
        ratio-three       {ratio 1,4,4}
        ratio-ten         {ratio 10,4}
        ratio-two-branch  {ratio 4,1}
        length-nmos       {l 0.45}
        length-pmos       {type pmos l 0.4}
        cascode-nmos      {lc 0.45}
        cascode-pmos      {type pmos lc 0.4}
        finger-contact    {w 0.6}
        cascode-contact   {wc 0.6}
        finger-split      {w 0.61}
        cascode-split     {wc 0.61}
        diode-none        {diode none}
    } {
        test mirror-drawn-limit-$label {at the limit} -body {
            drawn mirror [dict merge $base $change]
        } -result 3
    }

    test mirror-name-long {a long ratio goes into the name as its count and checksum, within the limit} -body {
        set name [agora::mirror [dict merge $base {ratio 1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1 dummies 3 diode reference sensitive 1}]]
        list [string length $name] <= $agora::rule::name_most [regexp {_r30b[0-9a-f]{8}_d3_ref_sensitive$} $name]
    } -match glob -result {* <= 100 1}

    test mirror-name-at-limit {a name of exactly 100 characters keeps its ratio} -body {
        set name [agora::mirror [dict merge $base {ratio 1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1 dummies 10 diode reference sensitive 1}]]
        list [string length $name] [string match *_r1x1x1*_d10_ref_sensitive $name]
    } -result {100 1}

    test mirror-name-past-limit {one branch more gives the count and checksum} -body {
        set name [agora::mirror [dict merge $base {ratio 1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1,1 dummies 10 diode reference sensitive 1}]]
        regexp {_r21b[0-9a-f]{8}_d10_ref_sensitive$} $name
    } -result 1

    test mirror-name-short {a short ratio stays in the name} -body {
        agora::mirror [dict merge $base {ratio 2,1,1 diode none}]
    } -result agora_mirror_nmos_w0p6_l0p45_wc0p6_lc0p45_r2x1x1_d0

    # PAIR LIMITS
    foreach {label params pattern} {
        rows-odd          {nf 12 pattern centroid rows 3}       {parameter 'rows' = 3 must be even and at least 2 with pattern centroid}
        rows-one          {nf 4 pattern centroid rows 1}        {parameter 'rows' = 1 must be even and at least 2 with pattern centroid}
        rows-zero         {nf 4 pattern centroid rows 0}        {parameter 'rows' must be at least 1, not 0}
        fingers-rows      {nf 6 pattern centroid rows 2}        {parameter 'nf' = 6 must be a multiple of 2 x rows = 4 with pattern centroid}
        fingers-rows-four {nf 12 pattern centroid rows 4}       {parameter 'nf' = 12 must be a multiple of 2 x rows = 8 with pattern centroid}
        rows-two          {nf 4 pattern interdigitated rows 2}  {parameter 'rows' = 2 must be 1 with pattern interdigitated*}
        fingers-two       {nf 2 pattern interdigitated rows 1}  {parameter 'nf' = 2 *pattern interdigitated*}
        pattern-unknown   {nf 4 pattern spiral rows 1}          {parameter 'pattern' must be one of interdigitated, centroid, not 'spiral'}
    } {
        test pair-refused-$label {one step past the limit} -body {
            refusal pair [dict merge {type nmos w 6 l 0.45} $params]
        } -match glob -result "0 files: agora::pair: $pattern"
    }

    foreach {label params} {
        rows-two          {nf 4 pattern centroid rows 2}
        rows-four         {nf 8 pattern centroid rows 4}
        fingers-rows      {nf 8 pattern centroid rows 2}
        rows-one          {nf 4 pattern interdigitated rows 1}
    } {
        test pair-drawn-limit-$label {at the limit} -body {
            drawn pair [dict merge {type nmos l 0.45} [list w [expr {[dict get $params nf] * 0.5}]] $params]
        } -result 3
    }

    # SHORT DETECTOR
    proc summary {wires} {
        set agora::wires $wires
        set agora::cuts {}
        agora::net_summary
    }

    test short-edge {two nets touching edge to edge on metal1} -body {
        summary {{GA metal1 0 0 100 100} {GB metal1 100 0 200 100}}
    } -returnCodes error -result {agora: GA and GB touch on metal1 at 0.000 0.000 0.100 0.100}

    test short-edge-reversed {the same two shapes listed the other way round} -body {
        summary {{GB metal1 100 0 200 100} {GA metal1 0 0 100 100}}
    } -returnCodes error -result {agora: GB and GA touch on metal1 at 0.100 0.000 0.200 0.100}

    test short-corner {two nets touching corner to corner} -body {
        summary {{S metal2 0 0 100 100} {DA metal2 100 100 200 200}}
    } -returnCodes error -result {agora: S and DA touch on metal2 at 0.000 0.000 0.100 0.100}

    test short-apart {two nets 5 nm apart on one layer} -body {
        dict get [summary {{GA metal1 0 0 100 100} {GB metal1 105 0 205 100}}] crossings
    } -result {}

    test short-same-net {two shapes of one net touching} -body {
        dict get [summary {{GA metal1 0 0 100 100} {GA metal1 100 0 200 100}}] crossings
    } -result {}

    test crossing-layers {two nets overlapping on different layers} -body {
        dict get [summary {{GA metal1 0 0 100 100} {S metal2 50 50 150 150}}] crossings
    } -result {GA {S 1} S {GA 1}}

    test crossing-abutting {two nets that only abut on different layers} -body {
        dict get [summary {{GA metal1 0 0 100 100} {S metal2 100 0 200 100}}] crossings
    } -result {}

    # FACING RUNS AND OVERLAPS
    # The window is three least spaces: 540 nm on Metal1, 630 nm on Metal2.
    test facing-metal1-window {GB at the window below GA} -body {
        dict get [summary {{GA metal1 0 0 1000 200} {GB metal1 0 740 1000 940}}] facing
    } -result {GA {{GB metal1 0.540} 1.000} GB {{GA metal1 0.540} 1.000}}

    test facing-metal1-past {GB 5 nm past the window} -body {
        dict get [summary {{GA metal1 0 0 1000 200} {GB metal1 0 745 1000 945}}] facing
    } -result {}

    test facing-metal2-window {DA at the window beside S, over half its length} -body {
        dict get [summary {{S metal2 0 0 1000 300} {DA metal2 500 930 1500 1230}}] facing
    } -result {DA {{S metal2 0.630} 0.500} S {{DA metal2 0.630} 0.500}}

    test facing-metal2-past {DA 5 nm past the window} -body {
        dict get [summary {{S metal2 0 0 1000 300} {DA metal2 500 935 1500 1235}}] facing
    } -result {}

    test facing-diagonal {apart along both axes} -body {
        dict get [summary {{GA metal1 0 0 100 100} {GB metal1 200 200 300 300}}] facing
    } -result {}

    test facing-spaces {two shapes of GB at two spaces from GA} -body {
        dict get [summary {{GA metal1 0 0 1000 200} {GB metal1 0 400 300 600} {GB metal1 500 450 1000 650}}] facing
    } -result {GA {{GB metal1 0.200} 0.300 {GB metal1 0.250} 0.500} GB {{GA metal1 0.200} 0.300 {GA metal1 0.250} 0.500}}

    test facing-summed {two shapes of GB at one space from GA} -body {
        dict get [summary {{GA metal1 0 0 1000 200} {GB metal1 0 400 300 600} {GB metal1 500 400 1000 600}}] facing
    } -result {GA {{GB metal1 0.200} 0.800} GB {{GA metal1 0.200} 0.800}}

    test facing-layer-unknown {a layer without a least space stops the summary} -body {
        summary {{S metal1 0 0 1000 200} {S topmetal1 0 0 2000 2000}}
    } -returnCodes error -result {agora: no least space for topmetal1, so the edges that face each other on it cannot be measured}

    test overlap-area {two nets overlapping on different layers} -body {
        dict get [summary {{GA metal1 0 0 100 100} {S metal2 50 50 150 150}}] overlaps
    } -result {GA {S {{metal1 metal2} 0.002500}} S {GA {{metal2 metal1} 0.002500}}}

    test overlap-summed {two shapes of S over one of GA} -body {
        dict get [summary {{GA metal1 0 0 1000 200} {S metal2 0 0 100 300} {S metal2 500 100 700 300}}] overlaps
    } -result {GA {S {{metal1 metal2} 0.040000}} S {GA {{metal2 metal1} 0.040000}}}

    test overlap-abutting {two nets that only abut on different layers} -body {
        dict get [summary {{GA metal1 0 0 100 100} {S metal2 100 0 200 100}}] overlaps
    } -result {}

    # BALANCE CHECK ON HAND-MADE SHAPES
    # Straps GA and GB, buses DA and DB, each net with a poly stub over a bus.
    set straps {
        {GA metal1 0 0 1000 200}
        {GB metal1 0 400 1000 600}
        {DA metal2 0 1000 1000 1300}
        {DB metal2 0 1500 1000 1800}
    }

    test balance-hand-equal {GA over DA as GB over DB} -body {
        balance_problems [summary [concat $straps {{GA poly 100 1050 200 1250} {GB poly 100 1550 200 1750}}]]
    } -result {}

    test balance-hand-ga-longer {GA longer than GB} -body {
        balance_problems [summary [lreplace $straps 0 0 {GA metal1 0 0 1200 200}]]
    } -result {{GA has length 1.200 on metal1 and GB 1.000}}

    test balance-hand-gb-longer {GB longer than GA} -body {
        balance_problems [summary [lreplace $straps 1 1 {GB metal1 0 400 1200 600}]]
    } -result {{GA has length 1.000 on metal1 and GB 1.200}}

    test balance-hand-da-more-cuts {DA with a via more than DB} -body {
        set agora::wires $straps
        set agora::cuts {{DA via1 100 1050 300 1250}}
        balance_problems [agora::net_summary]
    } -result {{DA has cuts 1 on via1 and DB 0}}

    test balance-hand-db-more-cuts {DB with a via more than DA} -body {
        set agora::wires $straps
        set agora::cuts {{DB via1 100 1550 300 1750}}
        balance_problems [agora::net_summary]
    } -result {{DA has cuts 0 on via1 and DB 1}}

    test balance-hand-ga-crosses {S crosses GA only} -body {
        balance_problems [summary [concat $straps {{S poly 100 -50 200 250}}]]
    } -result {{GA crosses S 1 times and GB crosses S 0 times} {GA on metal1 overlaps S on poly by 0.020000 um2 and GB overlaps S by 0.000000 um2}}

    test balance-hand-gb-crosses {S crosses GB only} -body {
        balance_problems [summary [concat $straps {{S poly 100 350 200 650}}]]
    } -result {{GA crosses S 0 times and GB crosses S 1 times} {GA on metal1 overlaps S on poly by 0.000000 um2 and GB overlaps S by 0.020000 um2}}

    test balance-hand-same-bus {GA and GB both over DA} -body {
        balance_problems [summary [concat $straps {{GA poly 100 1050 200 1250} {GB poly 300 1050 400 1250}}]]
    } -result {{GA crosses DA 1 times and GB crosses DB 0 times} {GA crosses DB 0 times and GB crosses DA 1 times} {GA on poly overlaps DA on metal2 by 0.020000 um2 and GB overlaps DB by 0.000000 um2} {GA on poly overlaps DB on metal2 by 0.000000 um2 and GB overlaps DA by 0.020000 um2} {DA crosses GA 1 times and DB crosses GB 0 times} {DA crosses GB 1 times and DB crosses GA 0 times} {DA on metal2 overlaps GA on poly by 0.020000 um2 and DB overlaps GB by 0.000000 um2} {DA on metal2 overlaps GB on poly by 0.020000 um2 and DB overlaps GA by 0.000000 um2}}

    test balance-hand-net-missing {no DB at all} -body {
        balance_problems [summary [lrange $straps 0 2]]
    } -result {{no net DB}}

    test balance-hand-ga-faces {S faces GA only} -body {
        balance_problems [summary [concat $straps {{S metal1 0 -400 1000 -200}}]]
    } -result {{GA faces S on metal1 at 0.200 um over 1.000 um and GB faces S over 0.000 um}}

    test balance-hand-gb-faces {S faces GB only} -body {
        balance_problems [summary [concat $straps {{S metal1 0 800 1000 1000}}]]
    } -result {{GA faces S on metal1 at 0.200 um over 0.000 um and GB faces S over 1.000 um}}

    test balance-hand-facing-space {S faces GA at 0.2 um and GB at 0.25 um} -body {
        balance_problems [summary [concat $straps {{S metal1 0 -400 1000 -200} {S metal1 0 850 1000 950}}]]
    } -result {{GA faces S on metal1 at 0.200 um over 1.000 um and GB faces S over 0.000 um} {GA faces S on metal1 at 0.250 um over 0.000 um and GB faces S over 1.000 um}}

    # One Metal3 crossing of S over each bus, the one over DA wider.
    test balance-hand-da-overlaps {S over more of DA than of DB} -body {
        balance_problems [summary [concat $straps {{S metal3 100 950 300 1350} {S metal3 600 1450 700 1850}}]]
    } -result {{DA on metal2 overlaps S on metal3 by 0.060000 um2 and DB overlaps S by 0.030000 um2}}

    test balance-hand-db-overlaps {S over more of DB than of DA} -body {
        balance_problems [summary [concat $straps {{S metal3 100 950 200 1350} {S metal3 600 1450 800 1850}}]]
    } -result {{DA on metal2 overlaps S on metal3 by 0.030000 um2 and DB overlaps S by 0.060000 um2}}

    test balance-hand-keys-missing {a summary written before facing and overlaps} -body {
        balance_problems [dict remove [summary $straps] facing overlaps]
    } -result {{the summary has no facing} {the summary has no overlaps}}

    # LANDED INTERDIGITATED PAIR
    # Written by the script beside it from the generator that placed both
    # gate straps below the row: lengths, cuts and crossings balance, but the
    # GA strap alone runs beside the columns.
    set landed [file join $root tests cases pair_balance interdigitated_landed.manifest]

    test landed-generated {the manifest names the script that wrote it} -body {
        set channel [open $landed]
        set first [gets $channel]
        close $channel
        list [lindex $first 0] [lindex $first 1 1]
    } -result {generated tests/cases/pair_balance/interdigitated_landed.tcl}

    test balance-landed-interdigitated {GA alone faces the DA, DB and S columns on Metal1} -body {
        balance_problems [agora::read_manifest $landed]
    } -result {{GA faces DA on metal1 at 0.220 um over 0.520 um and GB faces DB over 0.000 um} {GA faces DB on metal1 at 0.220 um over 0.520 um and GB faces DA over 0.000 um} {GA faces S on metal1 at 0.220 um over 0.780 um and GB faces S over 0.000 um} {DA faces GA on metal1 at 0.220 um over 0.520 um and DB faces GB over 0.000 um} {DA faces GB on metal1 at 0.220 um over 0.000 um and DB faces GA over 0.520 um}}

    # TOTALS
    set failed $tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "test_structures.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]
