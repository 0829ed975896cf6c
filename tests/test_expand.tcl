package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tiles xschem expand.tcl]
source $script

set folder [file join $root build test expand.[pid]]
file delete -force $folder
file mkdir $folder
configure -tmpdir $folder

# Pins as xschem writes them: "KEY=?1 NET", two spaces apart.
set pins {DA=?1 DP  DB=?1 DN  GA=?1 INP  GB=?1 INN  S=?1 TAIL  B=?1 VSS  }

proc pair_line {params} {
    return "*agora pair x1 $::pins| $params"
}

source [file join $root tests exit_code.tcl]

# PAIR
test expand-pair {a pair gives A, B and the dummies} -body {
    agora::expand_line [pair_line {type=nmos w=6 l=0.5 nf=4 pattern=interdigitated dummies=1 sensitive=1}]
} -result [join {
    {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=6u l=0.5u ng=4}
    {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=6u l=0.5u ng=4}
    {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=3u l=0.5u ng=2}
} \n]

test expand-pair-dummies-two {the dummy W is 2 * dummies * w / nf} -body {
    lindex [split [agora::expand_line [pair_line {type=pmos w=9 l=1 nf=6 pattern=interdigitated dummies=2 sensitive=0}]] \n] 2
} -result {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_pmos w=6u l=1u ng=4}

test expand-pair-dummies-zero {no dummies, no dummy line} -body {
    agora::expand_line [pair_line {type=nmos w=8 l=1 nf=4 pattern=interdigitated dummies=0 sensitive=0}]
} -result [join {
    {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}
    {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}
} \n]

# DEVICE AND RING
test expand-device {a device gives one line} -body {
    agora::expand_line {*agora device m1 D=?1 OUT  G=?1 IN  S=?1 VSS  B=?1 VSS  | type=pmos w=6 l=0.45 nf=2 sensitive=0}
} -result {Xm1_M OUT IN VSS VSS sg13_hv_pmos w=6u l=0.45u ng=2}

test expand-ring {a ring gives a comment only} -body {
    agora::expand_line {*agora ring x2 TIE=?1 VSS  | kind=substrate width=0.5}
} -result {* x2 substrate ring on VSS}

# CONTINUATION
test expand-continuation {a "*+" line is joined to the line above} -body {
    set text "*agora pair x1 $pins| type=nmos w=8 l=1 nf=4 pattern=interdigitated\n*+ dummies=2 sensitive=1\n.ends"
    lassign [agora::expand $text] count out
    list $count [lsearch -all -inline [split $out \n] X*]
} -result {1 {{Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4} {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4} {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}}}

test expand-keeps-other-lines {lines that are not agora lines pass through} -body {
    lassign [agora::expand ".subckt top A\nXother A B sub\n.ends"] count out
    list $count $out
} -result [list 0 ".subckt top A\nXother A B sub\n.ends"]

# REFUSALS
test expand-value-unset {a value left as "?" fails} -body {
    agora::expand_line [pair_line {type=nmos w=? l=1 nf=4 pattern=interdigitated dummies=1 sensitive=0}]
} -returnCodes error -result {agora::expand: x1 has no value for w}

test expand-value-attribute {a value left as "@w" fails} -body {
    agora::expand_line [pair_line {type=nmos w=@w l=1 nf=4 pattern=interdigitated dummies=1 sensitive=0}]
} -returnCodes error -result {agora::expand: x1 has no value for w}

test expand-pins-garbled {a pin without its "?1" fails} -body {
    agora::expand_line {*agora pair x1 DA=DP DB=?1 DN  GA=?1 INP  GB=?1 INN  S=?1 TAIL  B=?1 VSS  | type=nmos w=8 l=1 nf=4 pattern=interdigitated dummies=1 sensitive=0}
} -returnCodes error -match glob -result {agora::expand: cannot read the pins 'DA=DP*}

test expand-kind-unknown {an unknown kind fails} -body {
    agora::expand_line {*agora mirror x3 A=?1 N1  | type=nmos w=8 l=1 nf=4}
} -returnCodes error -result {agora::netlist: no symbol kind mirror}

test expand-line-unreadable {an agora line without "|" fails} -body {
    agora::expand_line {*agora pair x1 DA=?1 DP type=nmos}
} -returnCodes error -match glob -result {agora::expand: cannot read *}

test expand-width-text {a width that is not a number fails} -body {
    agora::expand_line [pair_line {type=nmos w=abc l=1 nf=4 pattern=interdigitated dummies=1 sensitive=0}]
} -returnCodes error -result {agora::netlist: x1 has w = 'abc', not a number}

test expand-type-unknown {a type that is not nmos or pmos fails} -body {
    agora::expand_line [pair_line {type=nokit w=8 l=1 nf=4 pattern=interdigitated dummies=1 sensitive=0}]
} -returnCodes error -result {agora::netlist: x1 has type = 'nokit', not nmos or pmos}

# COMMAND
test expand-command-normal {the command writes the expanded netlist} -body {
    set source [makeFile [pair_line {type=nmos w=8 l=1 nf=4 pattern=interdigitated dummies=1 sensitive=0}] normal.xschem]
    set target [file join $folder normal.spice]
    set code [exit_code $source $target]
    list $code [llength [lsearch -all [split [viewFile normal.spice] \n] X*]]
} -cleanup {
    removeFile normal.spice
} -result {0 3}

test expand-command-no-agora {a netlist with no agora line fails} -body {
    set source [makeFile ".subckt top A B\nR1 A B 1k\n.ends" plain.xschem]
    set target [file join $folder plain.spice]
    list [exit_code $source $target] [file exists $target]
} -result {1 0}

test expand-command-bad-line {a netlist with a bad agora line fails} -body {
    set source [makeFile [pair_line {type=nmos w=? l=1 nf=4 pattern=interdigitated dummies=1 sensitive=0}] unset.xschem]
    set target [file join $folder unset.spice]
    list [exit_code $source $target] [file exists $target]
} -result {1 0}

test expand-command-usage {the command wants two arguments} -body {
    exit_code only.xschem
} -result 2

# TOTALS
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
