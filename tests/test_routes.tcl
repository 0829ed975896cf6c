# tcltest reads argv, which holds Magic's own options
set argv {}

# Magic carries on after a script error, so any error ends in exit 1 here.
if {[catch {
    package require tcltest
    namespace import tcltest::*

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require agora

    set run [file join $root build test routes.[pid]]
    set cells [file join $run cells]
    set refused [file join $run refused]
    file delete -force $run
    file mkdir $cells $refused
    set agora::outdir $cells

    # HELPERS

    # refused call, own folder
    proc refusal {params} {
        set agora::outdir $::refused
        set failed [catch {agora::route $params} message]
        set agora::outdir $::cells
        set files [glob -nocomplain -directory $::refused *.mag *.spice *.manifest]
        file delete {*}$files
        if {!$failed} {
            return "accepted as $message"
        }
        return "[llength $files] files: $message"
    }

    proc accepted {params} {
        set name [agora::route $params]
        llength [glob -nocomplain -directory $::cells $name.mag $name.spice $name.manifest]
    }

    proc geometry {params} {
        agora::route_geometry [agora::route_params $params]
    }

    proc manifest {name} {
        agora::read_manifest [file join $::cells $name.manifest]
    }

    proc via_count {geometry type} {
        llength [lsearch -all -index 0 [dict get $geometry vias] $type]
    }

    proc inside {inner outer} {
        lassign $inner x1 y1 x2 y2
        lassign $outer u1 v1 u2 v2
        expr {$x1 >= $u1 && $y1 >= $v1 && $x2 <= $u2 && $y2 <= $v2}
    }

    set sense {layer metal3 width 0.5 length 200 below 1}

    # LAYERS AND PLANES
    test route-layer-metal1 {no route on Metal1} -body {
        refusal {layer metal1 width 0.5 length 20 below 0}
    } -result {0 files: agora::route: parameter 'layer' must be one of metal2, metal3, metal4, metal5, topmetal1, not 'metal1'}

    test route-layer-topmetal2 {no route on TopMetal2} -body {
        refusal {layer topmetal2 width 2 length 20}
    } -result {0 files: agora::route: parameter 'layer' must be one of metal2, metal3, metal4, metal5, topmetal1, not 'topmetal2'}

    test route-plane-below-metal1 {a plane below Metal1} -body {
        refusal {layer metal1 width 0.5 length 20 below 1}
    } -result {0 files: agora::route: parameter 'below' asks for a plane under metal1, and there is no metal below it}

    test route-plane-above-topmetal2 {a plane above TopMetal2} -body {
        refusal {layer topmetal2 width 2 length 20 above 1}
    } -result {0 files: agora::route: parameter 'above' asks for a plane over topmetal2, and there is no metal above it}

    test route-layer-unknown {a layer that is no metal} -body {
        refusal {layer poly width 0.5 length 20 below 0}
    } -match glob -result {0 files: agora::route: parameter 'layer' must be one of metal1, *, not 'poly'}

    foreach layer {metal2 metal5 topmetal1} width {0.2 0.2 1.64} {
        test route-planes-$layer {a route on $layer with both planes} -body {
            accepted [list layer $layer width $width length 20 below 1 above 1]
        } -result 3
    }

    # WIDTHS
    test route-width-under {a Metal3 signal a step under M3.a} -body {
        refusal {layer metal3 width 0.195 length 20}
    } -result {0 files: agora::route: parameter 'width' = 0.195 um is under the 0.200 um least width of metal3}

    test route-width-least {a Metal3 signal of M3.a} -body {
        accepted {layer metal3 width 0.2 length 20}
    } -result 3

    test route-topmetal1-under {a TopMetal1 signal a step under TM1.a} -body {
        refusal {layer topmetal1 width 1.635 length 20}
    } -result {0 files: agora::route: parameter 'width' = 1.635 um is under the 1.640 um least width of topmetal1}

    test route-shield-under-via5 {a Metal5 shield a step narrower than TopVia1 with its TopMetal1 rim} -body {
        refusal {layer metal5 width 0.3 length 20 above 1 shield_width 1.255}
    } -result {0 files: agora::route: parameter 'shield_width' = 1.255 um is under the 1.260 um that a metal5 shield with its vias needs}

    test route-shield-via5 {a Metal5 shield as wide as TopVia1 with its rim} -body {
        accepted {layer metal5 width 0.3 length 20 above 1 shield_width 1.26}
    } -result 3

    test route-shield-under-via6 {a TopMetal1 shield under TopVia2 at its least} -body {
        dict get [geometry {layer topmetal1 width 1.64 length 20 above 1}] shield
    } -result 1900

    test route-width-slits {a plane past Slt.c} -body {
        refusal {layer metal4 width 28.405 length 20 below 1}
    } -result {0 files: agora::route: the shield planes would be 30.005 um wide, past the 30.000 um of Slt.c}

    test route-width-slits-least {a plane of exactly the Slt.c width} -body {
        dict get [geometry {layer metal4 width 28.4 length 20 below 1}] total
    } -result 30000

    # SPACINGS
    test route-space-wide-under {a step under Mn.e beside a 0.5 um signal} -body {
        refusal {layer metal3 width 0.5 length 200 spacing 0.235}
    } -result {0 files: agora::route: parameter 'spacing' = 0.235 um is under the 0.240 um least space of metal3 beside a 0.500 um line}

    test route-space-wide-least {Mn.e beside a 0.5 um signal} -body {
        accepted {layer metal3 width 0.5 length 200 spacing 0.24}
    } -result 3

    test route-space-narrow {M3.b beside a 0.39 um signal, which is not wide} -body {
        dict get [geometry {layer metal3 width 0.39 length 200}] space
    } -result 210

    test route-space-wide-step {Mn.e beside a 0.395 um signal} -body {
        dict get [geometry {layer metal3 width 0.395 length 200}] space
    } -result 240

    test route-space-short-run {M3.b beside a wide signal over a run of 1 um} -body {
        dict get [geometry {layer metal3 width 0.5 length 1 shield_width 0.2}] space
    } -result 210

    test route-space-widest {Mn.f beside a signal over 10 um wide over a run over 10 um} -body {
        dict get [geometry {layer metal3 width 10.005 length 10.005}] space
    } -result 600

    test route-space-widest-short {Mn.e beside a 10 um signal} -body {
        dict get [geometry {layer metal3 width 10 length 20}] space
    } -result 240

    test route-space-widest-under {a step under Mn.f} -body {
        refusal {layer metal3 width 12 length 20 spacing 0.595}
    } -result {0 files: agora::route: parameter 'spacing' = 0.595 um is under the 0.600 um least space of metal3 beside a 12.000 um line}

    test route-space-word {a spacing that is neither min nor a length} -body {
        refusal {layer metal3 width 0.5 length 20 spacing least}
    } -result {0 files: agora::route: parameter 'spacing' must be a length in um, not 'least'}

    test route-space-topmetal1 {TM1.b beside a TopMetal1 signal} -body {
        dict get [geometry {layer topmetal1 width 5 length 200}] space
    } -result 1640

    # LENGTHS
    test route-length-under-pitch {a step under one via pitch} -body {
        refusal {layer metal3 width 0.5 length 0.405 shield_width 0.4 below 1}
    } -result {0 files: agora::route: parameter 'length' = 0.405 um is under the 0.410 um that one via pitch of the shields needs}

    test route-length-pitch {one via pitch} -body {
        via_count [geometry {layer metal3 width 0.5 length 0.41 shield_width 0.4 below 1}] via2
    } -result 2

    test route-length-under-two-pitches {a step under the two pitches that vias to both planes need} -body {
        refusal {layer metal3 width 0.5 length 0.815 shield_width 0.4 below 1 above 1}
    } -result {0 files: agora::route: parameter 'length' = 0.815 um is under the 0.820 um that vias to both planes need, two via pitches}

    test route-length-area {a 0.2 um line a step under M3.d} -body {
        refusal {layer metal3 width 0.2 length 0.715 below 1}
    } -result {0 files: agora::route: parameter 'length' = 0.715 um leaves a metal3 line of 0.200 um under the 0.144 um2 least area}

    test route-length-area-least {a 0.2 um line of M3.d} -body {
        accepted {layer metal3 width 0.2 length 0.72 below 1}
    } -result 3

    test route-length-straps {a step under the length that keeps the end straps M2.b apart} -body {
        refusal {layer metal3 width 0.2 length 1.225 below 0}
    } -result {0 files: agora::route: parameter 'length' = 1.225 um is under the 1.230 um that the end straps on metal2 need, 0.210 um apart}

    # Three via pitches, so the straps at the first and last slots stand
    # 2 x 0.41 - 0.3 um apart.
    test route-length-straps-least {the end straps M2.b apart} -body {
        set g [geometry {layer metal3 width 0.2 length 1.23 below 0}]
        lassign [dict get $g straps] first second
        expr {[lindex $second 1 0] - [lindex $first 1 2]}
    } -result 520

    test route-via1-rim {a Metal2 shield keeps Via1 5 nm inside the Metal1 plane} -body {
        dict get [geometry {layer metal2 width 0.2 length 20 below 1}] shield
    } -result 210

    # OTHER PARAMETERS
    test route-shield-net-signal {a shield net named like the signal} -body {
        refusal {layer metal3 width 0.5 length 20 shield_net SIG}
    } -result {0 files: agora::route: parameter 'shield_net' is SIG, the name of the signal}

    test route-shield-net-name {a shield net that is no net name} -body {
        refusal {layer metal3 width 0.5 length 20 shield_net 1V}
    } -result {0 files: agora::route: parameter 'shield_net' must be a net name, not '1V'}

    test route-direction {a direction other than horizontal or vertical} -body {
        refusal {layer metal3 width 0.5 length 20 direction up}
    } -result {0 files: agora::route: parameter 'direction' must be one of horizontal, vertical, not 'up'}

    test route-unknown {a parameter the route lacks} -body {
        refusal {layer metal3 width 0.5 length 20 net VSS}
    } -match glob -result {0 files: agora::route: unknown parameter 'net' *}

    # GEOMETRY
    test route-boxes {shields, signal and plane of the sense route} -body {
        set g [geometry $sense]
        list [dict get $g shields] [dict get $g signal] [dict get $g planes]
    } -result {{{0 0 200000 200} {0 1180 200000 1380}} {0 440 200000 940} {{metal2 {0 0 200000 1380}}}}

    test route-vias-plane {a via2 every pitch on each shield, inside it} -body {
        set g [geometry $sense]
        set outside 0
        foreach via [dict get $g vias] {
            lassign $via - box
            if {![inside $box [lindex [dict get $g shields] 0]] && ![inside $box [lindex [dict get $g shields] 1]]} {
                incr outside
            }
        }
        list [via_count $g via2] [via_count $g via3] $outside
    } -result {974 0 0}

    test route-vias-both-planes {vias to the two planes alternate and do not stack} -body {
        set g [geometry {layer metal3 width 0.5 length 200 below 1 above 1}]
        set xs [lsort -integer -unique [lmap via [dict get $g vias] {lindex $via 1 0}]]
        list [via_count $g via2] [via_count $g via3] [expr {[llength $xs] * 2 == [llength [dict get $g vias]]}]
    } -result {488 486 1}

    test route-straps {without planes, straps below at both ends join the shields} -body {
        set g [geometry {layer metal3 width 0.5 length 200 below 0}]
        list [via_count $g via2] [llength [dict get $g straps]] [lindex [dict get $g straps] 0 0] [dict get $g planes]
    } -result {4 2 metal2 {}}

    test route-vertical {a vertical route is the horizontal one turned} -body {
        set across [manifest [agora::route {layer metal3 width 0.5 length 20 direction horizontal}]]
        set along [manifest [agora::route {layer metal3 width 0.5 length 20 direction vertical}]]
        lassign [dict get $across bbox] x1 y1 x2 y2
        expr {[dict get $along bbox] eq [list $y1 $x1 $y2 $x2]}
    } -result 1

    # VIEWS
    test route-subcircuit {the subcircuit has the signal and shield and no device} -body {
        set name [agora::route $sense]
        set channel [open [file join $cells $name.spice]]
        set text [read $channel]
        close $channel
        string map [list $name NAME] $text
    } -result ".subckt NAME SIG VSS\n.ends NAME\n"

    test route-pins {the signal is labelled at both ends, the shield once} -body {
        set pins [dict get [manifest [agora::route $sense]] pins]
        lmap pin $pins {lrange $pin 0 2}
    } -result {{SIG metal3 0.000} {SIG metal3 199.500} {VSS metal3 0.000}}

    test route-manifest {the manifest records length, spacing, shield width and figures} -body {
        set manifest [manifest [agora::route $sense]]
        list [dict get $manifest length] [dict get $manifest space] [dict get $manifest shield_width] \
            [dict get $manifest moves] [dict get $manifest devices]
    } -result {200.000 0.240 0.200 {route.shield_ff route.agg_ff} {}}

    # Hand figures from the nominal Metal3 values of the kit's Magic extraction
    # rules: sidewall 37.679 aF/um over (s - 0.045 um), overlap over Metal2
    # 67.225 aF/um2, fringe onto Metal2 49.537 aF/um, onto Metal4 40.019 aF/um.
    test route-estimate-below {signal to shield of the sense route, by hand} -body {
        set sides [expr {2 * 200 * 37.679 / (0.24 - 0.045) / 1000}]
        set plane [expr {200 * (0.5 * 67.225 + 2 * 49.537) / 1000}]
        set estimate [dict get [manifest [agora::route $sense]] estimate]
        list [dict get $estimate shield_fF] [format %.2f [expr {$sides + $plane}]] [dict get $estimate terms]
    } -result {103.83 103.83 {sides 77.29 metal2 26.54}}

    test route-estimate-above {the plane above adds its own overlap and fringe} -body {
        set terms [dict get [manifest [agora::route {layer metal3 width 0.5 length 200 above 1}]] estimate terms]
        list [dict get $terms metal4] [format %.2f [expr {200 * (0.5 * 67.225 + 2 * 40.019) / 1000}]]
    } -result {22.73 22.73}

    test route-estimate-no-plane {without planes only the side shields count} -body {
        dict get [manifest [agora::route {layer metal3 width 0.5 length 200 below 0}]] estimate terms
    } -result {sides 77.29}

    test route-kit-value-missing {a value that the kit's rules lack} -body {
        agora::kit_value sidewall 9
    } -returnCodes error -result {agora: the kit's extraction rules give no nominal sidewall value for metal 9}

    # TOTALS
    set failed $tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "test_routes.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]
