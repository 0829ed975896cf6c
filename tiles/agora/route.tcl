# DRAWING RULES OF THE ROUTE (nm)

namespace eval agora::rule {
    # Metal stack from the bottom: Magic's type, least width, least space and
    # least area (M1.d, Mn.d), and whether the wide-line spacings Mn.e and
    # Mn.f apply.
    variable metals {
        metal1    {type metal1 width 160 space 180 area 90000 wide 0}
        metal2    {type metal2 width 200 space 210 area 144000 wide 1}
        metal3    {type metal3 width 200 space 210 area 144000 wide 1}
        metal4    {type metal4 width 200 space 210 area 144000 wide 1}
        metal5    {type metal5 width 200 space 210 area 144000 wide 1}
        topmetal1 {type metal6 width 1640 space 1640 area 0 wide 0}
        topmetal2 {type metal7 width 2000 space 2000 area 0 wide 0}
    }

    # Via above each metal, as Magic paints it: the square with its metal rim,
    # the space between two of them, and the rim that one of the two metals
    # must add (V1.c - M2.c for Metal1 under Via1, TV1.d - TV1.c for
    # TopMetal1 over TopVia1).
    variable vias {
        metal1    {type via1 size 200 space 210 rim 5}
        metal2    {type via2 size 200 space 210 rim 0}
        metal3    {type via3 size 200 space 210 rim 0}
        metal4    {type via4 size 200 space 210 rim 0}
        metal5    {type via5 size 620 space 220 rim 320}
        topmetal1 {type via6 size 1900 space 60 rim 0}
    }

    variable route_layers {metal2 metal3 metal4 metal5 topmetal1}
    variable via_end 50               ;# Mn.c1 endcap beyond the last via
    variable wide_line 390            ;# Mn.e: lines wider than this
    variable wide_run 1000            ;# Mn.e: over a parallel run above this
    variable wide_space 240           ;# Mn.e
    variable widest_line 10000        ;# Mn.f: lines and runs above this
    variable widest_space 600         ;# Mn.f
    variable slit_width 30000         ;# Slt.c: widest metal without slits
}

# ROUTE GEOMETRY

# Layer below or above a metal of the stack, or "" past its ends.
proc agora::stack_neighbour {layer step} {
    set names [dict keys $::agora::rule::metals]
    set index [expr {[lsearch -exact $names $layer] + $step}]
    if {$index < 0 || $index >= [llength $names]} {
        return ""
    }
    return [lindex $names $index]
}

# Least space beside a line of the given widths over a run (nm).
proc agora::route_space {layer widths run} {
    namespace upvar ::agora::rule metals metals wide_line wide_line wide_run wide_run \
        wide_space wide_space widest_line widest_line widest_space widest_space
    set space [dict get $metals $layer space]
    if {![dict get $metals $layer wide]} {
        return $space
    }
    set widest [tcl::mathfunc::max {*}$widths]
    if {$widest > $widest_line && $run > $widest_line} {
        return $widest_space
    }
    if {$widest > $wide_line && $run > $wide_run} {
        return $wide_space
    }
    return $space
}

# Checked parameters of a route in nm, with the least spacing and shield
# width filled in, the planes and vias it needs, and its boxes in a frame
# where the route runs along x from 0 to its length:
#   shields: the two side shields, signal: the signal wire,
#   planes: {layer box} of each plane, straps: {layer box} of the end straps
#   that join the side shields when there is no plane,
#   vias: {type box} of every via of the shield net.
proc agora::route_geometry {params} {
    namespace upvar ::agora::rule metals metals vias vias route_layers route_layers \
        via_end via_end slit_width slit_width
    set layer [dict get $params layer]

    # layers
    set below [stack_neighbour $layer -1]
    set above [stack_neighbour $layer 1]
    if {[dict get $params below] && $below eq ""} {
        fail route "parameter 'below' asks for a plane under $layer, and there is no metal below it"
    }
    if {[dict get $params above] && $above eq ""} {
        fail route "parameter 'above' asks for a plane over $layer, and there is no metal above it"
    }
    if {$layer ni $route_layers} {
        fail route "parameter 'layer' must be one of [join $route_layers {, }], not '$layer'"
    }
    set planes {}
    foreach side {below above} neighbour [list $below $above] {
        if {[dict get $params $side]} {
            lappend planes $neighbour
        }
    }

    # vias of the shield net: to each plane, or to end straps on the layer below
    set kinds {}
    foreach plane [expr {[llength $planes] ? $planes : [list $below]}] {
        set lower [expr {$plane eq $above ? $layer : $plane}]
        lappend kinds [list $plane [dict get $vias $lower]]
    }

    # widths
    set rule [dict get $metals $layer]
    set width [to_nm route width [dict get $params width]]
    set length [to_nm route length [dict get $params length]]
    if {$width < [dict get $rule width]} {
        fail route "parameter 'width' = [dict get $params width] um is under the [um [dict get $rule width]] um least width of $layer"
    }
    set landing 0
    foreach kind $kinds {
        lassign $kind - via
        set landing [expr {max($landing, [dict get $via size] + 2 * [dict get $via rim])}]
    }
    set least_shield [expr {max([dict get $rule width], $landing)}]
    if {[dict get $params shield_width] eq "min"} {
        set shield $least_shield
    } else {
        set shield [to_nm route shield_width [dict get $params shield_width]]
        if {$shield < $least_shield} {
            fail route "parameter 'shield_width' = [dict get $params shield_width] um is under the [um $least_shield] um\
                that a $layer shield with its vias needs"
        }
    }

    # spacing, with the wide-line rules over the run of the route
    set least_space [route_space $layer [list $width $shield] $length]
    if {[dict get $params spacing] eq "min"} {
        set space $least_space
    } else {
        set space [to_nm route spacing [dict get $params spacing]]
        if {$space < $least_space} {
            fail route "parameter 'spacing' = [dict get $params spacing] um is under the [um $least_space] um least space of $layer\
                beside a [um [expr {max($width, $shield)}]] um line"
        }
    }
    set total [expr {2 * $shield + 2 * $space + $width}]
    if {[llength $planes] && $total > $slit_width} {
        fail route "the shield planes would be [um $total] um wide, past the [um $slit_width] um of Slt.c"
    }
    if {$width > $slit_width} {
        fail route "parameter 'width' = [dict get $params width] um is past the [um $slit_width] um of Slt.c"
    }

    # length: one via pitch of the shields, or two with planes on both sides
    set pitch 0
    set margin $via_end
    foreach kind $kinds {
        lassign $kind - via
        set rim [dict get $via rim]
        set pitch [expr {max($pitch, [dict get $via size] + max([dict get $via space], 2 * max($via_end, $rim)))}]
        set margin [expr {max($margin, $rim)}]
    }
    set slots [llength $kinds]
    if {$length < $slots * $pitch} {
        fail route "parameter 'length' = [dict get $params length] um is under the [um [expr {$slots * $pitch}]] um\
            that [expr {$slots > 1 ? "vias to both planes need, two via pitches" : "one via pitch of the shields needs"}]"
    }
    foreach {key size} [list width $width shield_width $shield] {
        if {$size * $length < [dict get $rule area]} {
            fail route "parameter 'length' = [dict get $params length] um leaves a $layer line of [um $size] um\
                under the [expr {[dict get $rule area] / 1e6}] um2 least area"
        }
    }

    # boxes
    set shields [list [list 0 0 $length $shield] \
        [list 0 [expr {$total - $shield}] $length $total]]
    set signal [list 0 [expr {$shield + $space}] $length [expr {$shield + $space + $width}]]
    set plane_boxes [lmap plane $planes {list $plane [list 0 0 $length $total]}]
    set straps {}

    # Vias sit in slots along each shield. With planes on both sides, the
    # slots alternate between them so that no two vias stack.
    set count [expr {($length - $pitch) / $pitch + 1}]
    set start [expr {(($length - $count * $pitch) / 2) / 5 * 5}]
    set via_boxes {}
    set slot 0
    for {set k 0} {$k < $count} {incr k} {
        set kind [lindex $kinds [expr {$slot % $slots}]]
        incr slot
        if {![llength $planes] && $k > 0 && $k < $count - 1} {
            continue
        }
        lassign $kind - via
        set size [dict get $via size]
        set x [expr {$start + $k * $pitch + (($pitch - $size) / 2) / 5 * 5}]
        foreach box $shields {
            lassign $box - y1 - y2
            set y [expr {$y1 + (($y2 - $y1 - $size) / 2) / 5 * 5}]
            lappend via_boxes [list [dict get $via type] [list $x $y [expr {$x + $size}] [expr {$y + $size}]]]
        }
        if {![llength $planes]} {
            lappend straps [list $below [list [expr {$x - $margin}] 0 [expr {$x + $size + $margin}] $total]]
        }
    }
    if {![llength $planes]} {
        lassign [lindex $kinds 0] - via
        set apart [expr {[dict get $via size] + 2 * $margin + [dict get $metals $below space]}]
        set least [expr {(($apart + $pitch - 1) / $pitch + 1) * $pitch}]
        if {$length < $least} {
            fail route "parameter 'length' = [dict get $params length] um is under the [um $least] um\
                that the end straps on $below need, [um [dict get $metals $below space]] um apart"
        }
    }
    return [dict create layer $layer width $width length $length shield $shield space $space \
        total $total shields $shields signal $signal planes $plane_boxes straps $straps vias $via_boxes]
}

# KIT CAPACITANCE VALUES

# Nominal sidewall, overlap and fringe values of the kit's Magic extraction
# rules, by metal number: sidewall N {cap offset}, overlap "N K" and fringe
# "N K" in aF/um2 and aF/um.
proc agora::kit_capacitance {} {
    variable kit_capacitance
    if {[info exists kit_capacitance]} {
        return $kit_capacitance
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "agora: PDK_ROOT is not set, so the kit's capacitance values cannot be read"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    if {[catch {open $path} channel]} {
        error "agora: cannot read the kit's extraction rules $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set result [dict create sidewall {} overlap {} fringe {}]
    set nominal 1
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "variants"} {
            set nominal [expr {"()" in [split [lindex $words 1] ,]}]
            continue
        }
        if {!$nominal} continue
        switch -- [lindex $words 0] {
            defaultsidewall {
                if {[regexp {^allm([1-7])$} [lindex $words 1] -> n]} {
                    dict set result sidewall $n [list [lindex $words 3] [lindex $words 4]]
                }
            }
            defaultoverlap - defaultsideoverlap {
                if {[regexp {^allm([1-7])\M} [lindex $words 1] -> n]
                        && [regexp {^allm([1-7])\M} [lindex $words 3] -> k]} {
                    set key [expr {[lindex $words 0] eq "defaultoverlap" ? "overlap" : "fringe"}]
                    dict set result $key "$n $k" [lindex $words 5]
                }
            }
        }
    }
    set kit_capacitance $result
    return $result
}

proc agora::kit_value {kind key} {
    set values [kit_capacitance]
    if {![dict exists $values $kind $key]} {
        error "agora: the kit's extraction rules give no nominal $kind value for metal $key"
    }
    return [dict get $values $kind $key]
}

# Capacitance (fF) of the signal to the shield net: the side shields by
# the sidewall value at the drawn space, each plane by its overlap over the
# signal's width and its fringe from both signal edges. Returns the terms.
proc agora::route_estimate {geometry} {
    set number [lsearch -exact [dict keys $::agora::rule::metals] [dict get $geometry layer]]
    incr number
    set length [expr {[dict get $geometry length] / 1000.0}]
    set width [expr {[dict get $geometry width] / 1000.0}]
    set space [expr {[dict get $geometry space] / 1000.0}]

    lassign [kit_value sidewall $number] cap offset
    set terms [dict create sides [expr {2 * $length * $cap / ($space + $offset) / 1000.0}]]
    foreach plane [dict get $geometry planes] {
        lassign $plane layer
        set other [expr {[lsearch -exact [dict keys $::agora::rule::metals] $layer] + 1}]
        set upper [expr {max($number, $other)}]
        set lower [expr {min($number, $other)}]
        set area [kit_value overlap "$upper $lower"]
        set fringe [kit_value fringe "$number $other"]
        dict set terms $layer [expr {$length * ($width * $area + 2 * $fringe) / 1000.0}]
    }
    set total [tcl::mathop::+ {*}[dict values $terms]]
    return [dict create shield_fF [format %.2f $total] \
        terms [dict map {key value} $terms {format %.2f $value}]]
}

# SHIELDED ROUTE

proc agora::route_params {given} {
    set params [params route {
        {layer choice:metal1,metal2,metal3,metal4,metal5,topmetal1,topmetal2 -}
        {width length -}
        {length length -}
        {spacing length_or_min =}
        {shield_width length_or_min =}
        {below flag =}
        {above flag =}
        {shield_net net VSS}
        {direction choice:horizontal,vertical =}
    } $given]
    if {[dict get $params shield_net] eq "SIG"} {
        fail route "parameter 'shield_net' is SIG, the name of the signal"
    }
    return $params
}

# A straight signal wire with a grounded shield wire on each side on the same
# layer, and optional shield planes on the layers below and above, all joined
# by vias to the shield net. Without a plane, straps on the layer below join
# the two side shields at the ends. The signal is labelled at both ends.
proc agora::route {given} {
    set params [route_params $given]
    set geometry [route_geometry $params]
    set estimate [route_estimate $geometry]

    set name "agora_route_[dict get $params layer]_w[name_number [dict get $params width]]"
    append name "_l[name_number [dict get $params length]]_s[name_number [um [dict get $geometry space]]]"
    append name "_sh[name_number [um [dict get $geometry shield]]]"
    append name "_b[dict get $params below]a[dict get $params above]"
    append name "_[string index [dict get $params direction] 0]_[dict get $params shield_net]"
    if {![open_cell $name]} {
        return $name
    }

    # Vertical routes are drawn with x and y swapped.
    set vertical [expr {[dict get $params direction] eq "vertical"}]
    set turn [list apply {{vertical box} {
        lassign $box x1 y1 x2 y2
        expr {$vertical ? [list $y1 $x1 $y2 $x2] : $box}
    }} $vertical]
    set metals $::agora::rule::metals
    set type [dict get $metals [dict get $geometry layer] type]
    set net [dict get $params shield_net]

    foreach box [dict get $geometry shields] {
        rect $type {*}[{*}$turn $box]
    }
    rect $type {*}[{*}$turn [dict get $geometry signal]]
    foreach plane [concat [dict get $geometry planes] [dict get $geometry straps]] {
        lassign $plane layer box
        rect [dict get $metals $layer type] {*}[{*}$turn $box]
    }
    foreach via [dict get $geometry vias] {
        lassign $via via_type box
        rect $via_type {*}[{*}$turn $box]
    }

    # pins
    lassign [dict get $geometry signal] - y1 length y2
    set end [expr {min($y2 - $y1, $length / 2)}]
    pin SIG $type {*}[{*}$turn [list 0 $y1 $end $y2]]
    pin SIG $type {*}[{*}$turn [list [expr {$length - $end}] $y1 $length $y2]]
    lassign [lindex [dict get $geometry shields] 0] - y1 - y2
    pin $net $type {*}[{*}$turn [list 0 $y1 [expr {min($y2 - $y1, $length / 2)}] $y2]]

    set bbox [close_cell $name]
    set extra [dict create length [um $length] space [um [dict get $geometry space]] \
        shield_width [um [dict get $geometry shield]] \
        estimate $estimate moves {route.shield_ff route.agg_ff}]
    write_views $name route $params [list SIG $net] {} $bbox $extra
    return $name
}
