# tcltest reads argv, which holds Magic's own options
set argv {}

# Magic carries on after a script error, so any error ends in exit 1 here.
if {[catch {
    package require tcltest
    namespace import tcltest::*

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require agora

    set run [file join $root build test generators.[pid]]
    set cells [file join $run cells]
    set refused [file join $run refused]
    file delete -force $run
    file mkdir $cells $refused
    set agora::outdir $cells

    # HELPERS

    # refused call, own folder
    proc refusal {generator params} {
        set agora::outdir $::refused
        set failed [catch {agora::$generator $params} message]
        set agora::outdir $::cells
        set files [glob -nocomplain -directory $::refused *.mag *.spice *.manifest]
        file delete {*}$files
        if {!$failed} {
            return "accepted as $message"
        }
        return "[llength $files] files: $message"
    }

    # accepted call, views written
    proc drawn {generator params} {
        set name [agora::$generator $params]
        llength [glob -nocomplain -directory $::cells $name.mag $name.spice $name.manifest]
    }

    # ports and devices written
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
                lappend devices [list [string range [lindex $words 0] 1 end] $model \
                    [lrange $words 1 end-4] [format %g $w] [format %g $l] $ng]
            }
        }
        return [list $ports $devices]
    }

    proc manifest {name} {
        set manifest [agora::read_manifest [file join $::cells $name.manifest]]
        set devices [lmap device [dict get $manifest devices] {
            list [dict get $device name] [dict get $device model] [dict get $device pins] \
                [format %g [dict get $device w]] [format %g [dict get $device l]] \
                [dict get $device ng] [dict get $device tags]
        }]
        return [list [dict get $manifest generator] [dict get $manifest params] \
            [dict get $manifest ports] $devices]
    }

    test tech-name {Magic has loaded the kit the generators draw for} -body {
        agora::check_tech [tech name]
    } -result {}

    # DEVICE LIMITS
    test device-length-below-nmos {nmos L below 0.45 um} -body {
        refusal device {type nmos w 2 l 0.445 nf 1}
    } -match glob -result {0 files: agora::device: parameter 'l' = 0.445 um is below*}

    test device-length-at-nmos {nmos L of 0.45 um} -body {
        drawn device {type nmos w 2 l 0.45 nf 1}
    } -result 3

    test device-length-below-pmos {pmos L below 0.4 um} -body {
        refusal device {type pmos w 2 l 0.395 nf 1}
    } -match glob -result {0 files: agora::device: parameter 'l' = 0.395 um is below*}

    test device-length-at-pmos {pmos L of 0.4 um} -body {
        drawn device {type pmos w 2 l 0.4 nf 1}
    } -result 3

    test device-finger-narrow {a finger of 0.295 um has no room for a contact} -body {
        refusal device {type nmos w 0.59 l 1 nf 2}
    } -match glob -result {0 files: agora::device: parameter 'w' gives 0.295 um a finger*}

    test device-finger-at-contact {a finger of 0.3 um} -body {
        drawn device {type nmos w 0.6 l 1 nf 2}
    } -result 3

    test device-fingers-zero {nf of 0} -body {
        refusal device {type nmos w 2 l 1 nf 0}
    } -match glob -result {0 files: agora::device: parameter 'nf' must be at least 1*}

    test device-fingers-one {nf of 1} -body {
        drawn device {type nmos w 2 l 1 nf 1}
    } -result 3

    test device-width-off-grid {W off the 5 nm grid} -body {
        refusal device {type nmos w 8.002 l 1 nf 1}
    } -match glob -result {0 files: agora::device: parameter 'w' = 8.002 um is off the 5 nm grid}

    test device-width-on-grid {W on the 5 nm grid} -body {
        drawn device {type nmos w 8.005 l 1 nf 1}
    } -result 3

    test device-finger-off-grid {W on the grid whose fingers are not} -body {
        refusal device {type nmos w 8.005 l 1 nf 2}
    } -match glob -result {0 files: agora::device: parameter 'w' = 8.005 um does not split into 2 fingers*}

    # DEVICE GARBLED PARAMETERS
    test device-key-unknown {an unknown key} -body {
        refusal device {type nmos w 2 l 1 width 2}
    } -match glob -result {0 files: agora::device: unknown parameter 'width'*}

    test device-width-missing {no w} -body {
        refusal device {type nmos l 1}
    } -result {0 files: agora::device: missing parameter 'w'}

    test device-width-text {w that is not a number} -body {
        refusal device {type nmos w abc l 1}
    } -match glob -result {0 files: agora::device: parameter 'w' must be a length*}

    test device-width-negative {a negative w} -body {
        refusal device {type nmos w -2 l 1}
    } -match glob -result {0 files: agora::device: parameter 'w' must be positive*}

    test device-type-unknown {a type that is not nmos or pmos} -body {
        refusal device {type nokit w 2 l 1}
    } -match glob -result {0 files: agora::device: parameter 'type' must be nmos or pmos*}

    test device-params-not-dict {parameters that are not a dict} -body {
        refusal device {type nmos w}
    } -match glob -result {0 files: agora::device: parameters are not a dict*}

    # PAIR LIMITS
    test pair-length-below-nmos {nmos L below 0.45 um} -body {
        refusal pair {type nmos w 8 l 0.445 nf 4}
    } -match glob -result {0 files: agora::pair: parameter 'l' = 0.445 um is below*}

    test pair-length-at-nmos {nmos L of 0.45 um} -body {
        drawn pair {type nmos w 8 l 0.45 nf 4}
    } -result 3

    test pair-length-below-pmos {pmos L below 0.4 um} -body {
        refusal pair {type pmos w 8 l 0.395 nf 4}
    } -match glob -result {0 files: agora::pair: parameter 'l' = 0.395 um is below*}

    test pair-length-at-pmos {pmos L of 0.4 um} -body {
        drawn pair {type pmos w 8 l 0.4 nf 4}
    } -result 3

    test pair-finger-narrow {a finger of 0.295 um has no room for a contact} -body {
        refusal pair {type nmos w 1.18 l 1 nf 4}
    } -match glob -result {0 files: agora::pair: parameter 'w' gives 0.295 um a finger*}

    test pair-finger-at-contact {a finger of 0.3 um} -body {
        drawn pair {type nmos w 1.2 l 1 nf 4}
    } -result 3

    test pair-fingers-one {nf of 1} -body {
        refusal pair {type nmos w 6 l 1 nf 1}
    } -match glob -result {0 files: agora::pair: parameter 'nf' must be at least 2*}

    test pair-fingers-two-centroid {nf of 2 in two rows} -body {
        refusal pair {type nmos w 6 l 1 nf 2}
    } -match glob -result {0 files: agora::pair: parameter 'nf' = 2 must be a multiple of 2 x rows = 4*}

    test pair-fingers-two-interdigitated {nf of 2 gives one unit a side, which is not interdigitated} -body {
        refusal pair {type nmos w 6 l 1 nf 2 pattern interdigitated rows 1}
    } -match glob -result {0 files: agora::pair: parameter 'nf' = 2 gives one unit per device*pattern interdigitated*}

    test pair-fingers-four-interdigitated {nf of 4 gives two units a side} -body {
        drawn pair {type nmos w 6 l 1 nf 4 pattern interdigitated rows 1}
    } -result 3

    test pair-fingers-four-centroid {nf of 4 in two rows} -body {
        drawn pair {type nmos w 6 l 1 nf 4}
    } -result 3

    test pair-fingers-odd {an odd nf} -body {
        refusal pair {type nmos w 6 l 1 nf 3}
    } -match glob -result {0 files: agora::pair: parameter 'nf' = 3 must be even*}

    test pair-fingers-odd-width-uneven {an odd nf is named before a W that does not split} -body {
        refusal pair {type nmos w 1 l 1 nf 3}
    } -match glob -result {0 files: agora::pair: parameter 'nf' = 3 must be even*}

    test pair-fingers-even {an even nf above 4} -body {
        drawn pair {type nmos w 6 l 1 nf 6 pattern interdigitated rows 1}
    } -result 3

    test pair-width-off-grid {W off the 5 nm grid} -body {
        refusal pair {type nmos w 8.002 l 1 nf 4}
    } -match glob -result {0 files: agora::pair: parameter 'w' = 8.002 um is off the 5 nm grid}

    test pair-width-on-grid {W on the 5 nm grid} -body {
        drawn pair {type nmos w 8.02 l 1 nf 4}
    } -result 3

    test pair-dummies-negative {a negative dummy count} -body {
        refusal pair {type nmos w 8 l 1 nf 4 dummies -1}
    } -match glob -result {0 files: agora::pair: parameter 'dummies' must be at least 0*}

    test pair-dummies-zero {no dummies} -body {
        drawn pair {type nmos w 8 l 1 nf 4 dummies 0}
    } -result 3

    # PAIR GARBLED PARAMETERS
    test pair-key-unknown {an unknown key} -body {
        refusal pair {type nmos w 8 l 1 nf 4 dummy 1}
    } -match glob -result {0 files: agora::pair: unknown parameter 'dummy'*}

    test pair-width-missing {no w} -body {
        refusal pair {type nmos l 1 nf 4}
    } -result {0 files: agora::pair: missing parameter 'w'}

    test pair-width-text {w that is not a number} -body {
        refusal pair {type nmos w abc l 1 nf 4}
    } -match glob -result {0 files: agora::pair: parameter 'w' must be a length*}

    test pair-width-negative {a negative w} -body {
        refusal pair {type nmos w -8 l 1 nf 4}
    } -match glob -result {0 files: agora::pair: parameter 'w' must be positive*}

    test pair-type-unknown {a type that is not nmos or pmos} -body {
        refusal pair {type nokit w 8 l 1 nf 4}
    } -match glob -result {0 files: agora::pair: parameter 'type' must be nmos or pmos*}

    test pair-pattern-unknown {a pattern the pair does not draw} -body {
        refusal pair {type nmos w 8 l 1 nf 4 pattern spiral}
    } -match glob -result {0 files: agora::pair: parameter 'pattern' must be one of interdigitated, centroid*}

    test pair-params-not-dict {parameters that are not a dict} -body {
        refusal pair {type nmos w}
    } -match glob -result {0 files: agora::pair: parameters are not a dict*}

    # RING LIMITS
    test ring-width-narrow {a ring of 0.295 um has no room for a contact} -body {
        refusal ring {kind substrate box {0 0 10 5} width 0.295}
    } -match glob -result {0 files: agora::ring: parameter 'width' = 0.295 um is below*}

    test ring-width-at-contact {a ring of 0.3 um} -body {
        drawn ring {kind substrate box {0 0 10 5} width 0.3}
    } -result 3

    test ring-width-off-grid {a ring width off the 5 nm grid} -body {
        refusal ring {kind substrate box {0 0 10 5} width 0.502}
    } -match glob -result {0 files: agora::ring: parameter 'width' = 0.502 um is off the 5 nm grid}

    test ring-width-on-grid {a ring width on the 5 nm grid} -body {
        drawn ring {kind substrate box {0 0 10 5} width 0.505}
    } -result 3

    test ring-box-reversed {a box with x2 < x1} -body {
        refusal ring {kind substrate box {10 0 0 5}}
    } -match glob -result {0 files: agora::ring: parameter 'box' must have x2 > x1*}

    test ring-box-off-grid {a box corner off the 5 nm grid} -body {
        refusal ring {kind substrate box {0 0 10.002 5}}
    } -match glob -result {0 files: agora::ring: parameter 'box' = 10.002 um is off the 5 nm grid}

    # RING GARBLED PARAMETERS
    test ring-key-unknown {an unknown key} -body {
        refusal ring {kind substrate box {0 0 10 5} wide 0.5}
    } -match glob -result {0 files: agora::ring: unknown parameter 'wide'*}

    test ring-box-missing {no box} -body {
        refusal ring {kind substrate}
    } -result {0 files: agora::ring: missing parameter 'box'}

    test ring-width-text {a width that is not a number} -body {
        refusal ring {kind substrate box {0 0 10 5} width abc}
    } -match glob -result {0 files: agora::ring: parameter 'width' must be a length*}

    test ring-width-negative {a negative width} -body {
        refusal ring {kind substrate box {0 0 10 5} width -0.5}
    } -match glob -result {0 files: agora::ring: parameter 'width' must be positive*}

    test ring-kind-unknown {a kind that is not substrate or nwell} -body {
        refusal ring {kind nokit box {0 0 10 5}}
    } -match glob -result {0 files: agora::ring: parameter 'kind' must be one of substrate, nwell*}

    test ring-net-bad {a net name that starts with a digit} -body {
        refusal ring {kind substrate box {0 0 10 5} net 0VSS}
    } -match glob -result {0 files: agora::ring: parameter 'net' must be a net name*}

    test ring-params-not-dict {parameters that are not a dict} -body {
        refusal ring {kind substrate box}
    } -match glob -result {0 files: agora::ring: parameters are not a dict*}

    # DEVICE VIEWS
    # W, L and W/nf differ, so a swap of any two shows. nmos is sensitive, pmos is not.
    foreach {type sensitive tags} {nmos 1 sensitive pmos 0 {}} {
        foreach nf {1 4} {
            set params [list type $type w 6 l 2 nf $nf sensitive $sensitive]
            set device [list M sg13_hv_$type {D G S B} 6 2 $nf]

            test device-spice-$type-nf$nf {the subcircuit holds the device asked for} -body {
                subcircuit [agora::device $params]
            } -result [list {D G S B} [list $device]]

            test device-manifest-$type-nf$nf {the manifest records params, ports and devices} -body {
                manifest [agora::device $params]
            } -result [list device $params {D G S B} [list [list {*}$device $tags]]]
        }
    }

    test device-spice-length-fraction {an L of 0.5 um is written as 0.5u} -body {
        subcircuit [agora::device {type nmos w 6 l 0.5 nf 2}]
    } -result {{D G S B} {{M sg13_hv_nmos {D G S B} 6 0.5 2}}}

    test device-sensitive-own-variant {a variant that differs only in sensitive keeps its own tag} -body {
        agora::device {type nmos w 4 l 1 nf 2 sensitive 0}
        set name [agora::device {type nmos w 4 l 1 nf 2 sensitive 1}]
        lindex [manifest $name] 3 0 6
    } -result sensitive

    # PAIR VIEWS
    # A dummy finger at each end of every row: two rows for the centroid.
    foreach {type sensitive tags} {nmos 1 sensitive pmos 0 {}} {
        foreach {pattern rows} {interdigitated 1 centroid 2} {
            foreach dummies {0 1 2} {
                set params [list type $type w 6 l 2 nf 4 pattern $pattern rows $rows \
                    dummies $dummies sensitive $sensitive]
                set model sg13_hv_$type
                set devices [list [list A $model {DA GA S B} 6 2 4] [list B $model {DB GB S B} 6 2 4]]
                set recorded [list [list {*}[lindex $devices 0] $tags] [list {*}[lindex $devices 1] $tags]]
                if {$dummies > 0} {
                    set count [expr {2 * $dummies * $rows}]
                    set dummy [list DUM $model {S S S B} [format %g [expr {1.5 * $count}]] 2 $count]
                    lappend devices $dummy
                    lappend recorded [list {*}$dummy dummy]
                }

                test pair-spice-$type-$pattern-dummies$dummies {the subcircuit holds A, B and the dummies} -body {
                    subcircuit [agora::pair $params]
                } -result [list {DA DB GA GB S B} $devices]

                test pair-manifest-$type-$pattern-dummies$dummies {the manifest records params, ports and devices} -body {
                    manifest [agora::pair $params]
                } -result [list pair [dict merge $params {ties auto}] {DA DB GA GB S B} $recorded]
            }
        }
    }

    test pair-spice-width-fraction {a dummy W of 3.5 um and an L of 0.5 um} -body {
        lindex [subcircuit [agora::pair {type pmos w 7 l 0.5 nf 4 pattern interdigitated rows 1 dummies 1}]] 1 2
    } -result {DUM sg13_hv_pmos {S S S B} 3.5 0.5 2}

    # RING HOLE
    # Limits from Act.b, Act.e and pSD.l. Magic's GDS output closes a pSD hole
    # under 370 nm, so a substrate ring has a window of refused squares.
    foreach kind {substrate nwell} {
        test ring-hole-narrow-$kind {a box one step under the 0.21 um of Act.b} -body {
            refusal ring [list kind $kind box {0 0 0.205 1}]
        } -match glob -result {0 files: agora::ring: parameter 'box' of 0.205 um x 1.000 um is narrower than*Act.b*}

        test ring-hole-at-width-$kind {a box of the 0.21 um of Act.b} -body {
            drawn ring [list kind $kind box {0 0 0.21 1}]
        } -result 3

        test ring-hole-small-$kind {a box one step under the 0.15 um2 of Act.e} -body {
            refusal ring [list kind $kind box {0 0 0.21 0.71}]
        } -match glob -result {0 files: agora::ring: parameter 'box' of 0.210 um x 0.710 um holds less than*Act.e*}

        test ring-hole-at-area-$kind {a box just over the 0.15 um2 of Act.e} -body {
            drawn ring [list kind $kind box {0 0 0.21 0.715}]
        } -result 3

        test ring-hole-tiny-$kind {the 5 nm box that Magic found 8 errors in} -body {
            refusal ring [list kind $kind box {0 0 0.005 0.005}]
        } -match glob -result {0 files: agora::ring: parameter 'box'*Act.b*}
    }

    test ring-psd-closed {a square whose pSD hole Magic closes} -body {
        drawn ring {kind substrate box {0 0 0.43 0.43}}
    } -result 3

    test ring-psd-open-small {a square one step over the closing, with a pSD hole under pSD.l} -body {
        refusal ring {kind substrate box {0 0 0.435 0.435}}
    } -match glob -result {0 files: agora::ring: parameter 'box'*pSD hole of 0.375 um x 0.375 um*pSD.l}

    test ring-psd-under-area {a square one step under the 0.25 um2 of pSD.l} -body {
        refusal ring {kind substrate box {0 0 0.555 0.555}}
    } -match glob -result {0 files: agora::ring: parameter 'box'*pSD.l}

    test ring-psd-at-area {a square whose pSD hole holds 0.25 um2} -body {
        drawn ring {kind substrate box {0 0 0.56 0.56}}
    } -result 3

    test ring-psd-nwell {an n-well ring has no pSD hole} -body {
        drawn ring {kind nwell box {0 0 0.435 0.435}}
    } -result 3

    # MIM ARRAY
    # cap_cmim lines: name, pins and sizes, without ng
    proc mim_subcircuit {name} {
        set channel [open [file join $::cells $name.spice]]
        set lines [split [read $channel] \n]
        close $channel
        set ports {}
        set devices {}
        foreach line $lines {
            if {[string match .subckt* $line]} {
                set ports [lrange $line 2 end]
            } elseif {[string match X* $line]} {
                if {![regexp {^X(\S+) (\S+) (\S+) cap_cmim w=([0-9.]+)u l=([0-9.]+)u$} $line \
                        -> device top bottom w l]} {
                    error "cannot read the MIM line '$line'"
                }
                lappend devices [list $device $top $bottom [format %g $w] [format %g $l]]
            }
        }
        return [list $ports $devices]
    }

    # Groups whose centroid, from the map alone, is off the array centre in x
    # or y by more than their size allows: nothing for an even group, half a
    # pitch for an odd group and one pitch for a group of one unit.
    proc mim_off_centre {map pitch groups} {
        lassign $pitch px py
        set rows [llength $map]
        set columns [llength [lindex $map 0]]
        set sums {}
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                dict lappend sums [lindex $map $row $column] [list $row $column]
            }
        }
        if {[dict size $sums] != [llength $groups]} {
            error "the map holds [dict size $sums] groups, not [llength $groups]"
        }
        set off {}
        foreach group [lsort -integer [dict keys $sums]] {
            set units [dict get $sums $group]
            set size [lindex $groups $group-1]
            if {[llength $units] != $size} {
                error "group $group holds [llength $units] units in the map, not $size"
            }
            set dy [expr {([tcl::mathop::+ {*}[lmap unit $units {lindex $unit 0}]] / double($size)
                - ($rows - 1) / 2.0) * $py}]
            set dx [expr {([tcl::mathop::+ {*}[lmap unit $units {lindex $unit 1}]] / double($size)
                - ($columns - 1) / 2.0) * $px}]
            set share [expr {$size == 1 ? 1.0 : $size % 2 ? 0.5 : 0.0}]
            if {abs($dx) > $share * $px + 1e-9 || abs($dy) > $share * $py + 1e-9} {
                lappend off $group
            }
        }
        return $off
    }

    # map positions {row column} of one group
    proc mim_positions {map group} {
        set result {}
        set row 0
        foreach line $map {
            foreach column [lsearch -all -exact $line $group] {
                lappend result [list $row $column]
            }
            incr row
        }
        return $result
    }

    proc mim_manifest {params} {
        agora::read_manifest [file join $::cells [agora::mimarray $params].manifest]
    }

    set mim_small {w 1.6 l 1.6 groups {2 1 1}}
    set mim_binary {w 1.6 l 1.6 groups {256 128 64 32 16 8 4 2 1 1}}

    # refusals
    test mimarray-key-unknown {an unknown key} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} width 2}
    } -match glob -result {0 files: agora::mimarray: unknown parameter 'width'*}

    test mimarray-groups-missing {no groups} -body {
        refusal mimarray {w 1.6 l 1.6}
    } -result {0 files: agora::mimarray: missing parameter 'groups'}

    test mimarray-width-below {w one step under the 1.14 um of MIM.a} -body {
        refusal mimarray {w 1.135 l 1.6 groups {2 1 1}}
    } -match glob -result {0 files: agora::mimarray: parameter 'w' = 1.135 um is below*MIM.a}

    test mimarray-width-at {w of 1.14 um} -body {
        drawn mimarray {w 1.14 l 1.6 groups {2 1 1}}
    } -result 3

    test mimarray-length-below {l one step under the 1.14 um of MIM.a} -body {
        refusal mimarray {w 1.6 l 1.135 groups {2 1 1}}
    } -match glob -result {0 files: agora::mimarray: parameter 'l' = 1.135 um is below*MIM.a}

    test mimarray-area-below {1.14 x 1.14 um holds 1.2996 um2, under the 1.3 um2 of MIM.f} -body {
        refusal mimarray {w 1.14 l 1.14 groups {2 1 1}}
    } -match glob -result {0 files: agora::mimarray: parameters 'w' and 'l' give 1.2996 um2, below*MIM.f}

    test mimarray-area-at-least {1.14 x 1.145 um holds 1.3053 um2} -body {
        drawn mimarray {w 1.14 l 1.145 groups {2 1 1}}
    } -result 3

    test mimarray-area-above {20 x 281.255 um, over the 5625 um2 of MIM.g} -body {
        refusal mimarray {w 20 l 281.255 groups {1}}
    } -match glob -result {0 files: agora::mimarray: parameters 'w' and 'l' give 5625.1 um2, above*MIM.g}

    test mimarray-area-at-most {20 x 281.25 um passes MIM.g and stops at the shield} -body {
        refusal mimarray {w 20 l 281.25 groups {1}}
    } -match glob -result {0 files: agora::mimarray: parameter 'l' = 281.250 um, whose row pitch*Slt.c}

    # shield between holes
    test mimarray-tall-at-band {l of 28.39 um, the tallest the shield allows} -body {
        drawn mimarray {w 1.6 l 28.39 groups {2 1 1}}
    } -result 3

    test mimarray-tall-past-band {l of 28.395 um} -body {
        refusal mimarray {w 1.6 l 28.395 groups {2 1 1}}
    } -match glob -result {0 files: agora::mimarray: parameter 'l' = 28.395 um, whose row pitch is 30.535 um, leaves more than 29.500 um*}

    test mimarray-pitch-x-at-band {a column pitch of 30.28 um} -body {
        drawn mimarray {w 1.6 l 1.6 groups {2 1 1} pitch 30.28,3.74}
    } -result 3

    test mimarray-pitch-x-past-band {a column pitch of 30.285 um} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} pitch 30.285,3.74}
    } -match glob -result {0 files: agora::mimarray: parameter 'pitch' = 30.285,3.740 um, leaves more than*}

    test mimarray-pitch-y-at-band {a row pitch of 30.53 um} -body {
        drawn mimarray {w 1.6 l 1.6 groups {2 1 1} pitch 3.4,30.53}
    } -result 3

    test mimarray-pitch-y-past-band {a row pitch of 30.535 um} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} pitch 3.4,30.535}
    } -match glob -result {0 files: agora::mimarray: parameter 'pitch' = 3.400,30.535 um, leaves more than*}

    test mimarray-groups-too-many {41 groups, past the buses the shield allows} -body {
        refusal mimarray [list w 1.6 l 1.6 groups [lrepeat 41 2]]
    } -match glob -result {0 files: agora::mimarray: parameter 'groups' holds 41 groups*}

    # names
    test mimarray-name-long {a long list of groups gives a short name} -body {
        set geometry {px 3400 py 3740}
        set long [agora::mim_name 1600 1600 [lrepeat 35 128] 1 $geometry DUM]
        set other [agora::mim_name 1600 1600 [concat [lrepeat 34 128] 64] 1 $geometry DUM]
        list [expr {[string length $long] <= 100}] [expr {$long ne $other}] \
            [string match agora_mimarray_w1p6_l1p6_g35groups*_r1_p3p4x3p74_DUM $long]
    } -result {1 1 1}

    test mimarray-name-short {a short list of groups stays in the name} -body {
        agora::mim_name 1600 1600 {2 1 1} 1 {px 3400 py 3740} DUM
    } -result agora_mimarray_w1p6_l1p6_g2_1_1_r1_p3p4x3p74_DUM

    # dummy net
    test mimarray-dummy-top {a dummy net named TOP} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} dummy TOP}
    } -result {0 files: agora::mimarray: parameter 'dummy' = TOP is the name of a pin of the array}

    test mimarray-dummy-group {a dummy net named after a group pin} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} dummy G2}
    } -result {0 files: agora::mimarray: parameter 'dummy' = G2 is the name of a pin of the array}

    # groups of one unit
    test mimarray-singles-too-many {16 groups of one unit in 4 x 4} -body {
        refusal mimarray [list w 1.6 l 1.6 groups [lrepeat 16 1]]
    } -result {0 files: agora::mimarray: parameter 'groups' holds more groups of one unit than there are positions next to the centre}

    test mimarray-singles-nine {9 groups of one unit around the centre of 3 x 3} -body {
        drawn mimarray [list w 1.6 l 1.6 groups [lrepeat 9 1]]
    } -result 3

    test mimarray-odd-singles-first {the 1-unit group takes the centre before a 5-unit group} -body {
        set map [dict get [mim_manifest {w 1.6 l 1.6 groups {5 3 2 1}}] map]
        list [llength $map] [lindex $map 0 5]
    } -result {1 4}

    test mimarray-odd-within {groups 3, 3 and 1 in one row of 7, the threes a third of a pitch off} -body {
        drawn mimarray {w 1.6 l 1.6 groups {3 3 1}}
    } -result 3

    test mimarray-odd-past {groups 3, 3, 3, 3 and 1 in one row of 13, the outer threes two thirds off} -body {
        refusal mimarray {w 1.6 l 1.6 groups {3 3 3 3 1}}
    } -result {0 files: agora::mimarray: parameter 'groups' leaves the centroid of group 3, of 3 units, more than half a pitch from the centre}

    test mimarray-odd-past-rows {four groups of three after four of one in 2 x 11} -body {
        refusal mimarray {w 1.6 l 1.6 groups {1 1 3 3 1 3 3 1 2 4}}
    } -result {0 files: agora::mimarray: parameter 'groups' leaves the centroid of group 6, of 3 units, more than half a pitch from the centre}

    test mimarray-tracks-at {six groups in a column under a plate of 2.83 um, which holds six tracks} -body {
        drawn mimarray {w 1.63 l 7.37 groups {15 15 7 5 5 5 3 1}}
    } -result 3

    test mimarray-tracks-past {the same groups under a plate one grid step narrower} -body {
        refusal mimarray {w 1.625 l 7.37 groups {15 15 7 5 5 5 3 1}}
    } -result {0 files: agora::mimarray: parameter 'groups' puts 6 groups in one column, and a plate of 2.825 um holds 5 Metal3 tracks}

    test mimarray-tracks-binary {the binary groups at 1.14 um, five groups under four tracks} -body {
        refusal mimarray {w 1.14 l 1.6 groups {256 128 64 32 16 8 4 2 1 1}}
    } -result {0 files: agora::mimarray: parameter 'groups' puts 5 groups in one column, and a plate of 2.340 um holds 4 Metal3 tracks}

    test mimarray-width-above-shield {w of 20.005 um, past the width the shield allows} -body {
        refusal mimarray {w 20.005 l 20 groups {1}}
    } -match glob -result {0 files: agora::mimarray: parameter 'w' = 20.005 um is above the 20.000 um*Slt.c}

    test mimarray-width-at-shield {w of 20 um} -body {
        drawn mimarray {w 20 l 20 groups {1}}
    } -result 3

    test mimarray-space-kept {a wide unit leaves the plate space of the next array alone} -body {
        agora::mimarray {w 20 l 20 groups {2 1 1}}
        dict get [mim_manifest {w 1.6 l 1.6 groups {3 1}}] pitch
    } -result {3.400 3.740}

    test mimarray-groups-empty {no group at all} -body {
        refusal mimarray {w 1.6 l 1.6 groups {}}
    } -result {0 files: agora::mimarray: parameter 'groups' is empty}

    test mimarray-groups-gap {an empty group in comma text} -body {
        refusal mimarray {w 1.6 l 1.6 groups 2,,1}
    } -match glob -result {0 files: agora::mimarray: parameter 'groups' holds an empty group*}

    test mimarray-groups-word {a group that is not a number} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 x 1}}
    } -match glob -result {0 files: agora::mimarray: parameter 'groups' holds 'x'*}

    test mimarray-groups-fraction {a group of 1.5 units} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1.5}}
    } -match glob -result {0 files: agora::mimarray: parameter 'groups' holds '1.5'*}

    test mimarray-groups-zero {a group of no unit} -body {
        refusal mimarray {w 1.6 l 1.6 groups {0 1}}
    } -match glob -result {0 files: agora::mimarray: parameter 'groups' holds '0'*}

    test mimarray-width-off-grid {w off the 5 nm grid} -body {
        refusal mimarray {w 1.602 l 1.6 groups {2 1 1}}
    } -result {0 files: agora::mimarray: parameter 'w' = 1.602 um is off the 5 nm grid}

    test mimarray-pitch-below {a pitch under the least for a 1.6 um unit} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} pitch 3.0,3.0}
    } -match glob -result {0 files: agora::mimarray: parameter 'pitch' = 3.000,3.000 um is below the least*}

    test mimarray-pitch-single {a pitch of one number} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} pitch 3.4}
    } -match glob -result {0 files: agora::mimarray: parameter 'pitch' must be auto or x,y*}

    test mimarray-rings-negative {a negative count of rings} -body {
        refusal mimarray {w 1.6 l 1.6 groups {2 1 1} rings -1}
    } -match glob -result {0 files: agora::mimarray: parameter 'rings' must be at least 0*}

    test mimarray-rings-zero {no ring of dummies, as for a decoupling array} -body {
        set name [agora::mimarray {w 1.6 l 1.6 groups {4} rings 0}]
        lassign [mim_subcircuit $name] ports devices
        list $ports [llength $devices] [lsearch -all -inline -glob [lmap device $devices {lindex $device 0}] D_*]
    } -result {{TOP G1 DUM} 4 {}}

    # Boxes that Magic's full DRC flags under M4.a in an array
    proc mim_shield_slivers {params} {
        set name [agora::mimarray $params]
        set style [drc list style]
        load $name -silent
        drc style drc(full)
        drc check
        drc catchup
        set count 0
        foreach {why boxes} [drc listall why] {
            if {[string match *(M4.a)* $why]} {
                incr count [llength $boxes]
            }
        }
        drc style $style
        return $count
    }

    set bare_schematic [file join $root cells edge_mim_bare edge_mim_bare.sch]
    set mim_bare [lmap instance {x1 x2 x3 x4 x5 x6} {
        agora::instance_params $bare_schematic $instance agora_mimarray
    }]

    test mimarray-bare-shield {no Metal4 sliver beside the track holes of the arrays of edge_mim_bare} -body {
        lmap params $mim_bare {mim_shield_slivers $params}
    } -result {0 0 0 0 0 0}

    test mimarray-ringed-shield {the same arrays with a ring of dummies} -body {
        lmap params $mim_bare {mim_shield_slivers [dict replace $params rings 1]}
    } -result {0 0 0 0 0 0}

    # small array views
    test mimarray-small-drawn {2 + 1 + 1 units} -body {
        drawn mimarray $mim_small
    } -result 3

    test mimarray-small-ports {TOP, a bottom plate per group, then the dummy net} -body {
        lindex [mim_subcircuit [agora::mimarray $mim_small]] 0
    } -result {TOP G1 G2 G3 DUM}

    test mimarray-small-units {one line per unit, on TOP and its group} -body {
        set devices [lindex [mim_subcircuit [agora::mimarray $mim_small]] 1]
        lsort -index 0 [lsearch -all -inline -glob $devices G*]
    } -result {{G1_1 TOP G1 1.6 1.6} {G1_2 TOP G1 1.6 1.6} {G2_1 TOP G2 1.6 1.6} {G3_1 TOP G3 1.6 1.6}}

    test mimarray-small-dummies {one ring around 2 x 2 units holds 12 dummies on DUM} -body {
        set devices [lindex [mim_subcircuit [agora::mimarray $mim_small]] 1]
        set dummies [lsearch -all -inline -glob $devices D_*]
        list [llength $devices] [llength $dummies] [lsort -unique [lmap device $dummies {lrange $device 1 end}]] \
            [lsort -dictionary [lmap device $dummies {lindex $device 0}]]
    } -result {16 12 {{DUM DUM 1.6 1.6}} {D_1 D_2 D_3 D_4 D_5 D_6 D_7 D_8 D_9 D_10 D_11 D_12}}

    test mimarray-dummy-net {dummies on a net of their own name} -body {
        set devices [mim_subcircuit [agora::mimarray {w 1.6 l 1.6 groups {2 1 1} dummy VSS}]]
        list [lindex $devices 0 end] [lrange [lsearch -inline -glob [lindex $devices 1] D_1*] 1 2]
    } -result {VSS {VSS VSS}}

    test mimarray-groups-comma {groups as comma text give the variant of the list} -body {
        expr {[agora::mimarray {w 1.6 l 1.6 groups 2,1,1}] eq [agora::mimarray $mim_small]}
    } -result 1

    test mimarray-pitch-given {a pitch of x,y above the least} -body {
        drawn mimarray {w 1.6 l 1.6 groups {2 1 1} pitch 3.4,3.8}
    } -result 3

    test mimarray-variant-kept {the same parameters give the same variant} -body {
        set first [agora::mimarray {w 2 l 2 groups {2 1 1}}]
        expr {[agora::mimarray {w 2 l 2 groups {2 1 1}}] eq $first}
    } -result 1

    # binary weighted placement
    test mimarray-binary-shape {512 units in 16 rows of 32} -body {
        set map [dict get [mim_manifest $mim_binary] map]
        list [llength $map] [lsort -unique [lmap row $map {llength $row}]]
    } -result {16 32}

    test mimarray-binary-sizes {the map holds every group at its size} -body {
        set map [dict get [mim_manifest $mim_binary] map]
        lmap group {1 2 3 4 5 6 7 8 9 10} {llength [mim_positions $map $group]}
    } -result {256 128 64 32 16 8 4 2 1 1}

    test mimarray-binary-centred {even groups on the centre, odd ones within their share of a pitch} -body {
        set manifest [mim_manifest $mim_binary]
        mim_off_centre [dict get $manifest map] [dict get $manifest pitch] [dict get $mim_binary groups]
    } -result {}

    test mimarray-cells-centred {every array of cdac_side, edge_mim and edge_mim_bare within its tolerance} -body {
        set off {}
        foreach {cell instances} {cdac_side x1 edge_mim {x1 x2 x3 x4 x5 x6 x7} edge_mim_bare {x1 x2 x3 x4 x5 x6}} {
            foreach instance $instances {
                set params [agora::instance_params [file join $root cells $cell $cell.sch] $instance agora_mimarray]
                set manifest [mim_manifest $params]
                set groups [split [dict get $params groups] ,]
                set groups_off [mim_off_centre [dict get $manifest map] [dict get $manifest pitch] $groups]
                if {[llength $groups_off]} {
                    lappend off "$cell $instance: $groups_off"
                }
            }
        }
        set off
    } -result {}

    test mimarray-binary-b2-moved {B2 swapped with B1 so that both its units share column 15} -body {
        set manifest [mim_manifest $mim_binary]
        set map [dict get $manifest map]
        lassign [lindex [mim_positions $map 9] 0] row column
        set other [lsearch -inline [mim_positions $map 8] "$row *"]
        lset map {*}$other 9
        lset map $row $column 8
        list [lsort -unique [lmap unit [mim_positions $map 8] {lindex $unit 1}]] \
            [mim_off_centre $map [dict get $manifest pitch] [dict get $mim_binary groups]]
    } -result {15 8}

    test mimarray-binary-single-units {groups 9 and 10 next to the centre} -body {
        set map [dict get [mim_manifest $mim_binary] map]
        lmap group {9 10} {
            lassign [lindex [mim_positions $map $group] 0] row column
            expr {$row in {7 8} && $column in {15 16}}
        }
    } -result {1 1}

    test mimarray-binary-centroids-key {the centroids and centre recorded agree with the map} -body {
        set manifest [mim_manifest $mim_binary]
        set map [dict get $manifest map]
        lassign [dict get $manifest pitch] px py
        set columns [llength [lindex $map 0]]
        set centre [list [format %.4f [expr {(($columns - 1) * $px + 1.6) / 2}]] \
            [format %.4f [expr {(([llength $map] - 1) * $py + 1.6) / 2}]]]
        set wrong {}
        foreach record [dict get $manifest centroids] {
            lassign $record group x y
            set units [mim_positions $map $group]
            set mx [expr {[tcl::mathop::+ {*}[lmap unit $units {expr {[lindex $unit 1] * $px + 0.8}}]] / [llength $units]}]
            set my [expr {[tcl::mathop::+ {*}[lmap unit $units {expr {[lindex $unit 0] * $py + 0.8}}]] / [llength $units]}]
            if {abs($mx - $x) > 1e-3 || abs($my - $y) > 1e-3} {
                lappend wrong $group
            }
        }
        list [expr {[dict get $manifest centre] eq $centre}] [llength [dict get $manifest centroids]] $wrong
    } -result {1 10 {}}

    test mimarray-centroid-check-fails {a unit of group 1 swapped with a far unit of group 2} -body {
        set groups {8 4 2 1 1}
        set manifest [mim_manifest [list w 1.6 l 1.6 groups $groups]]
        set map [dict get $manifest map]
        set pitch [dict get $manifest pitch]
        set before [mim_off_centre $map $pitch $groups]
        lassign [lindex [mim_positions $map 1] 0] row column
        set far {}
        set distance -1
        foreach unit [mim_positions $map 2] {
            lassign $unit r c
            set d [expr {($r - $row) ** 2 + ($c - $column) ** 2}]
            if {$d > $distance} {
                set far $unit
                set distance $d
            }
        }
        lset map $row $column 2
        lset map {*}$far 1
        list $before [mim_off_centre $map $pitch $groups]
    } -result {{} {1 2}}

    # centroid check on hand-made maps
    test mimarray-centroid-odd-x {groups of three a third of a pitch off pass, two thirds fail} -body {
        list [mim_off_centre {{2 1 2 3 1 1 2}} {1.0 3.0} {3 3 1}] \
            [mim_off_centre {{2 2 1 3 1 1 2}} {1.0 3.0} {3 3 1}]
    } -result {{} {1 2}}

    test mimarray-centroid-odd-y {the same maps turned into one column} -body {
        list [mim_off_centre {2 1 2 3 1 1 2} {3.0 1.0} {3 3 1}] \
            [mim_off_centre {2 2 1 3 1 1 2} {3.0 1.0} {3 3 1}]
    } -result {{} {1 2}}

    test mimarray-centroid-single {groups of one unit pass one pitch off and fail two} -body {
        mim_off_centre {{1 2 3 4 5}} {1.0 1.0} {1 1 1 1 1}
    } -result {1 5}

    test mimarray-centroid-even {an even group half a pitch off fails, either way round} -body {
        list [mim_off_centre {{1 2 1 2}} {1.0 1.0} {2 2}] [mim_off_centre {{2 1 2 1}} {1.0 1.0} {2 2}] \
            [mim_off_centre {{1 2 2 1}} {1.0 1.0} {2 2}]
    } -result {{1 2} {1 2} {}}

    test mimarray-centroid-count-wrong {a map that holds a group at another size} -body {
        mim_off_centre {{1 2 2 1}} {1.0 1.0} {2 1}
    } -returnCodes error -result {group 2 holds 2 units in the map, not 1}

    test mimarray-centroid-group-missing {a map without the last group} -body {
        mim_off_centre {{1 2 2 1}} {1.0 1.0} {2 2 1}
    } -returnCodes error -result {the map holds 2 groups, not 3}

    # CONSISTENCY CHECKS
    # Bad finger lists and strips, fed to the checks that guard the views.
    proc collect_fingers {fingers devices} {
        set agora::fingers $fingers
        agora::collect pair $devices
    }

    set pair_devices {{A sg13_hv_nmos DA GA S B {}} {B sg13_hv_nmos DB GB S B {}}}

    test collect-normal {two fingers of each device} -body {
        lmap device [collect_fingers {
            {A GA S DA 1000 1000 500 500 {0 0 4000 1000}} {A GA DA S 1000 1000 1500 500 {0 0 4000 1000}}
            {B GB S DB 1000 1000 2500 500 {0 0 4000 1000}} {B GB DB S 1000 1000 3500 500 {0 0 4000 1000}}
        } $pair_devices] {dict get $device ng}
    } -result {2 2}

    test collect-extent {a device on two diffusions spans both} -body {
        lmap device [collect_fingers {
            {A GA S DA 1000 1000 500 500 {0 0 2000 1000}} {A GA DA S 1000 1000 5500 2500 {5000 2000 7000 3000}}
            {B GB S DB 1000 1000 1500 500 {0 0 2000 1000}} {B GB DB S 1000 1000 6500 2500 {5000 2000 7000 3000}}
        } $pair_devices] {dict get $device extent}
    } -result {{0 0 7000 3000} {0 0 7000 3000}}

    test collect-gate-wrong {a finger of A on the gate of B} -body {
        collect_fingers {{A GB S DA 1000 1000} {B GB S DB 1000 1000}} $pair_devices
    } -returnCodes error -result {agora::pair: a finger of A joins GB, S and DA, not GA, DA and S}

    test collect-strips-wrong {a finger of A on the drain of B} -body {
        collect_fingers {{A GA S DB 1000 1000} {B GB S DB 1000 1000}} $pair_devices
    } -returnCodes error -result {agora::pair: a finger of A joins GA, S and DB, not GA, DA and S}

    test collect-lengths-differ {two fingers of A one grid step apart in L} -body {
        collect_fingers {{A GA S DA 1000 1000} {A GA DA S 1000 1005} {B GB S DB 1000 1000}} $pair_devices
    } -returnCodes error -result {agora::pair: fingers of A differ in length}

    test collect-device-fingerless {device B with no finger} -body {
        collect_fingers {{A GA S DA 1000 1000}} $pair_devices
    } -returnCodes error -result {agora::pair: device B has no finger}

    test collect-owner-unknown {a finger of a device not asked for} -body {
        collect_fingers {{A GA S DA 1000 1000} {B GB S DB 1000 1000} {C GC S DC 1000 1000}} $pair_devices
    } -returnCodes error -result {agora::pair: fingers of C belong to no device}

    test row-strips-short {one strip too few for the fingers} -body {
        load agora_test_scratch -silent
        agora::row nmos 1000 1000 {{A GA 0} {A GA 0}} {S DA} {S DA}
    } -returnCodes error -result {agora: 2 fingers need 3 strips}

    test row-gate-nets-joined {one gate row for two gate nets} -body {
        load agora_test_scratch -silent
        agora::row nmos 1000 1000 {{A GA 0} {B GB 0}} {S DA S} {S DA}
    } -returnCodes error -result {agora: gate depth 0 joins GA and GB}

    test row-strip-busless {a strip net with no bus} -body {
        load agora_test_scratch -silent
        agora::row nmos 1000 1000 {{A GA 0}} {S DA} {S}
    } -returnCodes error -result {agora: strip net DA has no bus}

    test rect-empty {a rectangle of no width} -body {
        load agora_test_scratch -silent
        agora::rect metal1 0 0 0 100
    } -returnCodes error -result {agora: empty metal1 rectangle 0 0 0 100}

    test manifest-missing {a manifest that was never written} -body {
        agora::read_manifest [file join $run none.manifest]
    } -returnCodes error -match glob -result {agora: cannot read the manifest *none.manifest}

    test manifest-garbled {a manifest that is not a dict} -body {
        agora::read_manifest [makeFile "cell agora_pair\ngenerator" odd.manifest $run]
    } -returnCodes error -match glob -result {agora: *odd.manifest is not a manifest}

    test manifest-key-missing {a manifest without its devices} -body {
        agora::read_manifest [makeFile "cell x\ngenerator pair\nparams {}\nports {}\nbbox {0 0 1 1}\npins {}\nrows {}" short.manifest $run]
    } -returnCodes error -match glob -result {agora: *short.manifest has no devices}

    # TOTALS
    set failed $tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "test_generators.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]
