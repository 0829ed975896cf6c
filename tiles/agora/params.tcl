namespace eval agora {
    variable grid 5           ;# nm
    variable outdir [pwd]
    variable models {nmos sg13_hv_nmos pmos sg13_hv_pmos}
    variable lmin {nmos 0.45 pmos 0.4}
}

# PARAMETER CHECKS

proc agora::check_tech {name} {
    if {$name ne "ihp-sg13g2"} {
        error "agora: the generators draw for ihp-sg13g2, and Magic has loaded the tech '$name'"
    }
}

proc agora::fail {generator message} {
    return -code error -errorcode [list AGORA PARAM $generator] "agora::$generator: $message"
}

# Checks a parameter dict against a spec of {key kind default} rows.
# A default of "-" marks a required key, and "=" takes the default from the
# template of the generator's symbol, agora_GENERATOR.sym, so that schematic
# and layout share one list. Returns the dict with defaults filled in.
proc agora::params {generator spec given} {
    if {[catch {dict size $given}]} {
        fail $generator "parameters are not a dict: $given"
    }
    set known {}
    foreach row $spec {
        lassign $row key kind default
        lappend known $key
    }
    foreach key [dict keys $given] {
        if {$key ni $known} {
            fail $generator "unknown parameter '$key' (known: [join $known {, }])"
        }
    }
    set result {}
    foreach row $spec {
        lassign $row key kind default
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } elseif {$default eq "-"} {
            fail $generator "missing parameter '$key'"
        } elseif {$default eq "="} {
            set value [template_default $generator $key]
        } else {
            set value $default
        }
        dict set result $key [check_value $generator $key $kind $value]
    }
    return $result
}

proc agora::check_value {generator key kind value} {
    variable grid
    switch -glob -- $kind {
        type {
            if {$value ni {nmos pmos}} {
                fail $generator "parameter '$key' must be nmos or pmos, not '$value'"
            }
        }
        length {
            if {![decimal $value]} {
                fail $generator "parameter '$key' must be a length in um, not '$value'"
            }
            if {$value <= 0} {
                fail $generator "parameter '$key' must be positive, not $value"
            }
            to_nm $generator $key $value
        }
        length_or_min {
            if {$value ne "min"} {
                return [check_value $generator $key length $value]
            }
        }
        count* {
            set least [lindex [split $kind :] 1]
            if {![regexp {^-?[0-9]+$} $value]} {
                fail $generator "parameter '$key' must be a whole number, not '$value'"
            }
            # Tcl would read 010 as octal 8 and 08 as text
            if {![regexp {^(0|-?[1-9][0-9]*)$} $value]} {
                fail $generator "parameter '$key' must be a whole number without leading zeros, not '$value'"
            }
            if {$value < $least} {
                fail $generator "parameter '$key' must be at least $least, not $value"
            }
        }
        ties {
            if {$value ne "auto"} {
                if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                    fail $generator "parameter '$key' must be auto or a whole number of tie columns, not '$value'"
                }
            }
        }
        flag {
            if {![string is boolean -strict $value]} {
                fail $generator "parameter '$key' must be 0 or 1, not '$value'"
            }
            set value [expr {$value ? 1 : 0}]
        }
        box {
            if {[llength $value] != 4} {
                fail $generator "parameter '$key' must be {x1 y1 x2 y2} in um, not '$value'"
            }
            foreach coordinate $value {
                if {![decimal $coordinate]} {
                    fail $generator "parameter '$key' holds '$coordinate', which is not a number"
                }
                to_nm $generator $key $coordinate
            }
            lassign $value x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                fail $generator "parameter '$key' must have x2 > x1 and y2 > y1, not '$value'"
            }
        }
        net {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                fail $generator "parameter '$key' must be a net name, not '$value'"
            }
        }
        choice:* {
            set choices [split [string range $kind 7 end] ,]
            if {$value ni $choices} {
                fail $generator "parameter '$key' must be one of [join $choices {, }], not '$value'"
            }
        }
        list {
            if {[catch {llength $value}]} {
                fail $generator "parameter '$key' must be a list, not '$value'"
            }
        }
        default {
            error "agora: no check for kind '$kind'"
        }
    }
    return $value
}

# Plain decimal numbers only: Tcl would also take inf, NaN and 0x10.
proc agora::decimal {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $text]
}

# Converts um to whole nm on the 5 nm grid, or fails naming the parameter.
proc agora::to_nm {generator key value} {
    variable grid
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid != 0} {
        fail $generator "parameter '$key' = $value um is off the ${grid} nm grid"
    }
    return $nm
}

proc agora::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Plain decimal text for a cell name: 8 -> 8, 0.45 -> 0p45, -1.5 -> m1p5.
proc agora::name_number {value} {
    return [string map {. p - m} [plain_number $value]]
}

# Decimal text with no trailing zeros: 8.000 -> 8, 0.450 -> 0.45.
proc agora::plain_number {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}
