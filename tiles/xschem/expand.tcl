namespace eval agora {
    variable grid 5                                  ;# nm
    variable kit_models {nmos sg13_hv_nmos pmos sg13_hv_pmos}
    variable kit_minimum_length {nmos 450 pmos 400}   ;# nm
    variable least_finger 300                         ;# nm, a contact and Cnt.c both sides
    variable symbol_pins {
        device {D G S B} pair {DA DB GA GB S B} mirror {S G GC D B} ring {TIE} mimarray {TOP BOT DUM}
        route {SIG SHIELD}
    }
    variable symbol_keys {
        device {type w l nf sensitive}
        pair {type w l nf pattern rows dummies sensitive ties}
        mirror {type w l wc lc ratio dummies sensitive diode ties}
        ring {kind width}
        mimarray {w l groups rings pitch}
        route {layer width length spacing shield_width below above direction}
    }
    variable mim_least 1140                ;# MIM.a, nm
    variable mim_area {1300000 5625000000} ;# MIM.f and MIM.g, nm2
    variable mim_plate 600                 ;# MIM.c, nm
    variable mim_tracks {200 410 290}      ;# Metal3 track, its pitch, and hole margin, nm

    # least width and space of each route layer (Mn.a, Mn.b, TM1.a, TM1.b), nm
    variable route_metals {
        metal2 {200 210} metal3 {200 210} metal4 {200 210} metal5 {200 210} topmetal1 {1640 1640}
    }
}
source [file join [file dirname [file normalize [info script]]] .. agora mimshape.tcl]

proc agora::refuse {name message} {
    error "agora::netlist: $name $message"
}

# ATTRIBUTE CHECKS

# A length in um, returned in whole nm. It must be positive and on the 5 nm grid.
proc agora::nanometres {name key value} {
    variable grid
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?$} $value -> sign whole fraction]
            || "$whole$fraction" eq ""} {
        refuse $name "has $key = '$value', not a number"
    }

    # strip leading zeros, which Tcl would read as octal
    set fraction [string trimright $fraction 0]
    set whole [string trimleft $whole 0]
    set thousandths [string trimleft [string range ${fraction}000 0 2] 0]
    if {$whole eq ""} {
        set whole 0
    }
    if {$thousandths eq ""} {
        set thousandths 0
    }
    set size [expr {1000 * $whole + $thousandths}]

    if {$sign eq "-" || "$whole$fraction" eq "0"} {
        refuse $name "has $key = '$value', not a positive length"
    }
    if {[string length $fraction] > 3 || $size % $grid != 0} {
        refuse $name "has $key = '$value', not on the 5 nm grid"
    }
    return $size
}

# Tcl reads a count with a leading zero as octal, so only 0 and plain decimals pass.
proc agora::count {name key value} {
    if {![regexp {^[0-9]+$} $value]} {
        refuse $name "has $key = '$value', not a whole number"
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        refuse $name "has $key = '$value', a count with a leading zero"
    }
    return $value
}

# Branch sizes of a mirror in units: a comma list, or a Tcl list as a caller
# may pass it, of two or more whole numbers of 1 or more.
proc agora::ratio {name value} {
    if {[string first , $value] >= 0} {
        set items [lmap item [split $value ,] {string trim $item}]
    } elseif {[catch {llength $value}]} {
        refuse $name "has ratio = '$value', not a list"
    } else {
        set items $value
    }
    if {[llength $items] == 0} {
        refuse $name "has an empty ratio"
    }
    foreach item $items {
        if {$item eq ""} {
            refuse $name "has ratio = '$value', with an empty entry"
        }
        if {![regexp {^[0-9]+$} $item]} {
            refuse $name "has ratio = '$value', with '$item', not a whole number"
        }
        if {![regexp {^[1-9][0-9]*$} $item]} {
            if {[regexp {^0+$} $item]} {
                refuse $name "has ratio = '$value', with '$item', below 1"
            }
            refuse $name "has ratio = '$value', with '$item', a count with a leading zero"
        }
    }
    if {[llength $items] < 2} {
        refuse $name "has ratio = '$value', fewer than two branches"
    }
    return $items
}

proc agora::choice {name key value choices} {
    if {$value ni $choices} {
        refuse $name "has $key = '$value', not [join $choices { or }]"
    }
    return $value
}

# Attributes of one instance, checked and with lengths in nm.
proc agora::attributes {kind name nets params} {
    variable grid
    variable kit_models
    variable symbol_pins
    variable symbol_keys

    # pins and keys of the symbol
    foreach pin [dict keys $nets] {
        if {$pin ni [dict get $symbol_pins $kind]} {
            refuse $name "has the pin $pin, which the $kind symbol lacks"
        }
    }
    foreach pin [dict get $symbol_pins $kind] {
        if {![dict exists $nets $pin]} {
            refuse $name "lacks the pin $pin"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni [dict get $symbol_keys $kind]} {
            refuse $name "has the attribute $key, which the $kind symbol lacks"
        }
    }
    foreach key [dict get $symbol_keys $kind] {
        if {![dict exists $params $key]} {
            refuse $name "lacks the attribute $key"
        }
    }

    # values
    set result {}
    dict for {key value} $params {
        switch -- $key {
            type {set value [choice $name $key $value [dict keys $kit_models]]}
            w - l - wc - lc - width - length {set value [nanometres $name $key $value]}
            spacing - shield_width {
                if {$value ne "min"} {
                    set value [nanometres $name $key $value]
                }
            }
            layer {set value [choice $name $key $value [dict keys $::agora::route_metals]]}
            below - above {set value [choice $name $key $value {0 1}]}
            direction {set value [choice $name $key $value {horizontal vertical}]}
            nf - rows - dummies {set value [count $name $key $value]}
            ties {
                if {$value ne "auto"} {
                    set value [count $name $key $value]
                }
            }
            pattern {set value [choice $name $key $value {interdigitated centroid}]}
            ratio {set value [ratio $name $value]}
            diode {set value [choice $name $key $value {none reference}]}
            kind {set value [choice $name $key $value {substrate nwell}]}
            sensitive {set value [choice $name $key $value {0 1}]}
            rings {set value [count $name $key $value]}
            groups {
                lassign [mim_groups $value] status value
                if {$status ne "ok"} {
                    refuse $name "has a groups attribute that $value"
                }
            }
            pitch {
                if {$value ne "auto"} {
                    set items [split $value ,]
                    if {[llength $items] != 2} {
                        refuse $name "has pitch = '$value', not auto or x,y in um"
                    }
                    set value [lmap item $items {nanometres $name $key $item}]
                }
            }
        }
        dict set result $key $value
    }
    switch -- $kind {
        ring {return $result}
        mimarray {return [mim_attributes $name $nets $params $result]}
        mirror {return [mirror_attributes $name $nets $params $result]}
        route {return [route_attributes $name $nets $params $result]}
    }

    # device sizes
    set nf [dict get $result nf]
    if {$nf < 1} {
        refuse $name "has nf = $nf, below 1"
    }
    kit_length $name l $params $result
    if {$kind eq "pair"} {
        if {$nf % 2} {
            refuse $name "has nf = $nf, and a pair needs an even nf"
        }
        set rows [dict get $result rows]
        if {[dict get $result pattern] eq "centroid"} {
            if {$rows < 2 || $rows % 2} {
                refuse $name "has rows = $rows, and pattern = centroid needs an even number of rows, at least 2"
            }
            if {$nf % (2 * $rows)} {
                refuse $name "has nf = $nf, and pattern = centroid with $rows rows needs a multiple of [expr {2 * $rows}]"
            }
        } else {
            if {$rows != 1} {
                refuse $name "has rows = $rows, and pattern = interdigitated needs rows = 1"
            }
            if {$nf < 4} {
                refuse $name "has nf = $nf, below the 4 that pattern = interdigitated needs"
            }
        }
        if {[dict get $result w] % ($grid * $nf)} {
            refuse $name "has w = [dict get $params w] um, which does not split into $nf fingers on the 5 nm grid"
        }
    }
    least_finger $name w [dict get $params w] [dict get $result w] $nf
    return $result
}

proc agora::least_finger {name key text width fingers} {
    variable least_finger
    if {$width < $least_finger * $fingers} {
        refuse $name "has $key = $text um, which gives fingers under the [microns $least_finger] um that a contact needs"
    }
}

proc agora::kit_length {name key params result} {
    variable kit_models
    variable kit_minimum_length
    set type [dict get $result type]
    set minimum [dict get $kit_minimum_length $type]
    if {[dict get $result $key] < $minimum} {
        refuse $name "has $key = [dict get $params $key] um, below the [microns $minimum] um minimum of [dict get $kit_models $type]"
    }
}

proc agora::net_name {text} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]
}

proc agora::mirror_attributes {name nets params result} {
    variable grid
    foreach key {l lc} {
        kit_length $name $key $params $result
    }
    foreach key {w wc} {
        if {[dict get $result $key] % (2 * $grid)} {
            refuse $name "has $key = [dict get $params $key] um, which does not split into 2 fingers on the 5 nm grid"
        }
        least_finger $name $key [dict get $params $key] [dict get $result $key] 2
    }

    # drains, one per branch
    set ratio [dict get $result ratio]
    set drains [split [dict get $nets D] ,]
    if {[llength $drains] != [llength $ratio]} {
        refuse $name "has [llength $ratio] branches in ratio and [llength $drains] nets on D ([dict get $nets D])"
    }
    foreach net $drains {
        if {![net_name $net]} {
            refuse $name "has '$net' on D, not a net name"
        }
    }
    if {[dict get $result diode] eq "reference" && [lindex $drains 0] ne [dict get $nets G]} {
        refuse $name "has diode = reference, but its first net on D is [lindex $drains 0], not the G net [dict get $nets G]"
    }

    # Refuse a pin net named like an internal net, because the two would be
    # joined in the reference without an error.
    set pins [concat [lmap pin {S G GC B} {dict get $nets $pin}] $drains]
    set k 0
    foreach units $ratio {
        for {set j 1} {$j <= $units} {incr j} {
            set inner ${name}_m${k}_$j
            if {![net_name $inner]} {
                refuse $name "gives the internal net '$inner', not a plain SPICE name"
            }
            if {$inner in $pins} {
                refuse $name "has the net $inner on a pin, which is the name of its internal net of unit $j of branch $k"
            }
        }
        incr k
    }
    return $result
}

proc agora::mim_attributes {name nets params result} {
    variable mim_least
    variable mim_area
    variable mim_plate
    variable mim_tracks
    foreach key {w l} {
        if {[dict get $result $key] < $mim_least} {
            refuse $name "has $key = [dict get $params $key] um, below the [microns $mim_least] um of MIM.a"
        }
    }
    set area [expr {[dict get $result w] * [dict get $result l]}]
    lassign $mim_area least most
    if {$area < $least || $area > $most} {
        refuse $name "has a unit of [expr {$area / 1e6}] um2, outside the [expr {$least / 1e6}] to [expr {$most / 1e6}] um2 of MIM.f and MIM.g"
    }
    set bottoms [split [dict get $nets BOT] ,]
    set groups [dict get $result groups]
    if {[llength $bottoms] != [llength $groups]} {
        refuse $name "has [llength $groups] groups and [llength $bottoms] nets on BOT ([dict get $nets BOT])"
    }
    foreach net $bottoms {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            refuse $name "has '$net' on BOT, not a net name"
        }
    }

    lassign [mim_shape [tcl::mathop::+ {*}$groups]] rows columns
    set map [mim_place $groups $rows $columns]
    set problem [mim_centring $groups $map $rows $columns]
    if {$problem ne ""} {
        refuse $name "has a groups attribute that $problem"
    }

    # every group in a column has a Metal3 track under the plates
    lassign $mim_tracks track pitch margin
    set plate [expr {[dict get $result w] + 2 * $mim_plate}]
    set most [expr {($plate - 2 * $margin + $pitch - $track) / $pitch}]
    set slots [mim_slots $map $columns]
    if {$slots > $most} {
        refuse $name "has a groups attribute that puts $slots groups in one column, and a plate of [microns $plate] um holds $most Metal3 tracks"
    }
    return $result
}

# A route draws no device, so only its sizes against the layer's least
# width and space are checked here. The wide-line spaces are the layout's.
proc agora::route_attributes {name nets params result} {
    variable route_metals
    lassign [dict get $route_metals [dict get $result layer]] width space
    foreach {key least} [list width $width shield_width $width spacing $space] {
        set value [dict get $result $key]
        if {$value ne "min" && $value < $least} {
            refuse $name "has $key = [dict get $params $key] um, under the [microns $least] um of [dict get $result layer]"
        }
    }
    if {[dict get $nets SIG] eq [dict get $nets SHIELD]} {
        refuse $name "has its signal and its shield on one net, [dict get $nets SIG]"
    }
    return $result
}

# NETLIST LINES

proc agora::microns {size} {
    # Write the whole micrometres with %s, because %d cuts a number wider than 64 bits.
    return [string trimright [string trimright [format %s.%03d [expr {$size / 1000}] [expr {$size % 1000}]] 0] .]
}

proc agora::netlist {kind name nets params} {
    variable kit_models
    if {$kind ni {device pair mirror ring mimarray route}} {
        error "agora::netlist: no symbol kind $kind"
    }
    set params [attributes $kind $name $nets $params]
    switch -- $kind {
        device {
            set model [dict get $kit_models [dict get $params type]]
            set lines [list [format "X%s_M %s %s %s %s %s w=%su l=%su ng=%s" $name \
                [dict get $nets D] [dict get $nets G] [dict get $nets S] [dict get $nets B] \
                $model [microns [dict get $params w]] [microns [dict get $params l]] \
                [dict get $params nf]]]
        }
        pair {
            set model [dict get $kit_models [dict get $params type]]
            set w [dict get $params w]
            set l [microns [dict get $params l]]
            set nf [dict get $params nf]
            set lines {}
            foreach side {A B} {
                lappend lines [format "X%s_%s %s %s %s %s %s w=%su l=%su ng=%s" $name $side \
                    [dict get $nets D$side] [dict get $nets G$side] [dict get $nets S] \
                    [dict get $nets B] $model [microns $w] $l $nf]
            }
            set rows [expr {[dict get $params pattern] eq "centroid" ? [dict get $params rows] : 1}]
            set dummies [expr {2 * [dict get $params dummies] * $rows}]
            if {$dummies > 0} {
                set source [dict get $nets S]
                lappend lines [format "X%s_DUM %s %s %s %s %s w=%su l=%su ng=%s" $name \
                    $source $source $source [dict get $nets B] $model \
                    [microns [expr {$dummies * $w / $nf}]] $l $dummies]
            }
        }
        mirror {
            set model [dict get $kit_models [dict get $params type]]
            set w [dict get $params w]
            set wc [dict get $params wc]
            set l [microns [dict get $params l]]
            set lc [microns [dict get $params lc]]
            set source [dict get $nets S]
            set bulk [dict get $nets B]
            set lines {}

            # Write one series stack per unit, because the layout joins each
            # unit's mirror drain only to its own cascode source.
            set k 0
            foreach units [dict get $params ratio] drain [split [dict get $nets D] ,] {
                for {set j 1} {$j <= $units} {incr j} {
                    set inner ${name}_m${k}_$j
                    lappend lines [format "X%s_M%s_%s %s %s %s %s %s w=%su l=%su ng=2" $name $k $j \
                        $inner [dict get $nets G] $source $bulk $model [microns $w] $l]
                    lappend lines [format "X%s_C%s_%s %s %s %s %s %s w=%su l=%su ng=2" $name $k $j \
                        $drain [dict get $nets GC] $inner $bulk $model [microns $wc] $lc]
                }
                incr k
            }
            set dummies [dict get $params dummies]
            if {$dummies > 0} {
                lappend lines [format "X%s_DUM %s %s %s %s %s w=%su l=%su ng=%s" $name \
                    $source $source $source $bulk $model \
                    [microns [expr {$dummies * $w}]] $l [expr {2 * $dummies}]]
                set cascode [dict get $nets GC]
                lappend lines [format "X%s_DUMC %s %s %s %s %s w=%su l=%su ng=%s" $name \
                    $cascode $cascode $cascode $bulk $model \
                    [microns [expr {$dummies * $wc}]] $lc [expr {2 * $dummies}]]
            }
        }
        ring {
            set lines [list "* $name [dict get $params kind] ring on [dict get $nets TIE]"]
        }
        route {
            set lines [list "* $name [dict get $params layer] route of [dict get $nets SIG],\
                [microns [dict get $params length]] um, shielded on [dict get $nets SHIELD]"]
        }
        mimarray {
            set size "w=[microns [dict get $params w]]u l=[microns [dict get $params l]]u"
            set lines {}
            set index 0
            foreach units [dict get $params groups] net [split [dict get $nets BOT] ,] {
                incr index
                for {set k 1} {$k <= $units} {incr k} {
                    lappend lines "X${name}_G${index}_$k [dict get $nets TOP] $net cap_cmim $size"
                }
            }
            set dummy [dict get $nets DUM]
            set count [mim_dummies [tcl::mathop::+ {*}[dict get $params groups]] [dict get $params rings]]
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines "X${name}_D_$k $dummy $dummy cap_cmim $size"
            }
        }
    }
    return [join $lines \n]
}

# xschem writes a pin net as "?1 NET" and folds a long comment with "*+".
proc agora::expand_line {line} {
    if {![regexp {^\*agora\s+(\S+)\s+(\S+)\s+(.*)\|(.*)$} $line -> kind name pins rest]} {
        error "agora::expand: cannot read '$line'"
    }
    set nets {}
    set pins [string trim $pins]
    while {$pins ne ""} {
        if {![regexp {^([A-Za-z_]+)=\?1\s+(\S+)\s*(.*)$} $pins -> key net pins]} {
            error "agora::expand: cannot read the pins '$pins' of $name"
        }
        dict set nets $key $net
    }
    set params {}
    foreach word [regexp -all -inline {\S+} $rest] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "agora::expand: cannot read '$word' of $name"
        }
        dict set params $key $value
    }
    foreach {key value} [concat $nets $params] {
        if {$value eq "?" || [string match *@* $value]} {
            error "agora::expand: $name has no value for $key"
        }
    }
    return [netlist $kind $name $nets $params]
}

proc agora::expand {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {\*+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 2 end]"
        } else {
            lappend lines $line
        }
    }
    set out {}
    set count 0
    foreach line $lines {
        if {[string match {\*agora *} $line]} {
            lappend out $line [expand_line $line]
            incr count
        } else {
            lappend out $line
        }
    }
    return [list $count [join $out \n]]
}

# COMMAND

proc agora::file_error {action path options message} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX"} {
        set message [lindex $code 2]
    }
    return "expand.tcl: cannot $action $path: $message"
}

if {[info exists argv0] && [file tail $argv0] eq "expand.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh expand.tcl NETLIST OUTPUT"
        exit 2
    }
    lassign $argv source target

    if {[catch {
        set channel [open $source]
        try {
            read $channel
        } finally {
            close $channel
        }
    } text options]} {
        puts stderr [agora::file_error read $source $options $text]
        exit 1
    }

    if {[catch {agora::expand $text} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result count text
    if {$count == 0} {
        puts stderr "expand.tcl: $source holds no agora instance"
        exit 1
    }

    if {[catch {
        set channel [open $target w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
    } message options]} {
        puts stderr [agora::file_error write $target $options $message]
        exit 1
    }
}
