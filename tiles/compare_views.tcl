lappend auto_path [file dirname [file normalize [info script]]]
package require agora

namespace eval compare {}

proc compare::value {text} {
    if {![regexp {^([0-9.eE+-]+)u$} $text -> number] || ![string is double -strict $number]} {
        error "cannot read the size '$text'"
    }
    return [expr {double($number)}]
}

# Device lines: X<name> nets... model w=.. l=.. and, for a transistor, ng=..
proc compare::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set sizes {}
    set first [llength $words]
    while {$first > 0 && [regexp {^([a-z]+)=(\S*)$} [lindex $words $first-1] -> key value]} {
        if {$key ni {w l ng}} {
            error "cannot read '[lindex $words $first-1]' in '$line'"
        }
        if {[dict exists $sizes $key]} {
            error "the device line '$line' sets $key twice"
        }
        dict set sizes $key $value
        incr first -1
    }
    if {$first < 4} {
        error "cannot read the device line '$line'"
    }
    if {![dict exists $sizes w] || ![dict exists $sizes l]} {
        error "the device line '$line' lacks w or l"
    }
    set device [dict create name [string range [lindex $words 0] 1 end] \
        model [lindex $words $first-1] nets [lrange $words 1 $first-2] \
        w [value [dict get $sizes w]] l [value [dict get $sizes l]] ng -]
    if {[dict exists $sizes ng]} {
        if {![string is integer -strict [dict get $sizes ng]]} {
            error "cannot read ng in '$line'"
        }
        dict set device ng [dict get $sizes ng]
    }
    return $device
}

proc compare::add_device {devices key device line} {
    if {[dict exists $devices $key]} {
        error "the device $key appears twice, the second time in '$line'"
    }
    return [dict set devices $key $device]
}

# Every line of a drawn variant's subcircuit is compared, so each must be read.
proc compare::devices {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {[Xx]*} $line]} {
            set parsed [device $line]
            set result [add_device $result [dict get $parsed name] $parsed $line]
        } elseif {$line ne "" && ![string match {[*.]*} $line]} {
            error "cannot read the line '$line'"
        }
    }
    return $result
}

# Agora instances of the schematic netlist, each with the devices that
# expand.tcl wrote for it. These are the lines right after its "*agora" line
# that begin with X<instance>_. Every other line is left to LVS.
proc compare::instances {text} {
    set result {}
    set instance ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*agora(\s|$)} $line]} {
            if {![regexp {^\*agora\s+\S+\s+(\S+)} $line -> instance]} {
                error "cannot read the agora line '$line'"
            }
            if {[dict exists $result $instance]} {
                error "the agora instance $instance appears twice in the schematic"
            }
            dict set result $instance {}
        } elseif {$instance ne "" && [string first X${instance}_ $line] == 0} {
            set parsed [device $line]
            set name [string range [dict get $parsed name] [string length ${instance}_] end]
            dict set result $instance [add_device [dict get $result $instance] $name $parsed $line]
        } else {
            set instance ""
        }
    }
    return $result
}

proc compare::slurp {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The dummies beside inner ties (DUMT) are not in the schematic, because
# their number follows the tie plan, which only the layout path makes. LVS
# drops them as shorted dummies, and the matching check holds every piece of
# a row to its dummies at both ends. A DUMT whose drain, gate and source are
# not one net is compared like any other device.
proc compare::tie_dummy {name device} {
    lassign [dict get $device nets] drain gate source
    return [expr {$name eq "DUMT" && $drain eq $gate && $gate eq $source}]
}

# schematic: the expanded netlist text; variants: dict instance -> variant;
# subcircuits: dict variant -> its subcircuit text. Compares the instances that
# the variants name and returns a list of differences.
proc compare::views {schematic variants subcircuits} {
    set instances [instances $schematic]
    set problems {}
    dict for {instance variant} $variants {
        if {![dict exists $subcircuits $variant]} {
            error "no subcircuit for $variant"
        }
        if {![dict exists $instances $instance]} {
            lappend problems "$instance: $variant is drawn for it, but the schematic has no agora instance $instance"
            continue
        }
        set wanted [dict get $instances $instance]
        set drawn [devices [dict get $subcircuits $variant]]
        dict for {name device} $drawn {
            if {[tie_dummy $name $device]} continue
            if {![dict exists $wanted $name]} {
                lappend problems "$instance: $variant draws $name, which the schematic lacks"
                continue
            }
            set other [dict get $wanted $name]
            foreach field {model ng} {
                if {[dict get $device $field] ne [dict get $other $field]} {
                    lappend problems "$instance $name: $field is [dict get $device $field] drawn, [dict get $other $field] in the schematic"
                }
            }
            foreach field {w l} {
                if {abs([dict get $device $field] - [dict get $other $field]) > 1e-6} {
                    lappend problems "$instance $name: $field is [dict get $device $field]u drawn, [dict get $other $field]u in the schematic"
                }
            }
        }
        foreach name [dict keys $wanted] {
            if {![dict exists $drawn $name]} {
                lappend problems "${instance}_$name is in the schematic but no variant draws it"
            }
        }
    }
    return $problems
}

proc compare::main {schematic_path variants_path folder} {
    set variants [agora::read_variants $variants_path]
    set subcircuits {}
    foreach variant [dict values $variants] {
        dict set subcircuits $variant [slurp [file join $folder $variant.spice]]
    }
    set schematic [slurp $schematic_path]

    set problems {}
    foreach instance [dict keys [instances $schematic]] {
        if {![dict exists $variants $instance]} {
            lappend problems "$instance is an agora instance of the schematic, but no variant names it"
        }
    }
    return [concat $problems [views $schematic $variants $subcircuits]]
}

if {[info exists argv0] && [file tail $argv0] eq "compare_views.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh compare_views.tcl SCHEMATIC.spice CELL.variants TILE_FOLDER"
        exit 2
    }
    if {[catch {compare::main {*}$argv} problems]} {
        puts stderr "compare_views: $problems"
        exit 1
    }
    if {[llength $problems]} {
        puts stderr "compare_views: [lindex $argv 0] and its drawn variants differ:"
        foreach problem $problems {
            puts stderr "  $problem"
        }
        exit 1
    }
    puts "views agree: [lindex $argv 0]"
}
