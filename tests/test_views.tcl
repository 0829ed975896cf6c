# tcltest reads argv, which holds Magic's own options
set argv {}

# Magic carries on after a script error, so any error ends in exit 1 here.
if {[catch {
    package require tcltest
    namespace import tcltest::*

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require agora
    source [file join $root tiles compare_views.tcl]

    set run [file join $root build test views.[pid]]
    file delete -force $run
    file mkdir [file join $run correct] [file join $run patched]

    # SCHEMATIC OF PAIR_N_IN
    exec -ignorestderr make -C $root netlists
    set schematic [compare::slurp [file join $root build schematic pair_n_in.spice]]
    set params [agora::instance_params [file join $root cells pair_n_in pair_n_in.sch] x1 agora_pair]

    # A variant in memory is not drawn again, so each drawing leaves memory.
    proc compare_drawn {folder} {
        set agora::outdir [file join $::run $folder]
        set name [agora::pair $::params]
        set subcircuit [compare::slurp [file join $agora::outdir $name.spice]]
        load agora_test_scratch -silent
        cellname delete $name
        compare::views $::schematic [dict create x1 $name] [dict create $name $subcircuit]
    }

    # PATCHED PAINTER
    # Drops the last unit of device B in the first row: its two fingers and
    # the drain and source strips to their right. One finger alone cannot go,
    # because the strip it shares with the next finger would change net and
    # the generator refuses.
    proc patch_painter {} {
        rename agora::pair_row agora::pair_row_correct
        set ::rows_drawn 0
        proc agora::pair_row {sides dummies depths} {
            lassign [agora::pair_row_correct $sides $dummies $depths] fingers strips
            if {[incr ::rows_drawn] == 1} {
                set last [lindex [lsearch -all -index 0 $fingers B] end]
                set fingers [lreplace $fingers $last-1 $last]
                set strips [lreplace $strips $last $last+1]
            }
            list $fingers $strips
        }
    }

    proc restore_painter {} {
        rename agora::pair_row {}
        rename agora::pair_row_correct agora::pair_row
    }

    test views-schematic-params {the pair of pair_n_in as the schematic gives it} -body {
        set params
    } -result {type nmos w 8 l 1 nf 4 pattern centroid rows 2 dummies 1 sensitive 1 ties auto}

    test views-correct {the pair as drawn agrees with the schematic} -body {
        compare_drawn correct
    } -result {}

    test views-finger-dropped {a painter that drops fingers of B fails the comparison} -setup {
        patch_painter
    } -body {
        compare_drawn patched
    } -cleanup {
        restore_painter
    } -result {{x1 B: ng is 2 drawn, 4 in the schematic} {x1 B: w is 4.0u drawn, 8.0u in the schematic}}

    # TOTALS
    set failed $tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "test_views.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]
