# VIEWS OF A VARIANT
#
# The subcircuit is written from the fingers that were painted, grouped by
# device, so it records what the layout holds rather than what was asked for.

proc agora::spice_number {nm} {
    return "[plain_number [expr {$nm / 1000.0}]]u"
}

# devices: list of {name model d g s b tags}, the terminals each device is meant to have.
proc agora::collect {generator devices} {
    variable fingers
    set result {}
    foreach device $devices {
        lassign $device name model d g s b tags
        set count 0
        set width 0
        set length {}
        foreach finger $fingers {
            lassign $finger owner gate left right wf l
            if {$owner ne $name} continue
            if {$gate ne $g || [lsort [list $left $right]] ne [lsort [list $d $s]]} {
                error "agora::$generator: a finger of $name joins $gate, $left and $right, not $g, $d and $s"
            }
            if {$length ne "" && $length != $l} {
                error "agora::$generator: fingers of $name differ in length"
            }
            set length $l
            incr count
            incr width $wf
        }
        if {$count == 0} {
            error "agora::$generator: device $name has no finger"
        }
        lappend result [dict create name $name model $model pins [list $d $g $s $b] \
            w $width l $length ng $count tags $tags]
    }
    set owners [lsort -unique [lmap finger $fingers {lindex $finger 0}]]
    foreach owner $owners {
        if {$owner ni [lmap device $devices {lindex $device 0}]} {
            error "agora::$generator: fingers of $owner belong to no device"
        }
    }
    return $result
}

proc agora::spice_text {name ports devices} {
    set lines [list ".subckt $name [join $ports]"]
    foreach device $devices {
        set line [format "X%s %s %s w=%s l=%s" \
            [dict get $device name] [join [dict get $device pins]] [dict get $device model] \
            [spice_number [dict get $device w]] [spice_number [dict get $device l]]]
        if {[dict exists $device ng]} {
            append line [format " ng=%d" [dict get $device ng]]
        }
        lappend lines $line
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# extra: more keys for the manifest, such as the placement of an array.
proc agora::write_views {name generator params ports devices bbox {extra {}}} {
    variable outdir
    variable pins
    variable rows
    set channel [open [file join $outdir $name.spice] w]
    puts -nonewline $channel [spice_text $name $ports $devices]
    close $channel

    set manifest [dict create cell $name generator $generator params $params \
        ports $ports bbox $bbox \
        pins [lmap pin $pins {
            lassign $pin net layer x1 y1 x2 y2
            list $net $layer [um $x1] [um $y1] [um $x2] [um $y2]
        }] \
        devices [lmap device $devices {
            set record [dict create name [dict get $device name] model [dict get $device model] \
                pins [dict get $device pins] w [um [dict get $device w]] l [um [dict get $device l]]]
            if {[dict exists $device ng]} {
                dict set record ng [dict get $device ng]
            }
            dict set record tags [dict get $device tags]
        }] \
        rows $rows]
    set manifest [dict merge $manifest $extra]
    set channel [open [file join $outdir $name.manifest] w]
    dict for {key value} $manifest {
        puts $channel [list $key $value]
    }
    close $channel
    return $manifest
}

proc agora::read_manifest {path} {
    if {[catch {open $path} channel]} {
        error "agora: cannot read the manifest $path"
    }
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "agora: $path is not a manifest"
    }
    foreach key {cell generator params ports bbox pins devices rows} {
        if {![dict exists $text $key]} {
            error "agora: $path has no $key"
        }
    }
    return $text
}
