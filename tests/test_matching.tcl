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

    # TOTALS
    set failed $tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "test_matching.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]
