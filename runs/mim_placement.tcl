# Centroids of the MIM placement over random group lists, seed 7.
namespace eval agora {}
source [file join [file dirname [info script]] .. tiles agora mimshape.tcl]

set lists [expr {$argc ? [lindex $argv 0] : 20000}]
expr {srand(7)}

# RANDOM GROUP LISTS
set counts {even_off 0 odd_off 0 odd_off_rows 0 single_far 0 refused 0 disagree 0 one_row 0}
for {set trial 0} {$trial < $lists} {incr trial} {
    set groups {}
    for {set k [expr {1 + int(rand() * 10)}]} {$k > 0} {incr k -1} {
        lappend groups [expr {1 + int(rand() * (rand() < 0.5 ? 4 : 40))}]
    }
    lassign [agora::mim_shape [tcl::mathop::+ {*}$groups]] rows columns
    set map [agora::mim_place $groups $rows $columns]
    if {$rows == 1} {
        dict incr counts one_row
    }

    # offsets of each centroid in pitches, from the map
    set odd_off 0
    set single_far 0
    foreach size $groups index [agora::range 1 [llength $groups]] {
        set positions {}
        dict for {position group} $map {
            if {$group == $index} {
                lappend positions $position
            }
        }
        set dx [expr {[tcl::mathop::+ {*}[lmap p $positions {expr {[lindex $p 1] - ($columns - 1) / 2.0}}]] / $size}]
        set dy [expr {[tcl::mathop::+ {*}[lmap p $positions {expr {[lindex $p 0] - ($rows - 1) / 2.0}}]] / $size}]
        if {$size % 2 == 0 && (abs($dx) > 1e-9 || abs($dy) > 1e-9)} {
            dict incr counts even_off
        } elseif {$size == 1 && (abs($dx) > 1.0 || abs($dy) > 1.0)} {
            set single_far 1
        } elseif {$size > 1 && $size % 2 && (abs($dx) > 0.5 || abs($dy) > 0.5)} {
            set odd_off 1
        }
    }
    dict incr counts odd_off $odd_off
    if {$rows > 1} {
        dict incr counts odd_off_rows $odd_off
    }
    dict incr counts single_far $single_far

    set refused [expr {[agora::mim_centring $groups $map $rows $columns] ne ""}]
    dict incr counts refused $refused
    if {$refused != ($odd_off || $single_far)} {
        dict incr counts disagree
    }
}

puts "lists $lists, in one row [dict get $counts one_row]"
puts "even group off the centre: [dict get $counts even_off] groups"
puts "odd group of three or more past half a pitch: [dict get $counts odd_off] lists, [dict get $counts odd_off_rows] of them in more than one row"
puts "group of one unit past one pitch: [dict get $counts single_far] lists"
puts "refused by mim_centring: [dict get $counts refused] lists, [dict get $counts disagree] against the counts above"
