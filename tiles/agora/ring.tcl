# Guard ring of HV taps around the box {x1 y1 x2 y2} (um). A substrate ring is
# p+ in the substrate, an n-well ring is n+ in an n-well that also covers the box.
proc agora::ring {given} {
    if {![catch {dict size $given}] && ![dict exists $given net] && [dict exists $given kind]} {
        dict set given net [expr {[dict get $given kind] eq "nwell" ? "VDD" : "VSS"}]
    }
    set params [params ring {
        {kind choice:substrate,nwell -}
        {box box -}
        {width length 0.5}
        {net net -}
    } $given]
    set kind [dict get $params kind]
    set width [to_nm ring width [dict get $params width]]
    set least [expr {$::agora::rule::contact + 2 * $::agora::rule::diff_enclosure}]
    if {$width < $least} {
        fail ring "parameter 'width' = [dict get $params width] um is below the [um $least] um that a contact needs"
    }
    lassign [lmap value [dict get $params box] {to_nm ring box $value}] x1 y1 x2 y2
    set name "agora_ring_${kind}_[name_number [expr {($x2 - $x1) / 1000.0}]]x[name_number [expr {($y2 - $y1) / 1000.0}]]"
    append name "_w[name_number [dict get $params width]]_[dict get $params net]"
    if {![open_cell $name]} {
        return $name
    }

    # Drawn with its inner box at the origin, so one variant serves any place.
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$kind eq "substrate"} {
        set diff hvpsd
        set contact hvpsc
    } else {
        set diff hvnsd
        set contact hvnsc
        set grow [expr {$width + $::agora::rule::nwell_enclosure}]
        rect nwell [expr {-$grow}] [expr {-$grow}] [expr {$w + $grow}] [expr {$h + $grow}]
    }
    set enc $::agora::rule::diff_enclosure
    set sides [list \
        [list [expr {-$width}] [expr {-$width}] [expr {$w + $width}] 0] \
        [list [expr {-$width}] $h [expr {$w + $width}] [expr {$h + $width}]] \
        [list [expr {-$width}] 0 0 $h] \
        [list $w 0 [expr {$w + $width}] $h]]
    foreach side $sides {
        rect $diff {*}$side
        rect metal1 {*}$side
    }
    set inner [expr {$width - $enc}]
    foreach side [list \
        [list [expr {$enc - $width}] [expr {$enc - $width}] [expr {$w + $inner}] [expr {-$enc}]] \
        [list [expr {$enc - $width}] [expr {$h + $enc}] [expr {$w + $inner}] [expr {$h + $inner}]] \
        [list [expr {$enc - $width}] [expr {$enc - $width}] [expr {-$enc}] [expr {$h + $inner}]] \
        [list [expr {$w + $enc}] [expr {$enc - $width}] [expr {$w + $inner}] [expr {$h + $inner}]]] {
        rect $contact {*}$side
    }
    set net [dict get $params net]
    pin $net metal1 0 [expr {-$width}] $w 0

    set bbox [close_cell $name]
    write_views $name ring $params [list $net] {} $bbox
    return $name
}
