# tcltest reads argv, which holds Magic's own options
set argv {}

# Magic carries on after a script error, so any error ends in exit 1 here.
if {[catch {
    package require tcltest
    namespace import tcltest::*

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require agora

    set run [file join $root build test matching.[pid]]
    file delete -force $run
    file mkdir $run
    set agora::outdir $run

    # HELPERS
    set devices {
        {name A pins {DA GA S B} tags {}}
        {name B pins {DB GB S B} tags {}}
        {name DUM pins {S S S B} tags dummy}
    }

    proc row_of {owners strips} {
        set fingers {}
        set i 0
        foreach owner $owners {
            lappend fingers [list $owner G$owner [lindex $strips $i] [lindex $strips $i+1]]
            incr i
        }
        return [dict create fingers $fingers strips $strips]
    }

    proc rows_of {args} {
        return [dict create devices $::devices rows $args]
    }

    proc drawn_manifest {name} {
        agora::read_manifest [file join $::run $name.manifest]
    }

    # CHECK ON HAND-MADE ROWS
    test matching-balanced {A and B interleaved in units, one dummy at each end} -body {
        agora::matching [rows_of [row_of {DUM A A B B A A B B DUM} {S S DA S DB S DA S DB S S}]]
    } -result {}

    test matching-dummies-left-more {one dummy more at the left end} -body {
        agora::matching [rows_of [row_of {DUM DUM A A B B DUM} {S S S DA S DB S S}]]
    } -result {{row 0: 2 dummies at the left end, 1 at the right end} {A has 0 and B has 1 fingers at 1 from the row ends} {A has 1 and B has 0 fingers at 3 from the row ends}}

    test matching-dummies-right-more {one dummy more at the right end} -body {
        agora::matching [rows_of [row_of {DUM A A B B DUM DUM} {S S DA S DB S S S}]]
    } -result {{row 0: 1 dummies at the left end, 2 at the right end} {A has 1 and B has 0 fingers at 1 from the row ends} {A has 0 and B has 1 fingers at 3 from the row ends}}

    test matching-blocks {both dummies at the left, A and B in two blocks} -body {
        agora::matching [rows_of [row_of {DUM DUM A A A A B B B B} {S S S DA S DA S DB S DB S}]]
    } -result {{row 0: 2 dummies at the left end, 0 at the right end} {A has 0 and B has 1 fingers at 0 from the row ends} {A has 0 and B has 1 fingers at 1 from the row ends} {A has 2 and B has 0 fingers at 4 from the row ends}}

    test matching-orientation-a-fewer {A has fewer S-D fingers than B} -body {
        agora::matching [rows_of [row_of {A A A B B B} {DA S DA S DB S DB}]]
    } -result {{A has 1 and B has 2 fingers drawn S-D} {A has 2 and B has 1 fingers drawn D-S}}

    test matching-orientation-b-fewer {B has fewer S-D fingers than A} -body {
        agora::matching [rows_of [row_of {B B B A A A} {DB S DB S DA S DA}]]
    } -result {{A has 2 and B has 1 fingers drawn S-D} {A has 1 and B has 2 fingers drawn D-S}}

    test matching-rows-mirrored {rows ABBA and BAAB balance together} -body {
        agora::matching [rows_of [row_of {A B B A} {DA S DB S DA}] [row_of {B A A B} {DB S DA S DB}]]
    } -result {}

    test matching-row-alone {the ABBA row alone does not balance} -body {
        agora::matching [rows_of [row_of {A B B A} {DA S DB S DA}]]
    } -result {{A has 2 and B has 0 fingers at 0 from the row ends} {A has 0 and B has 2 fingers at 1 from the row ends}}

    # GARBLED MANIFESTS
    test matching-not-dict {a manifest that is not a dict} -body {
        agora::matching {devices}
    } -returnCodes error -result {agora::matching: the manifest is not a dict}

    test matching-rows-missing {a manifest written before rows were recorded} -body {
        agora::matching [dict create devices $devices]
    } -returnCodes error -result {agora::matching: the manifest has no rows}

    test matching-rows-empty {a manifest with no row} -body {
        agora::matching [rows_of]
    } -returnCodes error -result {agora::matching: the manifest has no row}

    test matching-device-missing {a manifest without device B} -body {
        agora::matching [dict create devices [lrange $devices 0 0] rows [list [row_of {A A} {S DA S}]]]
    } -returnCodes error -result {agora::matching: the manifest has no device B}

    test matching-strips-short {one strip too few} -body {
        agora::matching [rows_of [dict create fingers {{A GA S DA} {A GA DA S}} strips {S DA}]]
    } -returnCodes error -result {agora::matching: row 0 has 2 fingers and 2 strips}

    test matching-strips-disagree {a finger on other strips than the row lists} -body {
        agora::matching [rows_of [dict create fingers {{A GA S DA} {B GB S DB}} strips {S DA S}]]
    } -returnCodes error -result {agora::matching: finger 1 of row 0 lies on S and DB, but the strips there are DA S}

    test matching-owner-unknown {a finger of no device} -body {
        agora::matching [rows_of [row_of {A C} {S DA S}]]
    } -returnCodes error -result {agora::matching: finger 1 of row 0 belongs to C, which is no device of the manifest}

    test matching-terminals-wrong {A drawn between S and the drain of B} -body {
        agora::matching [rows_of [row_of {A B} {S DB S}]]
    } -returnCodes error -result {agora::matching: finger 0 of row 0 joins S and DB, not the drain and source of A}

    test matching-finger-short {a finger of three words} -body {
        agora::matching [rows_of [dict create fingers {{A S DA}} strips {S DA}]]
    } -returnCodes error -result {agora::matching: cannot read finger 0 of row 0: 'A S DA'}

    # DRAWN PAIRS
    # A finger of 1 um in every variant keeps W on the grid for every nf.
    foreach type {nmos pmos} {
        foreach {pattern rows nf} {interdigitated 1 4 interdigitated 1 6 centroid 2 4 centroid 2 8 centroid 4 8} {
            foreach dummies {0 1 2} {
                test matching-pair-$type-$pattern$rows-nf$nf-dummies$dummies {A and B of a drawn pair are placed alike} -body {
                    agora::matching [drawn_manifest [agora::pair [list type $type w $nf l 1 nf $nf \
                        pattern $pattern rows $rows dummies $dummies]]]
                } -result {}
            }
        }
    }

    test matching-pair-order {the finger order and strip nets of a drawn pair} -body {
        set rows [dict get [drawn_manifest [agora::pair {type nmos w 4 l 1 nf 4 pattern interdigitated rows 1 dummies 1}]] rows]
        list [llength $rows] [lmap finger [dict get [lindex $rows 0] fingers] {lindex $finger 0}] \
            [dict get [lindex $rows 0] strips]
    } -result {1 {DUM A A B B A A B B DUM} {S S DA S DB S DA S DB S S}}

    test matching-pair-order-centroid {the finger order and strip nets of a drawn centroid pair} -body {
        set rows [dict get [drawn_manifest [agora::pair {type nmos w 8 l 1 nf 8 pattern centroid rows 2 dummies 1}]] rows]
        lmap row $rows {
            list [lmap finger [dict get $row fingers] {lindex $finger 0}] [dict get $row strips]
        }
    } -result {{{DUM A A B B B B A A DUM} {S S DA S DB S DB S DA S S}} {{DUM B B A A A A B B DUM} {S S DB S DA S DA S DB S S}}}

    test matching-device-order {the finger order and strip nets of a drawn device} -body {
        dict get [drawn_manifest [agora::device {type nmos w 2 l 1 nf 2}]] rows
    } -result {{fingers {{M G S D} {M G D S}} strips {S D S}}}

    # MIRROR CHECK
    # Unit centroids on a pitch of 2 um, so that a finger pitch is 1 um.
    proc mirror_manifest {ratio order} {
        set centroids {}
        set seen {}
        set position 0
        foreach branch $order {
            dict incr seen $branch
            dict set centroids M${branch}_[dict get $seen $branch] [list [expr {2.0 * $position}] 1.0]
            incr position
        }
        return [dict create params [dict create ratio $ratio] centroids $centroids pitch 2.0]
    }

    proc nudged {manifest unit dx} {
        lassign [dict get $manifest centroids $unit] x y
        dict set manifest centroids $unit [list [expr {$x + $dx}] $y]
        return $manifest
    }

    set least_144 {1 2 2 1 0 2 1 1 2}

    test mirror-check-least {1,4,4 in the generator's order} -body {
        agora::mirror_matching [mirror_manifest 1,4,4 $least_144]
    } -result {}

    test mirror-check-blocks {1,4,4 with each branch in one block} -body {
        agora::mirror_matching [mirror_manifest 1,4,4 {0 1 1 1 1 2 2 2 2}]
    } -result {{branch 0 (1 unit) sits -8.0000 finger pitches off the row centre, where the least is 0} {branch 1 (4 units) sits -3.0000 finger pitches off the row centre, where the least is 0} {branch 2 (4 units) sits +5.0000 finger pitches off the row centre, where the least is 0}}

    test mirror-check-unit-left {a unit of branch 1 one position further left} -body {
        agora::mirror_matching [mirror_manifest 1,4,4 {1 2 1 2 0 2 1 1 2}]
    } -result {{branch 1 (4 units) sits -0.5000 finger pitches off the row centre, where the least is 0} {branch 2 (4 units) sits +0.5000 finger pitches off the row centre, where the least is 0}}

    test mirror-check-unit-right {a unit of branch 1 one position further right} -body {
        agora::mirror_matching [mirror_manifest 1,4,4 {2 1 2 1 0 2 1 1 2}]
    } -result {{branch 1 (4 units) sits +0.5000 finger pitches off the row centre, where the least is 0} {branch 2 (4 units) sits -0.5000 finger pitches off the row centre, where the least is 0}}

    # Moving one unit of branch 1 by dx moves its offset by dx x (1/4 - 1/9).
    test mirror-check-nudge-past {branch 1 at 0.00111 finger pitches} -body {
        agora::mirror_matching [nudged [mirror_manifest 1,4,4 $least_144] M1_1 0.008]
    } -result {{branch 1 (4 units) sits +0.0011 finger pitches off the row centre, where the least is 0}}

    test mirror-check-nudge-within {branch 1 at 0.00097 finger pitches} -body {
        agora::mirror_matching [nudged [mirror_manifest 1,4,4 $least_144] M1_1 0.007]
    } -result {}

    test mirror-check-odd-least {3,5 at 1/3 and 1/5 of a finger pitch} -body {
        agora::mirror_matching [mirror_manifest 3,5 {1 0 1 0 1 1 0 1}]
    } -result {}

    test mirror-check-odd-unit-out {3,5 with the first unit of branch 0 one position further out} -body {
        agora::mirror_matching [mirror_manifest 3,5 {0 1 1 0 1 1 0 1}]
    } -result {{branch 0 (3 units) sits -1.0000 finger pitches off the row centre, where the least is 0.3333} {branch 1 (5 units) sits +0.6000 finger pitches off the row centre, where the least is 0.2}}

    test mirror-check-odd-row {1,3,3 with every branch on the centre} -body {
        agora::mirror_matching [mirror_manifest 1,3,3 {2 1 1 0 2 2 1}]
    } -result {}

    test mirror-check-odd-row-split {1,3,3 with its odd units split and whole pairs} -body {
        agora::mirror_matching [mirror_manifest 1,3,3 {2 1 1 0 2 1 2}]
    } -result {{branch 1 (3 units) sits -0.6667 finger pitches off the row centre, where the least is 0} {branch 2 (3 units) sits +0.6667 finger pitches off the row centre, where the least is 0}}

    test mirror-check-singles {2,1,1 with its single units next to the centre} -body {
        agora::mirror_matching [mirror_manifest 2,1,1 {0 1 2 0}]
    } -result {}

    test mirror-check-singles-out {2,1,1 with its single units at the row ends} -body {
        agora::mirror_matching [mirror_manifest 2,1,1 {1 0 0 2}]
    } -result {{branch 1 (1 unit) sits -3.0000 finger pitches off the row centre, where the least is 1} {branch 2 (1 unit) sits +3.0000 finger pitches off the row centre, where the least is 1}}

    # Single units take the least distances in turn, nearest first, whichever
    # branch they belong to.
    foreach {label offsets flagged} {
        nearest-first  {0 0 1 2 2 4} {branch 2 (1 unit) sits +4.0000 finger pitches off the row centre, where the least is 2}
        nearest-last   {0 4 1 2 2 0} {branch 0 (1 unit) sits +4.0000 finger pitches off the row centre, where the least is 2}
        all-least      {0 2 1 0 2 -2} {}
    } {
        test mirror-check-single-rank-$label {three single units on an odd row} -body {
            agora::mirror_offset_problems {1 1 1} $offsets
        } -result [expr {$flagged eq "" ? {} : [list $flagged]}]
    }

    test mirror-check-even-single-rank {two single units on an even row, one of them at 3} -body {
        list [agora::mirror_offset_problems {1 1 4} {0 -1 1 3 2 -0.5}] \
            [agora::mirror_offset_problems {1 1 4} {0 3 1 -1 2 -0.5}]
    } -result {{{branch 1 (1 unit) sits +3.0000 finger pitches off the row centre, where the least is 1} {branch 2 (4 units) sits -0.5000 finger pitches off the row centre, where the least is 0}} {{branch 0 (1 unit) sits +3.0000 finger pitches off the row centre, where the least is 1} {branch 2 (4 units) sits -0.5000 finger pitches off the row centre, where the least is 0}}}

    # GARBLED MIRROR MANIFESTS
    set good [mirror_manifest 1,4,4 $least_144]
    foreach {label change message} {
        params-missing   {dict unset manifest params}                     {the manifest has no params}
        centroids-missing {dict unset manifest centroids}                 {the manifest has no centroids}
        pitch-missing    {dict unset manifest pitch}                      {the manifest has no pitch}
        ratio-missing    {dict set manifest params {}}                    {the manifest gives no ratio}
        ratio-garbled    {dict set manifest params ratio 1,x,4}           {cannot read the ratio: agora::mirror: parameter 'ratio' holds 'x', which is not a whole number of units above 0}
        pitch-zero       {dict set manifest pitch 0}                      {cannot read the pitch '0'}
        pitch-text       {dict set manifest pitch wide}                   {cannot read the pitch 'wide'}
        centroids-text   {dict set manifest centroids {M0_1}}             {the centroids are not a dict}
        unit-missing     {dict unset manifest centroids M2_4}             {the manifest has no centroid of M2_4}
        unit-garbled     {dict set manifest centroids M1_2 {x 1.0}}       {cannot read the centroid of M1_2: 'x 1.0'}
        unit-extra       {dict set manifest centroids M2_5 {0.0 1.0}}     {M2_5 is no unit of the ratio 1,4,4}
        branch-extra     {dict set manifest centroids M3_1 {0.0 1.0}}     {M3_1 is no unit of the ratio 1,4,4}
    } {
        test mirror-check-garbled-$label {a garbled mirror manifest fails} -body {
            set manifest $good
            eval $change
            agora::mirror_matching $manifest
        } -returnCodes error -result "agora::mirror_matching: $message"
    }

    test mirror-check-not-dict {a manifest that is not a dict} -body {
        agora::mirror_matching {params}
    } -returnCodes error -result {agora::mirror_matching: the manifest is not a dict}

    # DRAWN MIRRORS
    foreach type {nmos pmos} {
        foreach params {
            {w 4 l 2 wc 4 lc 1 ratio 1,4,4 dummies 1 diode reference sensitive 1}
            {w 0.6 l 0.45 wc 0.6 lc 0.45 ratio 2,1,1 dummies 0 diode none}
            {w 1 l 0.45 wc 2 lc 3 ratio 3,5 dummies 2 diode reference}
            {w 1 l 0.45 wc 1 lc 0.45 ratio 1,5,5 dummies 0 diode none}
        } {
            set label [string map {, x} [dict get $params ratio]]
            test mirror-check-drawn-$type-$label {every branch of a drawn mirror at its least offset} -body {
                agora::mirror_matching [drawn_manifest [agora::mirror [dict merge [list type $type] $params]]]
            } -result {}
        }
    }

    # Every ratio of two and three branches up to 8 units each. Only 1,1,k
    # with k odd, where the two single units cannot balance each other, fails.
    test mirror-check-orders {the generator's orders against the check} -body {
        set failed {}
        set ratios {}
        for {set a 1} {$a <= 8} {incr a} {
            for {set b 1} {$b <= 8} {incr b} {
                lappend ratios [list $a $b]
                for {set c 1} {$c <= 8} {incr c} {
                    lappend ratios [list $a $b $c]
                }
            }
        }
        foreach ratio $ratios {
            set order [agora::mirror_order $ratio]
            if {[llength [agora::mirror_matching [mirror_manifest [join $ratio ,] $order]]]} {
                lappend failed [join $ratio ,]
            }
        }
        set failed
    } -result {1,1,3 1,1,5 1,1,7 1,3,1 1,5,1 1,7,1 3,1,1 5,1,1 7,1,1}

    # CHECK OF A CELL
    set script [file join $root tiles check_matching.tcl]
    set tclsh [auto_execok tclsh]

    proc check_cell {variants} {
        set path [file join $::run cell.variants]
        set channel [open $path w]
        puts -nonewline $channel $variants
        close $channel
        set failed [catch {exec {*}$::tclsh $::script $path $::run 2>@1} output options]
        set code 0
        if {$failed} {
            set code [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        return [list $code $output]
    }

    proc write_manifest {name manifest} {
        set channel [open [file join $::run $name.manifest] w]
        dict for {key value} $manifest {
            puts $channel [list $key $value]
        }
        close $channel
    }

    set cell_pair [agora::pair {type nmos w 4 l 1 nf 4 pattern centroid rows 2 dummies 1}]
    set cell_mirror [agora::mirror {type nmos w 1 l 0.45 wc 1 lc 0.45 ratio 1,4,4 dummies 1 diode reference}]
    set cell_ring [agora::ring {kind substrate box {0 0 5 5} width 0.5 net VSS}]

    # the drawn mirror with its units in blocks, at the drawn positions
    set blocks [drawn_manifest $cell_mirror]
    set xs {}
    dict for {name point} [dict get $blocks centroids] {
        if {[string match M* $name]} {
            lappend xs [lindex $point 0]
        }
    }
    set xs [lsort -real $xs]
    foreach name {M0_1 M1_1 M1_2 M1_3 M1_4 M2_1 M2_2 M2_3 M2_4} x $xs {
        dict set blocks centroids $name [list $x [lindex [dict get $blocks centroids $name] 1]]
    }
    write_manifest blocks_mirror $blocks

    test check-cell-good {a drawn pair and mirror, and a ring that is not checked} -body {
        check_cell "x1 $cell_pair\nx2 $cell_mirror\nx3 $cell_ring\n"
    } -result [list 0 "cell x1 $cell_pair: A and B placed alike\ncell x2 $cell_mirror: every branch at its least offset"]

    test check-cell-blocks {the mirror with its units in blocks} -body {
        check_cell "x1 $cell_pair\nx2 blocks_mirror\n"
    } -result [list 1 [join [list "cell x1 $cell_pair: A and B placed alike" \
        "cell x2 blocks_mirror: branch 0 (1 unit) sits -8.0000 finger pitches off the row centre, where the least is 0" \
        "cell x2 blocks_mirror: branch 1 (4 units) sits -3.0000 finger pitches off the row centre, where the least is 0" \
        "cell x2 blocks_mirror: branch 2 (4 units) sits +5.0000 finger pitches off the row centre, where the least is 0"] \n]]

    test check-cell-none {a cell with no pair or mirror} -body {
        check_cell "x1 $cell_ring\n"
    } -result {0 {cell: no pair or mirror to check}}

    test check-cell-manifest-missing {a variant without its manifest} -body {
        check_cell "x1 agora_gone\n"
    } -result [list 2 "check_matching: agora: cannot read the manifest [file join $run agora_gone.manifest]"]

    test check-cell-line-garbled {a line of three words} -body {
        check_cell "x1 $cell_pair extra\n"
    } -result [list 2 "check_matching: cannot read the line 'x1 $cell_pair extra' of [file join $run cell.variants]"]

    test check-cell-empty {a variants file with no line} -body {
        check_cell ""
    } -result [list 2 "check_matching: [file join $run cell.variants] names no variant"]

    test check-cell-twice {an instance named twice} -body {
        check_cell "x1 $cell_pair\nx1 $cell_mirror\n"
    } -result [list 2 "check_matching: [file join $run cell.variants] names x1 twice"]

    test check-cell-variants-missing {no variants file} -body {
        catch {exec {*}$tclsh $script [file join $run none.variants] $run 2>@1} output options
        list [lindex [dict get $options -errorcode] 2] [string map {"\nchild process exited abnormally" ""} $output]
    } -result [list 2 "check_matching: cannot read [file join $run none.variants]"]

    test check-cell-usage {one argument only} -body {
        catch {exec {*}$tclsh $script [file join $run cell.variants] 2>@1} output options
        list [lindex [dict get $options -errorcode] 2] [string map {"\nchild process exited abnormally" ""} $output]
    } -result {2 {usage: tclsh check_matching.tcl CELL.variants TILE_FOLDER}}

    # TOTALS
    set failed $tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "test_matching.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]
