# Interdigitated pair. Each unit is two fingers around a drain, units
# alternate A B A B, and every outer strip is the common source S. A dummy
# finger at each end has its gate strapped to S above the row.
proc agora::pair {given} {
    set params [params pair {
        {type type -}
        {w length -}
        {l length -}
        {nf count:2 =}
        {pattern choice:interdigitated =}
        {dummies count:0 =}
        {sensitive flag =}
    } $given]
    set nf [dict get $params nf]
    if {$nf % 2} {
        fail pair "parameter 'nf' = $nf must be even, because fingers pair up around a drain"
    }
    set wf [device_checks pair $params]
    set name "[device_name agora_pair $params]_d[dict get $params dummies]"
    if {![open_cell $name]} {
        return $name
    }

    set dummy [lrepeat [dict get $params dummies] {DUM S top}]
    set fingers $dummy
    set strips [lrepeat [expr {[llength $dummy] + 1}] S]
    for {set unit 0} {$unit < $nf} {incr unit} {
        set side [expr {$unit % 2 ? "B" : "A"}]
        set row [expr {$unit % 2}]
        lappend fingers [list $side G$side $row] [list $side G$side $row]
        lappend strips D$side S
    }
    lappend fingers {*}$dummy
    lappend strips {*}[lrepeat [llength $dummy] S]

    set type [dict get $params type]
    set l_nm [to_nm pair l [dict get $params l]]
    row $type $wf $l_nm $fingers $strips {S DA DB}

    set tags [expr {[dict get $params sensitive] ? "sensitive" : ""}]
    set model [dict get $::agora::models $type]
    set meant [list [list A $model DA GA S B $tags] [list B $model DB GB S B $tags]]
    if {[dict get $params dummies] > 0} {
        lappend meant [list DUM $model S S S B dummy]
    }
    set devices [collect pair $meant]
    set bbox [close_cell $name]
    write_views $name pair $params {DA DB GA GB S B} $devices $bbox
    return $name
}
