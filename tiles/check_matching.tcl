lappend auto_path [file dirname [file normalize [info script]]]
package require agora

namespace eval check_matching {}

# Lines to print and the number of variants with a problem.
proc check_matching::main {variants_path folder} {
    set cell [file rootname [file tail $variants_path]]
    set lines {}
    set failed 0
    set checked 0
    dict for {instance variant} [agora::read_variants $variants_path] {
        set manifest [agora::read_manifest [file join $folder $variant.manifest]]
        switch -- [dict get $manifest generator] {
            pair {
                set problems [agora::matching $manifest]
                set good "A and B placed alike"
            }
            mirror {
                set problems [agora::mirror_matching $manifest]
                set good "every branch at its least offset"
            }
            default continue
        }
        incr checked
        if {[llength $problems] == 0} {
            lappend lines "$cell $instance $variant: $good"
            continue
        }
        incr failed
        foreach problem $problems {
            lappend lines "$cell $instance $variant: $problem"
        }
    }
    if {$checked == 0} {
        lappend lines "$cell: no pair or mirror to check"
    }
    return [list $lines $failed]
}

if {[info exists argv0] && [file tail $argv0] eq "check_matching.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh check_matching.tcl CELL.variants TILE_FOLDER"
        exit 2
    }
    if {[catch {check_matching::main {*}$argv} result]} {
        puts stderr "check_matching: $result"
        exit 2
    }
    lassign $result lines failed
    puts [join $lines \n]
    exit [expr {$failed > 0}]
}
