namespace eval agora {
    variable symbols [file join [file dirname [file dirname [file normalize [info script]]]] xschem]

    # xschem's predefined instance attributes, from the "Component property
    # syntax" page of its manual. None of them is a generator parameter.
    variable xschem_attributes {
        name embed url program tclcommand only_toplevel global lock hide hide_texts
        highlight net_name place vhdl_ignore spice_ignore verilog_ignore tedax_ignore
        lvs_ignore spice_sym_def verilog_sym_def vhdl_sym_def sig_type verilog_type
        generic_type class device_model schematic
    }
    variable xschem_attribute_patterns {
        {^text_size_[0-9]+$} {^text_layer_[0-9]+$} {^pinnumber\([^()]+\)$}
    }

    # fields of each record after its tag: s braced string, n number
    variable record_fields {
        v s  G s  K s  V s  S s  E s
        L {n n n n n s}  B {n n n n n s}  A {n n n n n n s}
        T {s n n n n n n s}  N {n n n n s}  C {s n n n n s}
    }
}

# XSCHEM FILES

# Reads an xschem file as a list of {tag line fields embedded} records, with
# the backslash escapes of braced fields undone. A record starts at the start
# of a line, and a braced field may span lines. embedded is 1 for an instance
# that carries its own copy of the symbol in a [ ... ] block.
proc agora::xschem_records {path} {
    variable record_fields
    if {[catch {open $path} channel]} {
        error "agora: cannot read $path: $channel"
    }
    set text [string map {\r {}} [read $channel]]
    close $channel

    # TOKENS
    set lines {}
    set line 1
    set first 1
    foreach token [regexp -all -inline {\{(?:[^\\\}]|\\.)*\}|[^\s\{\}]+|\n|\{|\}} $text] {
        if {$token eq "\n"} {
            incr line
            set first 1
            continue
        }
        if {$token in {\{ \}}} {
            error "agora: line $line of $path has a '$token' that no brace matches"
        }
        if {[string index $token 0] eq "\{"} {
            set field [list s [regsub -all {\\(.)} [string range $token 1 end-1] {\1}]]
        } else {
            set field [list n $token]
        }
        if {$first} {
            lappend lines [list $line [list $field]]
            set first 0
        } else {
            lset lines end 1 end+1 $field
        }
        incr line [regexp -all {\n} $token]
    }

    # RECORDS
    set records {}
    set inside 0
    foreach entry $lines {
        lassign $entry line fields
        set tag [lindex $fields 0 1]
        set fields [lrange $fields 1 end]
        if {[lindex $entry 1 0 0] ne "n"} {
            error "agora: line $line of $path starts with a braced field, not a record tag"
        }
        switch -- $tag {
            \# - F {
                continue
            }
            \[ {
                if {$inside || [lindex $records end 0] ne "C"} {
                    error "agora: the symbol block at line $line of $path follows no instance"
                }
                lset records end 3 1
                set inside 1
                continue
            }
            \] {
                if {!$inside} {
                    error "agora: the ']' at line $line of $path closes no symbol block"
                }
                set inside 0
                continue
            }
            P {
                set count [lindex $fields 1 1]
                if {![string is digit -strict $count]} {
                    error "agora: cannot read the P record at line $line of $path"
                }
                set kinds [list n n {*}[lrepeat [expr {2 * $count}] n] s]
            }
            default {
                if {![dict exists $record_fields $tag]} {
                    error "agora: line $line of $path starts with '$tag', which is no xschem record"
                }
                set kinds [dict get $record_fields $tag]
            }
        }
        if {[llength $fields] != [llength $kinds]} {
            error "agora: the $tag record at line $line of $path has [llength $fields] fields, not [llength $kinds]"
        }
        set values {}
        foreach field $fields kind $kinds {
            lassign $field found value
            if {$found ne $kind || ($kind eq "n" && ![xschem_number $value])} {
                error "agora: cannot read the $tag record at line $line of $path"
            }
            lappend values $value
        }
        if {!$inside} {
            lappend records [list $tag $line $values 0]
        }
    }
    if {$inside} {
        error "agora: the symbol block in $path is never closed"
    }
    return $records
}

proc agora::xschem_number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# Reads a property string the way xschem's get_tok_value does: key=value
# pairs apart by white space or semicolons, a double-quoted value may hold
# separators, and a backslash keeps the character after it. Refuses what
# xschem would read silently in some other way: a key without a value, a
# key set twice, a quote left open and a lone backslash at the end.
# Returns a dict in the order written.
proc agora::properties {text} {
    set result {}
    set separators [list " " \t \n \;]
    set length [string length $text]
    set at 0
    while 1 {
        while {$at < $length && [string index $text $at] in $separators} {
            incr at
        }
        if {$at >= $length} {
            break
        }

        # KEY
        set start $at
        while {$at < $length && [string index $text $at] ni [list {*}$separators =]} {
            incr at
        }
        set key [string range $text $start [expr {$at - 1}]]
        if {$key eq ""} {
            error "an '=' has no attribute name before it"
        }
        if {[regexp {["\\]} $key]} {
            error "cannot read the attribute name '$key'"
        }
        while {$at < $length && [string index $text $at] in $separators} {
            incr at
        }
        if {[string index $text $at] ne "="} {
            error "attribute '$key' has no value"
        }
        incr at
        while {$at < $length && [string index $text $at] in $separators} {
            incr at
        }

        # VALUE
        set value ""
        set quote 0
        set escape 0
        while {$at < $length} {
            set c [string index $text $at]
            if {!$quote && !$escape && $c in $separators} {
                break
            }
            incr at
            if {$escape} {
                append value $c
                set escape 0
            } elseif {$c eq "\\"} {
                set escape 1
            } elseif {$c eq "\""} {
                set quote [expr {!$quote}]
            } else {
                append value $c
            }
        }
        if {$quote} {
            error "the value of '$key' opens a quote that is never closed"
        }
        if {$escape} {
            error "the value of '$key' ends in a lone backslash"
        }
        if {[dict exists $result $key]} {
            error "attribute '$key' is set twice"
        }
        dict set result $key $value
    }
    return $result
}

# The netlist format keys (@key, without @name and the @@ pins) and the
# template dict, without name, of one agora symbol.
proc agora::symbol {name} {
    variable symbols
    set path [file join $symbols $name.sym]
    set found [lsearch -inline -index 0 [xschem_records $path] K]
    if {$found eq ""} {
        error "agora: $path has no K record with the symbol attributes"
    }
    if {[catch {properties [lindex $found 2 0]} attributes]} {
        error "agora: cannot read the symbol attributes of $path: $attributes"
    }
    foreach key {format template} {
        if {![dict exists $attributes $key]} {
            error "agora: $path has no $key"
        }
    }
    if {[catch {properties [dict get $attributes template]} template]} {
        error "agora: cannot read the template of $path: $template"
    }
    dict unset template name
    set keys {}
    foreach token [regexp -all -inline {@@?[A-Za-z_][A-Za-z0-9_]*} [dict get $attributes format]] {
        set key [string range $token 1 end]
        if {[string index $key 0] ne "@" && $key ne "name" && $key ni $keys} {
            lappend keys $key
        }
    }
    return [dict create format $keys template $template]
}

# Default of an optional generator parameter, from the template of the
# generator's own symbol.
proc agora::template_default {generator key} {
    set template [dict get [symbol agora_$generator] template]
    if {![dict exists $template $key]} {
        error "agora: the template of agora_$generator.sym sets no default for '$key'"
    }
    return [dict get $template $key]
}

proc agora::xschem_attribute {key} {
    variable xschem_attributes
    variable xschem_attribute_patterns
    if {$key in $xschem_attributes} {
        return 1
    }
    foreach pattern $xschem_attribute_patterns {
        if {[regexp $pattern $key]} {
            return 1
        }
    }
    return 0
}

# SCHEMATIC INSTANCES

# The agora instances of an xschem schematic: a dict from instance name to
# {symbol attributes}, with every attribute but name as the schematic sets it.
proc agora::schematic_instances {path} {
    set result {}
    foreach record [xschem_records $path] {
        lassign $record tag line fields embedded
        if {$tag ne "C"} {
            continue
        }
        set symbol [file tail [lindex $fields 0]]
        if {![regexp {^(agora_[a-z]+)\.sym$} $symbol -> symbol]} {
            continue
        }
        if {[catch {properties [lindex $fields 5]} attributes]} {
            error "agora: cannot read the attributes of the $symbol at line $line of $path: $attributes"
        }
        if {![dict exists $attributes name] || [dict get $attributes name] eq ""} {
            error "agora: the $symbol at line $line of $path has no name"
        }
        set name [dict get $attributes name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "agora: the $symbol at line $line of $path is named '$name', which is not a plain instance name"
        }
        if {[dict exists $result $name]} {
            error "agora: $path has two instances named $name"
        }
        if {$embedded} {
            error "agora: $name in $path carries its own copy of $symbol.sym, whose template and format the layout does not read"
        }
        dict unset attributes name
        dict set result $name [list $symbol $attributes]
    }
    if {[dict size $result] == 0} {
        error "agora: $path holds no agora instance"
    }
    return $result
}

# The generator parameters of one instance: every key of the symbol's netlist
# format, as the schematic sets it, in the order of the format. xschem fills a
# missing key from the symbol's template, so a missing key is refused here,
# because the layout would then differ from the netlist.
proc agora::instance_params {path instance symbol} {
    set instances [schematic_instances $path]
    if {![dict exists $instances $instance]} {
        error "agora: $path has no instance $instance"
    }
    lassign [dict get $instances $instance] found attributes
    if {$found ne $symbol} {
        error "agora: $instance in $path is $found, not $symbol"
    }
    set keys [dict get [symbol $symbol] format]

    foreach {key value} $attributes {
        if {$key in {spice_ignore lvs_ignore}} {
            set word [string tolower $value]
            if {$word in {true open short on yes} || [regexp {^[0-9]*[1-9][0-9]*$} $word]} {
                error "agora: $instance in $path has $key=$value, so the LVS reference holds no device of it"
            }
            if {$word ni {false off no} && ![regexp {^0+$} $word]} {
                error "agora: $instance in $path has $key=$value, which is not true, short, open or false"
            }
        } elseif {$key ni $keys && ![xschem_attribute $key]} {
            error "agora: $instance in $path has the attribute '$key', which is neither an $symbol parameter nor an xschem attribute"
        }
    }

    set params {}
    foreach key $keys {
        if {![dict exists $attributes $key]} {
            error "agora: $instance in $path does not set '$key', which xschem would take from the template of $symbol"
        }
        dict set params $key [dict get $attributes $key]
    }
    return $params
}
