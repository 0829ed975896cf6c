# DRAWING RULES OF THE MIM ARRAY (nm)

namespace eval agora::rule {
    variable mim_width 1140            ;# MIM.a
    variable mim_area 1300000          ;# MIM.f, nm2
    variable mim_area_most 5625000000  ;# MIM.g, nm2
    variable mim_plate 600             ;# MIM.c, Metal5 around the MIM
    variable mim_via4 810              ;# MIM.i in Magic's deck
    variable mim_tab 1300              ;# plate below the MIM: MIM.i, Via4, endcap, shield space
    variable mim_contact 1140          ;# Vmim contact, TV1.a + 2 MIM.d
    variable mim_contact_inset 200
    variable plate_space 240           ;# Mn.e between wide plates
    variable plate_space_wide 600      ;# M5.f between plates wider than 5 um
    variable plate_wide 5000
    variable mim_width_most 20000      ;# widest unit whose shield keeps within Slt.c
    variable shield_band 29500         ;# solid Metal4 between holes, under Slt.c
    variable groups_most 40            ;# bus band under Slt.c
    variable name_most 100             ;# Magic's getcell fails on long names
    variable plate_gap 600             ;# between plates of a row, by default
    variable track 200                 ;# Metal3, and Magic's via2, via3 and via4
    variable track_pitch 410           ;# Mn.b
    variable hole_margin 290           ;# pad 50 beyond the track, Mn.e to the shield
    variable shield_width 200          ;# M4.a
    variable topmetal1 1640            ;# TM1.a, TM1.b
    variable topmetal1_over 20         ;# strip beyond the MIM
    variable pad 1900                  ;# Magic's via6: TV2.a + 2 TV2.c
    variable spine_reach 2000          ;# strip beyond the outer plates before its pad
    variable topmetal2 2000            ;# TM2.a
    variable via5 620                  ;# Magic's via5: TV1.a + 2 TV1.c
    variable via5_contact 1170         ;# Vmim contact to TopVia1, 1.17 um in Magic's deck
    variable via5_topmetal1 320        ;# TV1.d - TV1.c
    variable mim_bus 300
    variable mim_bus_pitch 600
    variable mim_bus_start 600         ;# below the lowest plate
}

# Units of cap_cmim in rows and columns, a ring of dummy units around them.
# Every unit is the same MIM with its Metal5 plate, a Via4 on the plate's tab
# below the MIM and a Vmim contact to a TopMetal1 strip that runs along its row.
# The strips end in TopVia2 pads beyond the outer columns, joined by TopMetal2
# spines: TOP. Below the plates lies a Metal4 shield on the dummy net, with a
# hole under each unit's tab for its Via4, Metal4 pad and Via3 down to the
# Metal3 track of its group in its column. The tracks run down to one Metal2
# bus per group below the array. TOP then faces no bottom-plate wiring other
# than the unit's own plate, and every inner unit sees the same parasitics.
proc agora::mimarray {given} {
    set params [params mimarray {
        {w length -}
        {l length -}
        {groups list -}
        {dummy net DUM}
        {rings count:0 =}
        {pitch list =}
    } $given]
    namespace upvar ::agora::rule mim_width mim_width mim_area mim_area \
        mim_area_most mim_area_most
    set w [to_nm mimarray w [dict get $params w]]
    set l [to_nm mimarray l [dict get $params l]]
    foreach key {w l} {
        if {[set $key] < $mim_width} {
            fail mimarray "parameter '$key' = [dict get $params $key] um is below the [um $mim_width] um of MIM.a"
        }
    }
    set area [expr {$w * $l}]
    if {$area < $mim_area} {
        fail mimarray "parameters 'w' and 'l' give [expr {$area / 1e6}] um2, below the [expr {$mim_area / 1e6}] um2 of MIM.f"
    }
    if {$area > $mim_area_most} {
        fail mimarray "parameters 'w' and 'l' give [expr {$area / 1e6}] um2, above the [expr {$mim_area_most / 1e6}] um2 of MIM.g"
    }
    lassign [mim_groups [dict get $params groups]] status groups
    if {$status ne "ok"} {
        fail mimarray "parameter 'groups' $groups"
    }
    set most $::agora::rule::groups_most
    if {[llength $groups] > $most} {
        fail mimarray "parameter 'groups' holds [llength $groups] groups, and the Metal4 shield over more than $most buses would pass Slt.c"
    }
    set dummy [dict get $params dummy]
    if {$dummy eq "TOP" || [regexp {^G[0-9]+$} $dummy]} {
        fail mimarray "parameter 'dummy' = $dummy is the name of a pin of the array"
    }
    set rings [dict get $params rings]
    set geometry [mim_geometry $w $l [dict get $params pitch]]

    set units [tcl::mathop::+ {*}$groups]
    lassign [mim_shape $units] rows columns
    set map [mim_place $groups $rows $columns]
    set problem [mim_centring $groups $map $rows $columns]
    if {$problem ne ""} {
        fail mimarray "parameter 'groups' $problem"
    }
    set slots [mim_slots $map $columns]
    namespace upvar ::agora::rule track_pitch track_pitch track track hole_margin hole_margin
    set most [expr {([dict get $geometry plate_width] - 2 * $hole_margin + $track_pitch - $track) \
        / $track_pitch}]
    if {$slots > $most} {
        fail mimarray "parameter 'groups' puts $slots groups in one column, and a plate of [um [dict get $geometry plate_width]] um holds $most Metal3 tracks"
    }

    set name [mim_name $w $l $groups $rings $geometry $dummy]
    if {![open_cell $name]} {
        return $name
    }

    set drawn [mim_paint $geometry $groups $map $rows $columns $rings $slots $dummy]
    lassign $drawn devices extra
    set ports [concat TOP [lmap index [range 1 [llength $groups]] {string cat G $index}] $dummy]
    set bbox [close_cell $name]
    write_views $name mimarray $params $ports $devices $bbox $extra
    return $name
}

# Variant name. A long list of groups goes in as its count and checksum.
proc agora::mim_name {w l groups rings geometry dummy} {
    set list [join $groups _]
    set name "agora_mimarray_w[name_number [um $w]]_l[name_number [um $l]]_g$list"
    append name "_r${rings}_p[name_number [um [dict get $geometry px]]]x[name_number [um [dict get $geometry py]]]"
    append name "_$dummy"
    if {[string length $name] > $::agora::rule::name_most} {
        set sum [format %08x [zlib crc32 $list]]
        set name [string map [list "_g${list}_" "_g[llength $groups]groups${sum}_"] $name]
    }
    return $name
}

# Pitches and plate sizes (nm). pitch: "auto", or x and y in um.
proc agora::mim_geometry {w l pitch} {
    namespace upvar ::agora::rule mim_plate plate mim_tab tab plate_space space \
        plate_space_wide space_wide plate_wide plate_wide mim_width_most mim_width_most \
        plate_gap gap topmetal1 topmetal1 topmetal1_over over pad pad shield_band band \
        track track hole_margin hole_margin mim_via4 mim_via4
    set strip_over [expr {max($over, (($topmetal1 - $l + 9) / 10) * 5)}]
    set column_over [expr {max($over, (($topmetal1 - $w + 9) / 10) * 5)}]
    set strip [expr {$l + 2 * $strip_over}]
    set pad_below [expr {(($l - $pad) / 10) * 5}]
    if {$w > $mim_width_most} {
        fail mimarray "parameter 'w' = [um $w] um is above the [um $mim_width_most] um up to which the Metal4 shield keeps within Slt.c"
    }
    set apart [expr {min($w + 2 * $plate, $l + $plate + $tab) > $plate_wide ? $space_wide : $space}]

    # rows: plates apart, strips apart, and pads apart
    set least_x [expr {$w + 2 * $plate + $apart}]
    set least_y [expr {max($l + $plate + $tab + $apart, $strip + $topmetal1, $pad + $topmetal1,
        $l + $strip_over - $pad_below + $topmetal1)}]
    set least_y [expr {(($least_y + 4) / 5) * 5}]

    if {$pitch eq "auto"} {
        set px [expr {$w + 2 * $plate + $gap}]
        set py $least_y
    } else {
        set items [split [string map {, " "} $pitch]]
        set items [lsearch -all -inline -not -exact $items ""]
        if {[llength $items] != 2} {
            fail mimarray "parameter 'pitch' must be auto or x,y in um, not '$pitch'"
        }
        foreach item $items {
            if {![decimal $item] || $item <= 0} {
                fail mimarray "parameter 'pitch' holds '$item', which is not a length in um"
            }
        }
        lassign [lmap item $items {to_nm mimarray pitch $item}] px py
        if {$px < $least_x || $py < $least_y} {
            fail mimarray "parameter 'pitch' = [um $px],[um $py] um is below the least of [um $least_x],[um $least_y] um for this unit"
        }
    }

    # Metal4 left whole between the holes of the shield
    set hole_width [expr {$track + 2 * $hole_margin}]
    set hole_height [expr {$tab - ($mim_via4 - 2 * 50 - $track - ($hole_margin - 50))}]
    if {$px - $hole_width > $band || $py - $hole_height > $band} {
        set key [expr {$pitch eq "auto" ? "l' = [um $l] um, whose row pitch is [um $py]" : "pitch' = [um $px],[um $py]"}]
        fail mimarray "parameter '$key um, leaves more than [um $band] um of the Metal4 shield between holes, past Slt.c"
    }
    return [dict create w $w l $l px $px py $py strip_over $strip_over column_over $column_over \
        pad_below $pad_below plate_width [expr {$w + 2 * $plate}]]
}

# Centroids (um) of every group from the placement, and the array centre.
proc agora::mim_centroids {map geometry rows columns} {
    set px [dict get $geometry px]
    set py [dict get $geometry py]
    set w [dict get $geometry w]
    set l [dict get $geometry l]
    set sums {}
    dict for {position group} $map {
        lassign $position row column
        dict lappend sums $group [list [expr {$column * $px + $w / 2.0}] [expr {$row * $py + $l / 2.0}]]
    }
    set result {}
    foreach group [lsort -integer [dict keys $sums]] {
        lassign [mean_point [dict get $sums $group]] x y
        lappend result [list $group [format %.4f [expr {$x / 1000.0}]] [format %.4f [expr {$y / 1000.0}]]]
    }
    set centre [list [format %.4f [expr {(($columns - 1) * $px + $w) / 2000.0}]] \
        [format %.4f [expr {(($rows - 1) * $py + $l) / 2000.0}]]]
    return [list $centre $result]
}

# PAINT

# One MIM with its plate: the unit of the array and of its dummies.
proc agora::mim_unit {x y w l} {
    namespace upvar ::agora::rule mim_plate plate mim_tab tab mim_contact contact \
        mim_contact_inset inset
    rect m5 [expr {$x - $plate}] [expr {$y - $tab}] [expr {$x + $w + $plate}] [expr {$y + $l + $plate}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    set ix [expr {min($inset, (($w - $contact) / 10) * 5)}]
    set iy [expr {min($inset, (($l - $contact) / 10) * 5)}]
    rect mimcc [expr {$x + $ix}] [expr {$y + $iy}] [expr {$x + $w - $ix}] [expr {$y + $l - $iy}]
    return [list $w $l]
}

# Hole in the shield under a plate's tab, with the Via4 from the plate to a
# Metal4 pad and, for a unit, the Via3 down to its track. x1: left of the
# track, y: bottom of the MIM, shield: left and right side of the shield.
proc agora::mim_stack {x1 y via3 shield} {
    namespace upvar ::agora::rule mim_tab tab mim_via4 mim_via4 track via hole_margin hole_margin \
        shield_width shield_width
    set x2 [expr {$x1 + $via}]
    set via4_bottom [expr {$y - $mim_via4 - $via}]
    set via3_bottom [expr {$y - $mim_via4 + 50}]
    set pad_top [expr {$via3_bottom + $via + 50}]

    # A hole that ends less than M4.a inside a side of the shield is opened
    # out through that side, because the strip left beside it would be a
    # sliver. Outer columns without dummies meet this.
    lassign $shield shield_left shield_right
    set hole_left [expr {$x1 - $hole_margin}]
    set hole_right [expr {$x2 + $hole_margin}]
    if {$hole_left - $shield_left < $shield_width} {
        set hole_left [expr {min($hole_left, $shield_left)}]
    }
    if {$shield_right - $hole_right < $shield_width} {
        set hole_right [expr {max($hole_right, $shield_right)}]
    }
    box values [um $hole_left] [um [expr {$y - $tab}]] [um $hole_right] [um [expr {$pad_top + $hole_margin - 50}]]
    erase m4

    rect m4 [expr {$x1 - 50}] [expr {$via4_bottom - 50}] [expr {$x2 + 50}] $pad_top
    rect via4 $x1 $via4_bottom $x2 [expr {$y - $mim_via4}]
    if {$via3} {
        rect via3 $x1 $via3_bottom $x2 [expr {$via3_bottom + $via}]
    }
}

proc agora::mim_paint {geometry groups map rows columns rings slots dummy} {
    namespace upvar ::agora::rule mim_plate plate mim_tab tab mim_via4 mim_via4 \
        track track track_pitch track_pitch topmetal1 topmetal1 pad pad topmetal2 topmetal2 \
        via5 via5 via5_contact via5_contact via5_topmetal1 via5_topmetal1 \
        mim_bus bus mim_bus_pitch bus_pitch mim_bus_start bus_start hole_margin hole_margin spine_reach spine_reach
    set w [dict get $geometry w]
    set l [dict get $geometry l]
    set px [dict get $geometry px]
    set py [dict get $geometry py]
    set strip_over [dict get $geometry strip_over]
    set column_over [dict get $geometry column_over]
    set pad_below [dict get $geometry pad_below]
    set via $track

    # columns: the pads and spines beyond the outer plates, then the dummies
    set reach [expr {max($px - $w - 2 * $plate, $spine_reach)}]
    set pad_right [expr {-$plate - $reach - ($topmetal2 - $pad) / 2}]
    set pad_left [expr {$pad_right - $pad}]
    set dummy_x [expr {$pad_left - $topmetal1 - $column_over - $w}]
    set dummy_px [expr {max($px, $w + 2 * $column_over + $topmetal1)}]   ;# TopMetal1 strips apart
    set last_x [expr {($columns - 1) * $px}]
    set xs {}
    for {set ring $rings} {$ring >= 1} {incr ring -1} {
        lappend xs [list [expr {$dummy_x - ($ring - 1) * $dummy_px}] dummy]
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend xs [list [expr {$column * $px}] active]
    }
    for {set ring 1} {$ring <= $rings} {incr ring} {
        lappend xs [list [expr {$last_x - $dummy_x + ($ring - 1) * $dummy_px}] dummy]
    }
    set first_row [expr {-$rings}]
    set last_row [expr {$rows - 1 + $rings}]

    # units and dummies
    set devices {}
    set counts {}
    set dummies 0
    set slot_width [expr {$slots * $track_pitch - ($track_pitch - $track)}]
    set slot_left [expr {(($w - $slot_width) / 10) * 5}]
    set vias {}
    set ties {}
    set pin_left [expr {$dummy_x - ($rings - 1) * $dummy_px - $via5_contact - $via5 - $via5_topmetal1}]
    set reaches {}
    for {set row $first_row} {$row <= $last_row} {incr row} {
        set y [expr {$row * $py}]
        set column [expr {-$rings}]
        foreach item $xs {
            lassign $item x kind
            if {$kind eq "active" && $row >= 0 && $row < $rows} {
                set group [dict get $map "$row $column"]
                set sizes [mim_unit $x $y $w $l]
                dict incr counts $group
                lappend devices [list G${group}_[dict get $counts $group] G$group {*}$sizes]
                dict lappend vias "$column $group" $y
            } else {
                set sizes [mim_unit $x $y $w $l]
                incr dummies
                lappend devices [list D_$dummies $dummy {*}$sizes]
                lappend ties [list $x $y]
            }
            incr column
        }
    }

    # bottom plates: Metal4 shield with holes, Via4, pad and Via3 in each hole,
    # a Metal3 track per group and column, Via2 to the group's Metal2 bus
    set lowest [expr {$first_row * $py - $tab}]
    set bus_top [expr {$lowest - $bus_start}]
    set bus_bottom [expr {$bus_top - ([llength $groups] - 1) * $bus_pitch - $bus}]
    set outer_left [expr {[lindex $xs 0 0] - $plate}]
    set outer_right [expr {[lindex $xs end 0] + $w + $plate}]
    rect m4 $outer_left [expr {$bus_bottom - $bus_start}] $outer_right [expr {$last_row * $py + $l + $plate}]

    set stacks {}
    for {set column 0} {$column < $columns} {incr column} {
        set here [lsort -integer [lmap key [dict keys $vias "$column *"] {lindex $key 1}]]
        set slot 0
        foreach group $here {
            set x1 [expr {$column * $px + $slot_left + $slot * $track_pitch}]
            set x2 [expr {$x1 + $track}]
            foreach y [dict get $vias "$column $group"] {
                lappend stacks [list $x1 $y]
            }
            set top [expr {[tcl::mathfunc::max {*}[dict get $vias "$column $group"]] - $mim_via4 + 50 + $via + 50}]
            set bus_y [expr {$bus_top - ($group - 1) * $bus_pitch}]
            rect m3 $x1 [expr {$bus_y - $bus}] $x2 $top
            rect via2 $x1 [expr {$bus_y - $bus + 50}] $x2 [expr {$bus_y - 50}]
            dict lappend reaches $group $x2
            incr slot
        }
    }
    foreach stack $stacks {
        mim_stack {*}$stack 1 [list $outer_left $outer_right]
    }

    # Dummies get the same hole, pad and Via4 as a unit, without the Via3, so
    # the shield has a hole under every plate and no piece of it passes the
    # width of Slt.c. The shield reaches the dummy net through Via4 on the
    # Metal5 bridges of the dummy rows that span the wide gaps between dummy
    # and outer columns, drawn with the frame below.
    foreach tie $ties {
        lassign $tie x y
        mim_stack [expr {$x + (($w - $via) / 10) * 5}] $y 0 [list $outer_left $outer_right]
    }
    foreach group [range 1 [llength $groups]] {
        set bus_y [expr {$bus_top - ($group - 1) * $bus_pitch}]
        set right [expr {[tcl::mathfunc::max {*}[dict get $reaches $group]] + 50}]
        rect m2 $pin_left [expr {$bus_y - $bus}] $right $bus_y
        pin G$group m2 $pin_left [expr {$bus_y - $bus}] [expr {$pin_left + 2 * $bus}] $bus_y
    }

    # top plates: a TopMetal1 strip per row, pads and TopMetal2 spines at both ends
    set right_pad_left [expr {$last_x + $w - $pad_right}]
    set right_pad_right [expr {$right_pad_left + $pad}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $py}]
        rect m6 $pad_right [expr {$y - $strip_over}] $right_pad_left [expr {$y + $l + $strip_over}]
        rect via6 $pad_left [expr {$y + $pad_below}] $pad_right [expr {$y + $pad_below + $pad}]
        rect via6 $right_pad_left [expr {$y + $pad_below}] $right_pad_right [expr {$y + $pad_below + $pad}]
    }
    set half [expr {($topmetal2 - $pad) / 2}]
    set spine_bottom $pad_below
    set spine_top [expr {($rows - 1) * $py + $pad_below + $pad}]
    if {$spine_top - $spine_bottom < $topmetal2} {
        incr spine_bottom -$half
        incr spine_top $half
    }
    rect m7 [expr {$pad_left - $half}] $spine_bottom [expr {$pad_right + $half}] $spine_top
    rect m7 [expr {$right_pad_left - $half}] $spine_bottom [expr {$right_pad_right + $half}] $spine_top
    pin TOP m7 [expr {$pad_left - $half}] $spine_bottom [expr {$pad_right + $half}] \
        [expr {$spine_bottom + $topmetal2}]

    # dummies: TopMetal1 frame, Metal5 bridges, TopVia1 ties on the outer
    # columns. Without dummies the shield alone carries the dummy net.
    if {$rings == 0} {
        pin $dummy m4 $outer_left [expr {$bus_bottom - $bus_start}] [expr {$outer_left + 2 * $bus}] $bus_bottom
    } else {
        set frame_left [expr {[lindex $xs 0 0] - $column_over}]
        set frame_right [expr {[lindex $xs end 0] + $w + $column_over}]
        set frame_bottom [expr {$first_row * $py - $strip_over}]
        set frame_top [expr {$last_row * $py + $l + $strip_over}]
        for {set row $first_row} {$row <= $last_row} {incr row} {
            if {$row >= 0 && $row < $rows} continue
            set y [expr {$row * $py}]
            rect m6 $frame_left [expr {$y - $strip_over}] $frame_right [expr {$y + $l + $strip_over}]
            foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
                rect m5 [expr {[lindex $left 0] + $w + $plate}] [expr {$y + $l}] \
                    [expr {[lindex $right 0] - $plate}] [expr {$y + $l + $plate}]
                if {[lindex $left 1] eq [lindex $right 1]} continue
                set centre [expr {(([lindex $left 0] + $w + [lindex $right 0]) / 10) * 5}]
                rect via4 [expr {$centre - $via / 2}] [expr {$y + $l + ($plate - $via) / 2}] \
                    [expr {$centre + $via / 2}] [expr {$y + $l + ($plate + $via) / 2}]
            }
        }
        foreach item $xs {
            lassign $item x kind
            if {$kind ne "dummy"} continue
            rect m6 [expr {$x - $column_over}] $frame_bottom [expr {$x + $w + $column_over}] $frame_top
            for {set row $first_row} {$row < $last_row} {incr row} {
                rect m5 $x [expr {$row * $py + $l + $plate}] [expr {$x + $w}] [expr {($row + 1) * $py - $tab}]
            }
        }
        foreach x [list [lindex $xs 0 0] [lindex $xs end 0]] side {left right} {
            for {set row $first_row} {$row <= $last_row} {incr row} {
                set y [expr {$row * $py}]
                set vy [expr {$y + (($l - $via5) / 10) * 5}]
                if {$side eq "left"} {
                    set v2 [expr {$x - $via5_contact}]
                    set v1 [expr {$v2 - $via5}]
                    rect m5 $v1 $vy [expr {$x - $plate}] [expr {$vy + $via5}]
                    rect m6 [expr {$v1 - $via5_topmetal1}] [expr {$y - $strip_over}] \
                        [expr {$x - $column_over}] [expr {$y + $l + $strip_over}]
                } else {
                    set v1 [expr {$x + $w + $via5_contact}]
                    set v2 [expr {$v1 + $via5}]
                    rect m5 [expr {$x + $w + $plate}] $vy $v2 [expr {$vy + $via5}]
                    rect m6 [expr {$x + $w + $column_over}] [expr {$y - $strip_over}] \
                        [expr {$v2 + $via5_topmetal1}] [expr {$y + $l + $strip_over}]
                }
                rect via5 $v1 $vy $v2 [expr {$vy + $via5}]
            }
        }
        set corner [lindex $xs 0 0]
        pin $dummy m6 [expr {$corner - $column_over}] $frame_bottom [expr {$corner + $w + $column_over}] \
            [expr {$first_row * $py + $l + $strip_over}]
    }

    # views: devices, placement map and centroids
    set records {}
    foreach device $devices {
        lassign $device name net dw dl
        if {$net eq $dummy} {
            set pins [list $dummy $dummy]
            set tags dummy
        } else {
            set pins [list TOP $net]
            set tags {}
        }
        lappend records [dict create name $name model cap_cmim pins $pins w $dw l $dl tags $tags]
    }
    set placement {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [dict get $map "$row $column"]
        }
        lappend placement $line
    }
    lassign [mim_centroids $map $geometry $rows $columns] centre centroids
    set extra [dict create map $placement centre $centre centroids $centroids \
        pitch [list [um $px] [um $py]] dummies $dummies]
    return [list $records $extra]
}
