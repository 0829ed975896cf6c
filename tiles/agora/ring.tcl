# Guard ring of HV taps around the box {x1 y1 x2 y2} (um). A substrate ring is
# p+ in the substrate, an n-well ring is n+ in an n-well that also covers the box.
proc agora::ring {given} {
    if {![catch {dict size $given}] && ![dict exists $given net] && [dict exists $given kind]} {
        dict set given net [expr {[dict get $given kind] eq "nwell" ? "VDD" : "VSS"}]
    }
    set params [params ring {
        {kind choice:substrate,nwell -}
        {box box -}
        {width length =}
        {net net -}
    } $given]
    set kind [dict get $params kind]
    set width [to_nm ring width [dict get $params width]]
    set least [expr {$::agora::rule::contact + 2 * $::agora::rule::diff_enclosure}]
    if {$width < $least} {
        fail ring "parameter 'width' = [dict get $params width] um is below the [um $least] um that a contact needs"
    }
    lassign [lmap value [dict get $params box] {to_nm ring box $value}] x1 y1 x2 y2
    hole_checks $kind [expr {$x2 - $x1}] [expr {$y2 - $y1}]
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
    set enclosure $::agora::rule::diff_enclosure
    set sides [list \
        [list [expr {-$width}] [expr {-$width}] [expr {$w + $width}] 0] \
        [list [expr {-$width}] $h [expr {$w + $width}] [expr {$h + $width}]] \
        [list [expr {-$width}] 0 0 $h] \
        [list $w 0 [expr {$w + $width}] $h]]
    foreach side $sides {
        rect $diff {*}$side
        rect metal1 {*}$side
    }
    set inner [expr {$width - $enclosure}]
    set outer [expr {$enclosure - $width}]
    foreach side [list \
        [list $outer $outer [expr {$w + $inner}] [expr {-$enclosure}]] \
        [list $outer [expr {$h + $enclosure}] [expr {$w + $inner}] [expr {$h + $inner}]] \
        [list $outer $outer [expr {-$enclosure}] [expr {$h + $inner}]] \
        [list [expr {$w + $enclosure}] $outer [expr {$w + $inner}] [expr {$h + $inner}]]] {
        rect $contact {*}$side
    }
    set net [dict get $params net]
    pin $net metal1 0 [expr {-$width}] $w 0

    set bbox [close_cell $name]
    write_views $name ring $params [list $net] {} $bbox
    return $name
}

# The hole of the ring is the box. A substrate ring's pSD keeps a hole of its
# own only where Magic's GDS output does not close it, and then pSD.l applies.
proc agora::hole_checks {kind w h} {
    namespace upvar ::agora::rule activ_space activ_space activ_hole_area activ_hole_area \
        psd_hole_area psd_hole_area psd_over_tap psd_over_tap psd_closing psd_closing
    set size "[um $w] um x [um $h] um"
    if {min($w, $h) < $activ_space} {
        fail ring "parameter 'box' of $size is narrower than the [um $activ_space] um of Act.b inside the ring"
    }
    if {$w * $h < $activ_hole_area} {
        fail ring "parameter 'box' of $size holds less than the [expr {$activ_hole_area / 1e6}] um2 of Act.e inside the ring"
    }
    if {$kind eq "substrate"} {
        set psd_w [expr {$w - 2 * $psd_over_tap}]
        set psd_h [expr {$h - 2 * $psd_over_tap}]
        if {min($psd_w, $psd_h) > $psd_closing && $psd_w * $psd_h < $psd_hole_area} {
            fail ring "parameter 'box' of $size leaves a pSD hole of [um $psd_w] um x [um $psd_h] um,\
                below the [expr {$psd_hole_area / 1e6}] um2 of pSD.l"
        }
    }
}
