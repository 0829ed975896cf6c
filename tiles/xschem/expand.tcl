# Expands the "*agora" lines that the symbols leave in an xschem netlist into
# device lines, from the instance attributes alone. LVS takes the result as
# its reference, so nothing here may call the generators that draw the layout.
namespace eval agora {}

proc agora::netlist_number {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    return "${text}u"
}

proc agora::netlist {kind name nets params} {
    set models {nmos sg13_hv_nmos pmos sg13_hv_pmos}
    foreach key [dict keys $params] {
        set value [dict get $params $key]
        if {$key in {w l width} && ![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
            error "agora::netlist: $name has $key = '$value', not a number"
        }
        if {$key in {nf dummies} && ![regexp {^[0-9]+$} $value]} {
            error "agora::netlist: $name has $key = '$value', not a whole number"
        }
        if {$key eq "type" && ![dict exists $models $value]} {
            error "agora::netlist: $name has type = '$value', not nmos or pmos"
        }
    }
    switch -- $kind {
        device {
            set model [dict get $models [dict get $params type]]
            set lines [list [format "X%s_M %s %s %s %s %s w=%s l=%s ng=%d" $name \
                [dict get $nets D] [dict get $nets G] [dict get $nets S] [dict get $nets B] \
                $model [netlist_number [dict get $params w]] \
                [netlist_number [dict get $params l]] [dict get $params nf]]]
        }
        pair {
            set model [dict get $models [dict get $params type]]
            set w [dict get $params w]
            set l [netlist_number [dict get $params l]]
            set nf [dict get $params nf]
            set lines {}
            foreach side {A B} {
                lappend lines [format "X%s_%s %s %s %s %s %s w=%s l=%s ng=%d" $name $side \
                    [dict get $nets D$side] [dict get $nets G$side] [dict get $nets S] \
                    [dict get $nets B] $model [netlist_number $w] $l $nf]
            }
            set dummies [expr {2 * [dict get $params dummies]}]
            if {$dummies > 0} {
                set s [dict get $nets S]
                lappend lines [format "X%s_DUM %s %s %s %s %s w=%s l=%s ng=%d" $name \
                    $s $s $s [dict get $nets B] $model \
                    [netlist_number [expr {$dummies * $w / double($nf)}]] $l $dummies]
            }
        }
        ring {
            set lines [list "* $name [dict get $params kind] ring on [dict get $nets TIE]"]
        }
        default {
            error "agora::netlist: no symbol kind $kind"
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

if {[info exists argv0] && [file tail $argv0] eq "expand.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh expand.tcl NETLIST OUTPUT"
        exit 2
    }
    lassign $argv source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {[catch {agora::expand $text} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result count text
    if {$count == 0} {
        puts stderr "expand.tcl: $source holds no agora instance"
        exit 1
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}
