package ifneeded agora 0.1 [list apply {{dir} {
    source [file join $dir params.tcl]
    source [file join $dir schematic.tcl]
    source [file join $dir views.tcl]
    source [file join $dir matching.tcl]
    source [file join $dir paint.tcl]
    source [file join $dir device.tcl]
    source [file join $dir pair.tcl]
    source [file join $dir ring.tcl]
    source [file join $dir mimshape.tcl]
    source [file join $dir mimarray.tcl]
    source [file join $dir cell.tcl]
    package provide agora 0.1
}} $dir]
