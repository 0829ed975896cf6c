namespace eval agora {}

# SHAPE OF A MIM UNIT ARRAY
#
# Read by the generator and by expand.tcl, so that the schematic and the
# layout count the same dummies.

# Rows and columns for a number of units: the most rows up to the square
# root that divide it, so that every position of the array holds a unit.
proc agora::mim_shape {units} {
    set rows [expr {int(sqrt($units))}]
    while {$units % $rows} {
        incr rows -1
    }
    return [list $rows [expr {$units / $rows}]]
}

# Dummy units of the rings around the array.
proc agora::mim_dummies {units rings} {
    lassign [mim_shape $units] rows columns
    return [expr {($rows + 2 * $rings) * ($columns + 2 * $rings) - $units}]
}

# Group sizes from "256,128,1" or a Tcl list. Returns an error text, or the list.
proc agora::mim_groups {text} {
    if {[string first , $text] >= 0} {
        set items [lmap item [split $text ,] {string trim $item}]
    } elseif {[catch {llength $text}]} {
        return [list error "'$text' is not a list"]
    } else {
        set items $text
    }
    if {[llength $items] == 0} {
        return [list error "is empty"]
    }
    foreach item $items {
        if {$item eq ""} {
            return [list error "holds an empty group in '$text'"]
        }
        if {![regexp {^[1-9][0-9]*$} $item]} {
            return [list error "holds '$item', which is not a whole number of units above 0"]
        }
    }
    return [list ok $items]
}
