proc agora::device_checks {generator params {w_key w} {l_key l}} {
    variable lmin
    variable models
    set type [dict get $params type]
    set l [dict get $params $l_key]
    set least [dict get $lmin $type]
    if {$l < $least - 1e-9} {
        fail $generator "parameter '$l_key' = $l um is below the [dict get $models $type] minimum of $least um"
    }
    set w_nm [to_nm $generator $w_key [dict get $params $w_key]]
    set nf [dict get $params nf]
    if {$w_nm % ($nf * $::agora::grid) != 0} {
        fail $generator "parameter '$w_key' = [dict get $params $w_key] um does not split into $nf fingers on the 5 nm grid"
    }
    set wf [expr {$w_nm / $nf}]
    set least [expr {$::agora::rule::contact + 2 * $::agora::rule::diff_enclosure}]
    if {$wf < $least} {
        fail $generator "parameter '$w_key' gives [um $wf] um a finger, below the [um $least] um that a contact needs"
    }
    return $wf
}

proc agora::device_name {prefix params} {
    set name "${prefix}_[dict get $params type]"
    append name "_w[name_number [dict get $params w]]"
    append name "_l[name_number [dict get $params l]]"
    append name "_nf[dict get $params nf]"
    if {[dict get $params sensitive]} {
        append name "_sensitive"
    }
    return $name
}

proc agora::device {given} {
    set params [params device {
        {type type -}
        {w length -}
        {l length -}
        {nf count:1 =}
        {sensitive flag =}
    } $given]
    set wf [device_checks device $params]
    set name [device_name agora_device $params]
    if {![open_cell $name]} {
        return $name
    }

    set fingers {}
    set strips {S}
    for {set i 0} {$i < [dict get $params nf]} {incr i} {
        lappend fingers {M G 0}
        lappend strips [expr {$i % 2 ? "S" : "D"}]
    }
    set type [dict get $params type]
    set l_nm [to_nm device l [dict get $params l]]
    row $type $wf $l_nm $fingers $strips {S D}

    set tags [expr {[dict get $params sensitive] ? "sensitive" : ""}]
    set model [dict get $::agora::models $type]
    set devices [collect device [list [list M $model D G S B $tags]]]
    set bbox [close_cell $name]
    write_views $name device $params {D G S B} $devices $bbox
    return $name
}
