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

# Lines from a correct set of attributes with some changed or removed
set pair_attributes {type nmos w 8 l 1 nf 4 pattern interdigitated rows 1 dummies 1 sensitive 0 ties auto}
set device_attributes {type nmos w 6 l 1 nf 2 sensitive 0}
set ring_attributes {kind substrate width 0.5}

proc attribute_text {attributes} {
    return [join [lmap {key value} $attributes {string cat $key = $value}]]
}

proc pair_with {args} {
    pair_line [attribute_text [dict merge $::pair_attributes $args]]
}

proc pair_without {key} {
    pair_line [attribute_text [dict remove $::pair_attributes $key]]
}

proc device_with {args} {
    set text [attribute_text [dict merge $::device_attributes $args]]
    return "*agora device m1 D=?1 OUT  G=?1 IN  S=?1 VSS  B=?1 VSS  | $text"
}

proc ring_with {args} {
    return "*agora ring x2 TIE=?1 VSS  | [attribute_text [dict merge $::ring_attributes $args]]"
}

source [file join $root tests exit_code.tcl]

# PAIR
test expand-pair {a pair gives A, B and the dummies} -body {
    agora::expand_line [pair_line {type=nmos w=6 l=0.5 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=1 ties=auto}]
} -result [join {
    {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=6u l=0.5u ng=4}
    {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=6u l=0.5u ng=4}
    {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=3u l=0.5u ng=2}
} \n]

test expand-pair-dummies-two {the dummy W is 2 * dummies * w / nf} -body {
    lindex [split [agora::expand_line [pair_line {type=pmos w=9 l=1 nf=6 pattern=interdigitated rows=1 dummies=2 sensitive=0 ties=auto}]] \n] 2
} -result {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_pmos w=6u l=1u ng=4}

test expand-pair-dummies-zero {no dummies, no dummy line} -body {
    agora::expand_line [pair_line {type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=0 sensitive=0 ties=auto}]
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
    set text "*agora pair x1 $pins| type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1\n*+ dummies=2 sensitive=1 ties=auto\n.ends"
    lassign [agora::expand $text] count out
    list $count [lsearch -all -inline [split $out \n] X*]
} -result {1 {{Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4} {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4} {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}}}

test expand-keeps-other-lines {lines that are not agora lines pass through} -body {
    lassign [agora::expand ".subckt top A\nXother A B sub\n.ends"] count out
    list $count $out
} -result [list 0 ".subckt top A\nXother A B sub\n.ends"]

# REFUSALS
test expand-value-unset {a value left as "?" fails} -body {
    agora::expand_line [pair_line {type=nmos w=? l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}]
} -returnCodes error -result {agora::expand: x1 has no value for w}

test expand-value-attribute {a value left as "@w" fails} -body {
    agora::expand_line [pair_line {type=nmos w=@w l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}]
} -returnCodes error -result {agora::expand: x1 has no value for w}

test expand-pins-garbled {a pin without its "?1" fails} -body {
    agora::expand_line {*agora pair x1 DA=DP DB=?1 DN  GA=?1 INP  GB=?1 INN  S=?1 TAIL  B=?1 VSS  | type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}
} -returnCodes error -match glob -result {agora::expand: cannot read the pins 'DA=DP*}

test expand-kind-unknown {an unknown kind fails} -body {
    agora::expand_line {*agora cascode x3 A=?1 N1  | type=nmos w=8 l=1 nf=4}
} -returnCodes error -result {agora::netlist: no symbol kind cascode}

test expand-line-unreadable {an agora line without "|" fails} -body {
    agora::expand_line {*agora pair x1 DA=?1 DP type=nmos}
} -returnCodes error -match glob -result {agora::expand: cannot read *}

test expand-width-text {a width that is not a number fails} -body {
    agora::expand_line [pair_line {type=nmos w=abc l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}]
} -returnCodes error -result {agora::netlist: x1 has w = 'abc', not a number}

test expand-type-unknown {a type that is not nmos or pmos fails} -body {
    agora::expand_line [pair_line {type=nokit w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}]
} -returnCodes error -result {agora::netlist: x1 has type = 'nokit', not nmos or pmos}

# SYMBOL ATTRIBUTES
test expand-device-key-unknown {a device attribute that the symbol lacks fails} -body {
    agora::expand_line [device_with dummies 1]
} -returnCodes error -result {agora::netlist: m1 has the attribute dummies, which the device symbol lacks}

test expand-pair-key-unknown {a pair attribute that the symbol lacks fails} -body {
    agora::expand_line [pair_with width 0.5]
} -returnCodes error -result {agora::netlist: x1 has the attribute width, which the pair symbol lacks}

test expand-ring-key-unknown {a ring attribute that the symbol lacks fails} -body {
    agora::expand_line [ring_with w 1]
} -returnCodes error -result {agora::netlist: x2 has the attribute w, which the ring symbol lacks}

test expand-device-attribute-missing {a device without sensitive fails} -body {
    agora::expand_line {*agora device m1 D=?1 OUT  G=?1 IN  S=?1 VSS  B=?1 VSS  | type=nmos w=6 l=1 nf=2}
} -returnCodes error -result {agora::netlist: m1 lacks the attribute sensitive}

test expand-pair-attribute-missing {a pair without dummies fails} -body {
    agora::expand_line [pair_without dummies]
} -returnCodes error -result {agora::netlist: x1 lacks the attribute dummies}

test expand-ring-attribute-missing {a ring without width fails} -body {
    agora::expand_line {*agora ring x2 TIE=?1 VSS  | kind=substrate}
} -returnCodes error -result {agora::netlist: x2 lacks the attribute width}

# SYMBOL PINS
test expand-device-pin-missing {a device without the pin B fails} -body {
    agora::expand_line {*agora device m1 D=?1 OUT  G=?1 IN  S=?1 VSS  | type=nmos w=6 l=1 nf=2 sensitive=0}
} -returnCodes error -result {agora::netlist: m1 lacks the pin B}

test expand-pair-pin-missing {a pair without the pin S fails} -body {
    agora::expand_line {*agora pair x1 DA=?1 DP  DB=?1 DN  GA=?1 INP  GB=?1 INN  B=?1 VSS  | type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}
} -returnCodes error -result {agora::netlist: x1 lacks the pin S}

test expand-ring-pin-missing {a ring without the pin TIE fails} -body {
    agora::expand_line {*agora ring x2 | kind=substrate width=0.5}
} -returnCodes error -result {agora::netlist: x2 lacks the pin TIE}

test expand-pin-unknown {a pin that the symbol lacks fails} -body {
    agora::expand_line {*agora ring x2 TIE=?1 VSS  W=?1 VDD  | kind=substrate width=0.5}
} -returnCodes error -result {agora::netlist: x2 has the pin W, which the ring symbol lacks}

# FINGER COUNTS
test expand-fingers-one {a device of one finger passes} -body {
    agora::expand_line [device_with nf 1]
} -result {Xm1_M OUT IN VSS VSS sg13_hv_nmos w=6u l=1u ng=1}

test expand-fingers-zero {a device of no finger fails} -body {
    agora::expand_line [device_with nf 0]
} -returnCodes error -result {agora::netlist: m1 has nf = 0, below 1}

test expand-pair-fingers-zero {a pair of no finger fails} -body {
    agora::expand_line [pair_with nf 0]
} -returnCodes error -result {agora::netlist: x1 has nf = 0, below 1}

test expand-pair-fingers-four {an interdigitated pair of four fingers passes} -body {
    lindex [split [agora::expand_line [pair_with nf 4]] \n] 0
} -result {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}

test expand-pair-fingers-two {an interdigitated pair of two fingers fails} -body {
    agora::expand_line [pair_with nf 2]
} -returnCodes error -result {agora::netlist: x1 has nf = 2, below the 4 that pattern = interdigitated needs}

test expand-pair-fingers-odd-pattern-unknown {nf = 3 with pattern xyz fails} -body {
    agora::expand_line [pair_with nf 3 pattern xyz]
} -returnCodes error -result {agora::netlist: x1 has pattern = 'xyz', not interdigitated or centroid}

test expand-pair-fingers-odd {a pair of three fingers fails} -body {
    agora::expand_line [pair_with nf 3]
} -returnCodes error -result {agora::netlist: x1 has nf = 3, and a pair needs an even nf}

test expand-fingers-octal {nf with a leading zero fails} -body {
    agora::expand_line [pair_with nf 010]
} -returnCodes error -result {agora::netlist: x1 has nf = '010', a count with a leading zero}

test expand-dummies-octal {dummies with a leading zero fails} -body {
    agora::expand_line [pair_with dummies 010]
} -returnCodes error -result {agora::netlist: x1 has dummies = '010', a count with a leading zero}

test expand-dummies-text {dummies that are not a number fail} -body {
    agora::expand_line [pair_with dummies one]
} -returnCodes error -result {agora::netlist: x1 has dummies = 'one', not a whole number}

# LENGTHS
test expand-width-zero {w = 0 fails} -body {
    agora::expand_line [device_with w 0]
} -returnCodes error -result {agora::netlist: m1 has w = '0', not a positive length}

test expand-width-negative {w = -8 fails} -body {
    agora::expand_line [device_with w -8 l 0.1]
} -returnCodes error -result {agora::netlist: m1 has w = '-8', not a positive length}

test expand-width-one-step {w of one grid step gives a finger with no room for a contact} -body {
    agora::expand_line [device_with w 0.005 nf 1]
} -returnCodes error -result {agora::netlist: m1 has w = 0.005 um, which gives fingers under the 0.3 um that a contact needs}

test expand-width-least-finger {a finger of 0.3 um passes} -body {
    agora::expand_line [device_with w 0.6 nf 2]
} -result {Xm1_M OUT IN VSS VSS sg13_hv_nmos w=0.6u l=1u ng=2}

test expand-width-finger-under {fingers of 0.295 um fail} -body {
    agora::expand_line [device_with w 0.59 nf 2]
} -returnCodes error -result {agora::netlist: m1 has w = 0.59 um, which gives fingers under the 0.3 um that a contact needs}

test expand-pair-finger-least {pair fingers of 0.3 um pass} -body {
    lindex [split [agora::expand_line [pair_with w 1.2 nf 4]] \n] 0
} -result {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=1.2u l=1u ng=4}

test expand-pair-finger-under {pair fingers of 0.275 um fail} -body {
    agora::expand_line [pair_with w 1.1 nf 4]
} -returnCodes error -result {agora::netlist: x1 has w = 1.1 um, which gives fingers under the 0.3 um that a contact needs}

test expand-width-on-grid {w on the 5 nm grid passes} -body {
    agora::expand_line [device_with w 8.005 nf 1]
} -result {Xm1_M OUT IN VSS VSS sg13_hv_nmos w=8.005u l=1u ng=1}

test expand-width-above-64-bits {a w above 64 bits of nm is written whole} -body {
    agora::expand_line [device_with w 99999999999999999999.995 nf 1]
} -result {Xm1_M OUT IN VSS VSS sg13_hv_nmos w=99999999999999999999.995u l=1u ng=1}

test expand-width-off-grid {w off the 5 nm grid fails} -body {
    agora::expand_line [device_with w 8.002]
} -returnCodes error -result {agora::netlist: m1 has w = '8.002', not on the 5 nm grid}

test expand-width-below-nanometre {w with a fourth decimal fails} -body {
    agora::expand_line [device_with w 8.0001]
} -returnCodes error -result {agora::netlist: m1 has w = '8.0001', not on the 5 nm grid}

test expand-length-off-grid {l off the 5 nm grid fails} -body {
    agora::expand_line [pair_with l 1.002]
} -returnCodes error -result {agora::netlist: x1 has l = '1.002', not on the 5 nm grid}

test expand-length-negative {a negative l fails} -body {
    agora::expand_line [pair_with l -1]
} -returnCodes error -result {agora::netlist: x1 has l = '-1', not a positive length}

test expand-ring-width-one-step {a ring width of one grid step passes} -body {
    agora::expand_line [ring_with width 0.005]
} -result {* x2 substrate ring on VSS}

test expand-ring-width-zero {a ring width of 0 fails} -body {
    agora::expand_line [ring_with width 0]
} -returnCodes error -result {agora::netlist: x2 has width = '0', not a positive length}

test expand-ring-width-off-grid {a ring width off the 5 nm grid fails} -body {
    agora::expand_line [ring_with width 0.502]
} -returnCodes error -result {agora::netlist: x2 has width = '0.502', not on the 5 nm grid}

# FINGER WIDTH OF A PAIR
test expand-pair-split-on-grid {w that splits into fingers of 1.335 um passes} -body {
    lindex [split [agora::expand_line [pair_with w 8.01 nf 6]] \n] 2
} -result {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=2.67u l=1u ng=2}

test expand-pair-split-off-grid {w that gives off-grid fingers fails} -body {
    agora::expand_line [pair_with w 8 nf 6]
} -returnCodes error -result {agora::netlist: x1 has w = 8 um, which does not split into 6 fingers on the 5 nm grid}

test expand-pair-split-half-step {fingers of half a grid step fail} -body {
    agora::expand_line [pair_with w 8.01 nf 4]
} -returnCodes error -result {agora::netlist: x1 has w = 8.01 um, which does not split into 4 fingers on the 5 nm grid}

# KIT MINIMUM LENGTH
test expand-length-nmos-minimum {l = 0.45 um passes for nmos} -body {
    agora::expand_line [device_with l 0.45]
} -result {Xm1_M OUT IN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2}

test expand-length-nmos-short {l = 0.445 um fails for nmos} -body {
    agora::expand_line [device_with l 0.445]
} -returnCodes error -result {agora::netlist: m1 has l = 0.445 um, below the 0.45 um minimum of sg13_hv_nmos}

test expand-length-pmos-minimum {l = 0.4 um passes for pmos} -body {
    lindex [split [agora::expand_line [pair_with type pmos l 0.4]] \n] 0
} -result {Xx1_A DP INP TAIL VSS sg13_hv_pmos w=8u l=0.4u ng=4}

test expand-length-pmos-short {l = 0.395 um fails for pmos} -body {
    agora::expand_line [pair_with type pmos l 0.395]
} -returnCodes error -result {agora::netlist: x1 has l = 0.395 um, below the 0.4 um minimum of sg13_hv_pmos}

# CHOICES
test expand-pattern-unknown {a pattern other than interdigitated or centroid fails} -body {
    agora::expand_line [pair_with pattern xyz]
} -returnCodes error -result {agora::netlist: x1 has pattern = 'xyz', not interdigitated or centroid}

test expand-ring-nwell {an n-well ring passes} -body {
    agora::expand_line [ring_with kind nwell]
} -result {* x2 nwell ring on VSS}

test expand-ring-kind-unknown {a ring kind other than substrate or nwell fails} -body {
    agora::expand_line [ring_with kind nokit]
} -returnCodes error -result {agora::netlist: x2 has kind = 'nokit', not substrate or nwell}

test expand-sensitive-two {sensitive = 2 fails} -body {
    agora::expand_line [device_with sensitive 2]
} -returnCodes error -result {agora::netlist: m1 has sensitive = '2', not 0 or 1}

test expand-sensitive-word {sensitive = yes fails} -body {
    agora::expand_line [pair_with sensitive yes]
} -returnCodes error -result {agora::netlist: x1 has sensitive = 'yes', not 0 or 1}

# ROWS OF A PAIR
test expand-pair-rows-missing {a pair without rows fails} -body {
    agora::expand_line [pair_without rows]
} -returnCodes error -result {agora::netlist: x1 lacks the attribute rows}

test expand-pair-interdigitated-rows-two {an interdigitated pair of two rows fails} -body {
    agora::expand_line [pair_with rows 2]
} -returnCodes error -result {agora::netlist: x1 has rows = 2, and pattern = interdigitated needs rows = 1}

test expand-pair-interdigitated-rows-zero {an interdigitated pair of no row fails} -body {
    agora::expand_line [pair_with rows 0]
} -returnCodes error -result {agora::netlist: x1 has rows = 0, and pattern = interdigitated needs rows = 1}

test expand-pair-rows-text {rows that are not a number fail} -body {
    agora::expand_line [pair_with pattern centroid rows two]
} -returnCodes error -result {agora::netlist: x1 has rows = 'two', not a whole number}

test expand-pair-rows-octal {rows with a leading zero fail} -body {
    agora::expand_line [pair_with pattern centroid rows 02]
} -returnCodes error -result {agora::netlist: x1 has rows = '02', a count with a leading zero}

test expand-pair-rows-negative {negative rows fail} -body {
    agora::expand_line [pair_with pattern centroid rows -2]
} -returnCodes error -result {agora::netlist: x1 has rows = '-2', not a whole number}

# CENTROID PAIR
test expand-pair-centroid {a centroid pair of two rows has 2 x dummies x rows dummy fingers} -body {
    agora::expand_line [pair_with pattern centroid rows 2]
} -result [join {
    {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}
    {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}
    {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}
} \n]

test expand-pair-centroid-rows-four {four rows and two dummies give 16 dummy fingers} -body {
    lindex [split [agora::expand_line [pair_with type pmos w 9.6 nf 8 pattern centroid rows 4 dummies 2]] \n] 2
} -result {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_pmos w=19.2u l=1u ng=16}

test expand-pair-centroid-dummies-zero {a centroid pair without dummies has no dummy line} -body {
    agora::expand_line [pair_with nf 8 pattern centroid rows 2 dummies 0]
} -result [join {
    {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=8}
    {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=8}
} \n]

test expand-pair-centroid-rows-one {a centroid pair of one row fails} -body {
    agora::expand_line [pair_with pattern centroid rows 1]
} -returnCodes error -result {agora::netlist: x1 has rows = 1, and pattern = centroid needs an even number of rows, at least 2}

test expand-pair-centroid-rows-zero {a centroid pair of no row fails} -body {
    agora::expand_line [pair_with pattern centroid rows 0]
} -returnCodes error -result {agora::netlist: x1 has rows = 0, and pattern = centroid needs an even number of rows, at least 2}

test expand-pair-centroid-rows-odd {a centroid pair of three rows fails} -body {
    agora::expand_line [pair_with nf 12 pattern centroid rows 3]
} -returnCodes error -result {agora::netlist: x1 has rows = 3, and pattern = centroid needs an even number of rows, at least 2}

test expand-pair-centroid-fingers-two-rows-six {nf = 6 on two rows fails} -body {
    agora::expand_line [pair_with w 6 nf 6 pattern centroid rows 2]
} -returnCodes error -result {agora::netlist: x1 has nf = 6, and pattern = centroid with 2 rows needs a multiple of 4}

test expand-pair-centroid-fingers-four-rows-eight {nf = 8 on four rows passes} -body {
    lindex [split [agora::expand_line [pair_with nf 8 pattern centroid rows 4]] \n] 0
} -result {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=8}

test expand-pair-centroid-fingers-four-rows-ten {nf = 10 on four rows fails} -body {
    agora::expand_line [pair_with w 10 nf 10 pattern centroid rows 4]
} -returnCodes error -result {agora::netlist: x1 has nf = 10, and pattern = centroid with 4 rows needs a multiple of 8}

test expand-pair-centroid-fingers-four-rows-sixteen {nf = 16 on four rows passes} -body {
    lindex [split [agora::expand_line [pair_with nf 16 pattern centroid rows 4 dummies 0]] \n] 1
} -result {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=16}

test expand-pair-centroid-fingers-odd {an odd nf fails before the rows are checked} -body {
    agora::expand_line [pair_with nf 3 pattern centroid rows 2]
} -returnCodes error -result {agora::netlist: x1 has nf = 3, and a pair needs an even nf}

test expand-pair-centroid-split-off-grid {w that gives off-grid fingers fails for a centroid pair} -body {
    agora::expand_line [pair_with w 8.01 nf 4 pattern centroid rows 2]
} -returnCodes error -result {agora::netlist: x1 has w = 8.01 um, which does not split into 4 fingers on the 5 nm grid}

# MIRROR
set mirror_pins {S=?1 VSS  G=?1 IREF  GC=?1 VC  D=?1 IREF,OUT1,OUT2  B=?1 VSS  }
set mirror_attributes {type nmos w 4 l 2 wc 4 lc 1 ratio 1,4,4 dummies 1 sensitive 0 diode reference ties auto}

proc mirror_with {args} {
    return "*agora mirror x1 $::mirror_pins| [attribute_text [dict merge $::mirror_attributes $args]]"
}

# drains: the D bus in place of IREF,OUT1,OUT2
proc mirror_on {drains args} {
    string map [list IREF,OUT1,OUT2 $drains] [mirror_with {*}$args]
}

test expand-mirror {ratio 1,4,4 with a dummy and the reference as diode gives a stack per unit} -body {
    agora::expand_line [mirror_with]
} -result [join {
    {Xx1_M0_1 x1_m0_1 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C0_1 IREF VC x1_m0_1 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M1_1 x1_m1_1 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C1_1 OUT1 VC x1_m1_1 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M1_2 x1_m1_2 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C1_2 OUT1 VC x1_m1_2 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M1_3 x1_m1_3 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C1_3 OUT1 VC x1_m1_3 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M1_4 x1_m1_4 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C1_4 OUT1 VC x1_m1_4 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M2_1 x1_m2_1 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C2_1 OUT2 VC x1_m2_1 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M2_2 x1_m2_2 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C2_2 OUT2 VC x1_m2_2 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M2_3 x1_m2_3 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C2_3 OUT2 VC x1_m2_3 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M2_4 x1_m2_4 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C2_4 OUT2 VC x1_m2_4 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_DUM VSS VSS VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_DUMC VC VC VC VSS sg13_hv_nmos w=4u l=1u ng=2}
} \n]

test expand-mirror-no-dummies {ratio 2,1,1 without dummies and without diode} -body {
    agora::expand_line [mirror_on OUT0,OUT1,OUT2 type pmos w 1.5 l 0.5 wc 2.01 lc 0.4 ratio 2,1,1 dummies 0 diode none]
} -result [join {
    {Xx1_M0_1 x1_m0_1 IREF VSS VSS sg13_hv_pmos w=1.5u l=0.5u ng=2}
    {Xx1_C0_1 OUT0 VC x1_m0_1 VSS sg13_hv_pmos w=2.01u l=0.4u ng=2}
    {Xx1_M0_2 x1_m0_2 IREF VSS VSS sg13_hv_pmos w=1.5u l=0.5u ng=2}
    {Xx1_C0_2 OUT0 VC x1_m0_2 VSS sg13_hv_pmos w=2.01u l=0.4u ng=2}
    {Xx1_M1_1 x1_m1_1 IREF VSS VSS sg13_hv_pmos w=1.5u l=0.5u ng=2}
    {Xx1_C1_1 OUT1 VC x1_m1_1 VSS sg13_hv_pmos w=2.01u l=0.4u ng=2}
    {Xx1_M2_1 x1_m2_1 IREF VSS VSS sg13_hv_pmos w=1.5u l=0.5u ng=2}
    {Xx1_C2_1 OUT2 VC x1_m2_1 VSS sg13_hv_pmos w=2.01u l=0.4u ng=2}
} \n]

test expand-mirror-units {ratio 1,4,4 gives 9 mirror and 9 cascode lines of 2 fingers each} -body {
    set lines [split [agora::expand_line [mirror_with]] \n]
    set mirrors [lsearch -all -inline -regexp $lines {^Xx1_M[0-9]+_[0-9]+ }]
    set cascodes [lsearch -all -inline -regexp $lines {^Xx1_C[0-9]+_[0-9]+ }]
    list [llength $mirrors] [lsort -unique [lmap line $mirrors {lindex $line end}]] \
        [llength $cascodes] [lsort -unique [lmap line $cascodes {lindex $line end}]]
} -result {9 ng=2 9 ng=2}

test expand-mirror-dummies-two {two dummies give four fingers per row} -body {
    lrange [split [agora::expand_line [mirror_with dummies 2 wc 3]] \n] end-1 end
} -result {{Xx1_DUM VSS VSS VSS VSS sg13_hv_nmos w=8u l=2u ng=4} {Xx1_DUMC VC VC VC VSS sg13_hv_nmos w=6u l=1u ng=4}}

test expand-mirror-continuation {a mirror line folded with "*+" is read whole} -body {
    set text "*agora mirror x1 $mirror_pins| type=nmos w=4 l=2 wc=4 lc=1 ratio=1,4,4\n*+ dummies=1 sensitive=0 diode=reference ties=auto"
    lassign [agora::expand $text] count out
    list $count [llength [lsearch -all [split $out \n] X*]]
} -result {1 20}

# ratio
test expand-mirror-ratio-two {two branches pass} -body {
    agora::expand_line [mirror_on IREF,OUT ratio 1,1 dummies 0]
} -result [join {
    {Xx1_M0_1 x1_m0_1 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C0_1 IREF VC x1_m0_1 VSS sg13_hv_nmos w=4u l=1u ng=2}
    {Xx1_M1_1 x1_m1_1 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2}
    {Xx1_C1_1 OUT VC x1_m1_1 VSS sg13_hv_nmos w=4u l=1u ng=2}
} \n]

test expand-mirror-ratio-one-branch {one branch fails} -body {
    agora::expand_line [mirror_on IREF ratio 4]
} -returnCodes error -result {agora::netlist: x1 has ratio = '4', fewer than two branches}

test expand-mirror-ratio-gap {an empty entry fails} -body {
    agora::expand_line [mirror_with ratio 1,,4]
} -returnCodes error -result {agora::netlist: x1 has ratio = '1,,4', with an empty entry}

test expand-mirror-ratio-trailing-comma {a trailing comma fails} -body {
    agora::expand_line [mirror_on IREF,OUT1 ratio 1,4,]
} -returnCodes error -result {agora::netlist: x1 has ratio = '1,4,', with an empty entry}

test expand-mirror-ratio-text {an entry that is not a number fails} -body {
    agora::expand_line [mirror_with ratio 1,x,4]
} -returnCodes error -result {agora::netlist: x1 has ratio = '1,x,4', with 'x', not a whole number}

test expand-mirror-ratio-fraction {a fraction fails} -body {
    agora::expand_line [mirror_with ratio 1,2.5,4]
} -returnCodes error -result {agora::netlist: x1 has ratio = '1,2.5,4', with '2.5', not a whole number}

test expand-mirror-ratio-negative {a negative entry fails} -body {
    agora::expand_line [mirror_with ratio 1,-4,4]
} -returnCodes error -result {agora::netlist: x1 has ratio = '1,-4,4', with '-4', not a whole number}

test expand-mirror-ratio-zero {a branch of no unit fails} -body {
    agora::expand_line [mirror_on IREF,OUT1 ratio 0,4]
} -returnCodes error -result {agora::netlist: x1 has ratio = '0,4', with '0', below 1}

test expand-mirror-ratio-octal {an entry with a leading zero fails} -body {
    agora::expand_line [mirror_on IREF,OUT1 ratio 01,4]
} -returnCodes error -result {agora::netlist: x1 has ratio = '01,4', with '01', a count with a leading zero}

test expand-mirror-ratio-unset {a ratio left as "@ratio" fails} -body {
    agora::expand_line [mirror_with ratio @ratio]
} -returnCodes error -result {agora::expand: x1 has no value for ratio}

test expand-mirror-ratio-empty {an empty ratio fails} -body {
    agora::netlist mirror x1 {S VSS G IREF GC VC D IREF,OUT B VSS} [dict replace $mirror_attributes ratio {}]
} -returnCodes error -result {agora::netlist: x1 has an empty ratio}

test expand-mirror-ratio-list {a ratio given as a Tcl list passes} -body {
    lindex [split [agora::netlist mirror x1 {S VSS G IREF GC VC D IREF,OUT1,OUT2 B VSS} \
        [dict replace $mirror_attributes ratio {1 4 4}]] \n] 5
} -result {Xx1_C1_2 OUT1 VC x1_m1_2 VSS sg13_hv_nmos w=4u l=1u ng=2}

test expand-mirror-ratio-list-garbled {a ratio that is no Tcl list fails} -body {
    agora::netlist mirror x1 {S VSS G IREF GC VC D IREF,OUT B VSS} [dict replace $mirror_attributes ratio "1 \{4"]
} -returnCodes error -result "agora::netlist: x1 has ratio = '1 \{4', not a list"

# drains
test expand-mirror-drains-fewer {fewer D nets than branches fails} -body {
    agora::expand_line [mirror_on IREF,OUT1]
} -returnCodes error -result {agora::netlist: x1 has 3 branches in ratio and 2 nets on D (IREF,OUT1)}

test expand-mirror-drains-more {more D nets than branches fails} -body {
    agora::expand_line [mirror_on IREF,OUT1,OUT2,OUT3]
} -returnCodes error -result {agora::netlist: x1 has 3 branches in ratio and 4 nets on D (IREF,OUT1,OUT2,OUT3)}

test expand-mirror-drain-garbled {a D net that is not a name fails} -body {
    agora::expand_line [mirror_on IREF,1OUT,OUT2]
} -returnCodes error -result {agora::netlist: x1 has '1OUT' on D, not a net name}

test expand-mirror-drain-empty {an empty D net fails} -body {
    agora::expand_line [mirror_on IREF,,OUT2]
} -returnCodes error -result {agora::netlist: x1 has '' on D, not a net name}

test expand-mirror-drain-internal {a D net named like an internal net fails} -body {
    agora::expand_line [mirror_on IREF,x1_m1_1,OUT2]
} -returnCodes error -result {agora::netlist: x1 has the net x1_m1_1 on a pin, which is the name of its internal net of unit 1 of branch 1}

test expand-mirror-pin-internal {a GC net named like the internal net of a later unit fails} -body {
    agora::expand_line [string map {{GC=?1 VC} {GC=?1 x1_m1_3}} [mirror_with]]
} -returnCodes error -result {agora::netlist: x1 has the net x1_m1_3 on a pin, which is the name of its internal net of unit 3 of branch 1}

test expand-mirror-name-unplain {an instance name that gives no plain internal net fails} -body {
    agora::expand_line [string map {{mirror x1} {mirror x1.a}} [mirror_with]]
} -returnCodes error -result {agora::netlist: x1.a gives the internal net 'x1.a_m0_1', not a plain SPICE name}

# diode
test expand-mirror-diode-elsewhere {diode = reference with another first drain fails} -body {
    agora::expand_line [mirror_on OUT0,OUT1,OUT2]
} -returnCodes error -result {agora::netlist: x1 has diode = reference, but its first net on D is OUT0, not the G net IREF}

test expand-mirror-diode-last {diode = reference with the G net on a later drain fails} -body {
    agora::expand_line [mirror_on OUT0,OUT1,IREF]
} -returnCodes error -result {agora::netlist: x1 has diode = reference, but its first net on D is OUT0, not the G net IREF}

test expand-mirror-diode-unknown {a diode other than none or reference fails} -body {
    agora::expand_line [mirror_with diode yes]
} -returnCodes error -result {agora::netlist: x1 has diode = 'yes', not none or reference}

# sizes
test expand-mirror-length-nmos-minimum {l and lc of 0.45 um pass for nmos} -body {
    lrange [split [agora::expand_line [mirror_with l 0.45 lc 0.45]] \n] 0 1
} -result {{Xx1_M0_1 x1_m0_1 IREF VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2} {Xx1_C0_1 IREF VC x1_m0_1 VSS sg13_hv_nmos w=4u l=0.45u ng=2}}

test expand-mirror-length-nmos-short {l of 0.445 um fails for nmos} -body {
    agora::expand_line [mirror_with l 0.445]
} -returnCodes error -result {agora::netlist: x1 has l = 0.445 um, below the 0.45 um minimum of sg13_hv_nmos}

test expand-mirror-cascode-length-nmos-short {lc of 0.445 um fails for nmos} -body {
    agora::expand_line [mirror_with lc 0.445]
} -returnCodes error -result {agora::netlist: x1 has lc = 0.445 um, below the 0.45 um minimum of sg13_hv_nmos}

test expand-mirror-length-pmos-minimum {l and lc of 0.4 um pass for pmos} -body {
    lindex [split [agora::expand_line [mirror_with type pmos l 0.4 lc 0.4]] \n] 1
} -result {Xx1_C0_1 IREF VC x1_m0_1 VSS sg13_hv_pmos w=4u l=0.4u ng=2}

test expand-mirror-length-pmos-short {l of 0.395 um fails for pmos} -body {
    agora::expand_line [mirror_with type pmos l 0.395]
} -returnCodes error -result {agora::netlist: x1 has l = 0.395 um, below the 0.4 um minimum of sg13_hv_pmos}

test expand-mirror-cascode-length-pmos-short {lc of 0.395 um fails for pmos} -body {
    agora::expand_line [mirror_with type pmos lc 0.395]
} -returnCodes error -result {agora::netlist: x1 has lc = 0.395 um, below the 0.4 um minimum of sg13_hv_pmos}

test expand-mirror-cascode-length-off-grid {lc off the 5 nm grid fails} -body {
    agora::expand_line [mirror_with lc 1.002]
} -returnCodes error -result {agora::netlist: x1 has lc = '1.002', not on the 5 nm grid}

test expand-mirror-width-split {w of 4.01 um splits into fingers of 2.005 um} -body {
    lindex [split [agora::expand_line [mirror_with w 4.01]] \n] 0
} -result {Xx1_M0_1 x1_m0_1 IREF VSS VSS sg13_hv_nmos w=4.01u l=2u ng=2}

test expand-mirror-width-split-half-step {w of 4.005 um fails} -body {
    agora::expand_line [mirror_with w 4.005]
} -returnCodes error -result {agora::netlist: x1 has w = 4.005 um, which does not split into 2 fingers on the 5 nm grid}

test expand-mirror-width-least {w of 0.6 um gives fingers of 0.3 um and passes} -body {
    lindex [split [agora::expand_line [mirror_with w 0.6]] \n] 0
} -result {Xx1_M0_1 x1_m0_1 IREF VSS VSS sg13_hv_nmos w=0.6u l=2u ng=2}

test expand-mirror-width-under {w of 0.59 um gives fingers under 0.3 um and fails} -body {
    agora::expand_line [mirror_with w 0.59]
} -returnCodes error -result {agora::netlist: x1 has w = 0.59 um, which gives fingers under the 0.3 um that a contact needs}

test expand-mirror-cascode-width-under {wc of 0.59 um gives fingers under 0.3 um and fails} -body {
    agora::expand_line [mirror_with wc 0.59]
} -returnCodes error -result {agora::netlist: x1 has wc = 0.59 um, which gives fingers under the 0.3 um that a contact needs}

test expand-mirror-width-one-step {w of 5 nm fails} -body {
    agora::expand_line [mirror_with w 0.005]
} -returnCodes error -result {agora::netlist: x1 has w = 0.005 um, which does not split into 2 fingers on the 5 nm grid}

test expand-mirror-cascode-width-split-half-step {wc of 4.005 um fails} -body {
    agora::expand_line [mirror_with wc 4.005]
} -returnCodes error -result {agora::netlist: x1 has wc = 4.005 um, which does not split into 2 fingers on the 5 nm grid}

test expand-mirror-cascode-width-zero {wc = 0 fails} -body {
    agora::expand_line [mirror_with wc 0]
} -returnCodes error -result {agora::netlist: x1 has wc = '0', not a positive length}

test expand-mirror-cascode-width-negative {a negative wc fails} -body {
    agora::expand_line [mirror_with wc -4]
} -returnCodes error -result {agora::netlist: x1 has wc = '-4', not a positive length}

test expand-mirror-cascode-width-text {wc that is not a number fails} -body {
    agora::expand_line [mirror_with wc four]
} -returnCodes error -result {agora::netlist: x1 has wc = 'four', not a number}

# other attributes
test expand-mirror-type-unknown {a type that is not nmos or pmos fails} -body {
    agora::expand_line [mirror_with type nokit]
} -returnCodes error -result {agora::netlist: x1 has type = 'nokit', not nmos or pmos}

test expand-mirror-dummies-octal {dummies with a leading zero fail} -body {
    agora::expand_line [mirror_with dummies 01]
} -returnCodes error -result {agora::netlist: x1 has dummies = '01', a count with a leading zero}

test expand-mirror-dummies-negative {negative dummies fail} -body {
    agora::expand_line [mirror_with dummies -1]
} -returnCodes error -result {agora::netlist: x1 has dummies = '-1', not a whole number}

test expand-mirror-sensitive-two {sensitive = 2 fails} -body {
    agora::expand_line [mirror_with sensitive 2]
} -returnCodes error -result {agora::netlist: x1 has sensitive = '2', not 0 or 1}

test expand-mirror-attribute-missing {a mirror without diode fails} -body {
    agora::expand_line "*agora mirror x1 $mirror_pins| [attribute_text [dict remove $mirror_attributes diode]]"
} -returnCodes error -result {agora::netlist: x1 lacks the attribute diode}

test expand-mirror-key-unknown {a mirror attribute that the symbol lacks fails} -body {
    agora::expand_line [mirror_with nf 2]
} -returnCodes error -result {agora::netlist: x1 has the attribute nf, which the mirror symbol lacks}

test expand-mirror-pin-missing {a mirror without the pin GC fails} -body {
    agora::expand_line [string map {{GC=?1 VC  } {}} [mirror_with]]
} -returnCodes error -result {agora::netlist: x1 lacks the pin GC}

test expand-mirror-pin-unknown {a pin that the mirror symbol lacks fails} -body {
    agora::expand_line [string map {{B=?1 VSS} {B=?1 VSS  DA=?1 OUT1}} [mirror_with]]
} -returnCodes error -result {agora::netlist: x1 has the pin DA, which the mirror symbol lacks}

test expand-mirror-drains-unset {a D pin without its net fails} -body {
    agora::expand_line [mirror_on ?]
} -returnCodes error -result {agora::expand: x1 has no value for D}

# TIES
# The tie columns and the dummies beside them are left to the layout, so
# every accepted request gives the lines of auto.
foreach value {0 3} {
    test expand-pair-ties-$value "ties = $value gives the lines of auto" -body {
        string equal [agora::expand_line [pair_with ties $value]] [agora::expand_line [pair_with ties auto]]
    } -result 1

    test expand-mirror-ties-$value "ties = $value gives the lines of auto" -body {
        string equal [agora::expand_line [mirror_with ties $value]] [agora::expand_line [mirror_with ties auto]]
    } -result 1
}

test expand-pair-ties-auto {ties = auto gives A, B and the dummies} -body {
    llength [split [agora::expand_line [pair_with ties auto]] \n]
} -result 3

foreach {label value message} {
    negative     -1  {has ties = '-1', not a whole number}
    text         x   {has ties = 'x', not a whole number}
    leading-zero 01  {has ties = '01', a count with a leading zero}
} {
    test expand-pair-ties-$label "ties = '$value' fails" -body {
        agora::expand_line [pair_with ties $value]
    } -returnCodes error -result "agora::netlist: x1 $message"

    test expand-mirror-ties-$label "ties = '$value' fails" -body {
        agora::expand_line [mirror_with ties $value]
    } -returnCodes error -result "agora::netlist: x1 $message"
}

test expand-pair-ties-empty {an empty ties attribute fails} -body {
    agora::netlist pair x1 {DA DP DB DN GA INP GB INN S TAIL B VSS} [dict replace $pair_attributes ties {}]
} -returnCodes error -result {agora::netlist: x1 has ties = '', not a whole number}

test expand-mirror-ties-empty {an empty ties attribute fails} -body {
    agora::netlist mirror x1 {S VSS G IREF GC VC D IREF,OUT1,OUT2 B VSS} [dict replace $mirror_attributes ties {}]
} -returnCodes error -result {agora::netlist: x1 has ties = '', not a whole number}

test expand-pair-ties-empty-line {"ties=" with no value on the line fails} -body {
    agora::expand_line [pair_line {type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=}]
} -returnCodes error -result {agora::expand: cannot read 'ties=' of x1}

test expand-pair-ties-missing {a pair without ties fails} -body {
    agora::expand_line [pair_without ties]
} -returnCodes error -result {agora::netlist: x1 lacks the attribute ties}

test expand-mirror-ties-missing {a mirror without ties fails} -body {
    agora::expand_line "*agora mirror x1 $mirror_pins| [attribute_text [dict remove $mirror_attributes ties]]"
} -returnCodes error -result {agora::netlist: x1 lacks the attribute ties}

# MIM ARRAY
set mim_attributes {w 1.6 l 1.6 groups 2,1,1 rings 1 pitch auto}

proc mim_with {args} {
    return "*agora mimarray x1 TOP=?1 TOP  BOT=?1 B2,B1,B1X  DUM=?1 VSS  | [attribute_text [dict merge $::mim_attributes $args]]"
}

proc mim_lines {count first nets} {
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "Xx1_$first$k $nets cap_cmim w=1.6u l=1.6u"
    }
    return $lines
}

test expand-mimarray {a unit per line on its group's net, then the dummies} -body {
    agora::expand_line [mim_with]
} -result [join [concat [mim_lines 2 G1_ {TOP B2}] [mim_lines 1 G2_ {TOP B1}] \
    [mim_lines 1 G3_ {TOP B1X}] [mim_lines 12 D_ {VSS VSS}]] \n]

test expand-mimarray-rings-two {two rings around 2 x 2 units give 32 dummies} -body {
    set lines [split [agora::expand_line [mim_with rings 2]] \n]
    list [llength $lines] [lindex $lines end]
} -result {36 {Xx1_D_32 VSS VSS cap_cmim w=1.6u l=1.6u}}

test expand-mimarray-nets-short {fewer BOT nets than groups fails} -body {
    agora::expand_line [string map {B2,B1,B1X B2,B1} [mim_with]]
} -returnCodes error -result {agora::netlist: x1 has 3 groups and 2 nets on BOT (B2,B1)}

test expand-mimarray-net-garbled {a BOT net that is not a name fails} -body {
    agora::expand_line [string map {B2,B1,B1X B2,1B,B1X} [mim_with]]
} -returnCodes error -result {agora::netlist: x1 has '1B' on BOT, not a net name}

test expand-mimarray-width-below {w under the 1.14 um of MIM.a fails} -body {
    agora::expand_line [mim_with w 1.135]
} -returnCodes error -result {agora::netlist: x1 has w = 1.135 um, below the 1.14 um of MIM.a}

test expand-mimarray-groups-gap {an empty group fails} -body {
    agora::expand_line [mim_with groups 2,,1]
} -returnCodes error -match glob -result {agora::netlist: x1 has a groups attribute that*an empty group*}

test expand-mimarray-groups-zero {a group of no unit fails} -body {
    agora::expand_line [mim_with groups 2,0,1]
} -returnCodes error -match glob -result {agora::netlist: x1 has a groups attribute that*'0'*}

test expand-mimarray-pitch-single {a pitch of one number fails} -body {
    agora::expand_line [mim_with pitch 3.4]
} -returnCodes error -result {agora::netlist: x1 has pitch = '3.4', not auto or x,y in um}

test expand-mimarray-pitch-pair {a pitch of x,y passes} -body {
    llength [split [agora::expand_line [mim_with pitch 3.4,3.74]] \n]
} -result 16

test expand-mimarray-rings-zero {no ring of dummies gives no dummy line} -body {
    agora::expand_line [mim_with rings 0]
} -result [join [concat [mim_lines 2 G1_ {TOP B2}] [mim_lines 1 G2_ {TOP B1}] [mim_lines 1 G3_ {TOP B1X}]] \n]

test expand-mimarray-rings-negative {a negative count of rings fails} -body {
    agora::expand_line [mim_with rings -1]
} -returnCodes error -result {agora::netlist: x1 has rings = '-1', not a whole number}

test expand-mimarray-odd-within {groups 3, 3 and 1 in one row of 7 pass} -body {
    llength [split [agora::expand_line [mim_with groups 3,3,1]] \n]
} -result 27

test expand-mimarray-odd-past {groups 3, 3, 3, 3 and 1 in one row of 13 fail} -body {
    agora::expand_line [string map {B2,B1,B1X A,B,C,D,E} [mim_with groups 3,3,3,3,1]]
} -returnCodes error -result {agora::netlist: x1 has a groups attribute that leaves the centroid of group 3, of 3 units, more than half a pitch from the centre}

test expand-mimarray-singles-too-many {16 groups of one unit in 4 x 4 fail} -body {
    set nets [join [lmap k [lrepeat 16 0] {string cat N [incr count]}] ,]
    agora::expand_line [string map [list B2,B1,B1X $nets] [mim_with groups [join [lrepeat 16 1] ,]]]
} -returnCodes error -result {agora::netlist: x1 has a groups attribute that holds more groups of one unit than there are positions next to the centre}

# 56 units in 7 rows of 8, six groups in each centre column
proc mim_crowded {w} {
    return "*agora mimarray x1 TOP=?1 TOP  BOT=?1 A,B,C,D,E,F,G,H  DUM=?1 VSS  |\
        [attribute_text [list w $w l 7.37 groups 15,15,7,5,5,5,3,1 rings 1 pitch auto]]"
}

test expand-mimarray-tracks-at {six groups in a column under a plate of 2.83 um, which holds six tracks} -body {
    llength [split [agora::expand_line [mim_crowded 1.63]] \n]
} -result 90

test expand-mimarray-tracks-past {the same groups under a plate one grid step narrower fail} -body {
    agora::expand_line [mim_crowded 1.625]
} -returnCodes error -result {agora::netlist: x1 has a groups attribute that puts 6 groups in one column, and a plate of 2.825 um holds 5 Metal3 tracks}

test expand-mimarray-tracks-binary {the binary groups at 1.6 um fill five tracks, and at 1.14 um fail} -body {
    set line [string map {B2,B1,B1X A,B,C,D,E,F,G,H,I,J} [mim_with groups 256,128,64,32,16,8,4,2,1,1]]
    list [llength [split [agora::expand_line $line] \n]] \
        [catch {agora::expand_line [string map {w=1.6 w=1.14} $line]} message] $message
} -result {612 1 {agora::netlist: x1 has a groups attribute that puts 5 groups in one column, and a plate of 2.34 um holds 4 Metal3 tracks}}

# COMMAND
test expand-command-normal {the command writes the expanded netlist} -body {
    set source [makeFile [pair_line {type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}] normal.xschem]
    set target [file join $folder normal.spice]
    set code [exit_code $source $target]
    list $code [llength [lsearch -all [split [viewFile normal.spice] \n] X*]]
} -cleanup {
    removeFile normal.spice
} -result {0 3}

test expand-command-mirror {the command writes the lines of a mirror} -body {
    set source [makeFile [mirror_with] mirror.xschem]
    set target [file join $folder mirror.spice]
    set code [exit_code $source $target]
    list $code [lsearch -all -inline [regexp -all -inline {\S+} [viewFile mirror.spice]] Xx1_*]
} -cleanup {
    removeFile mirror.spice
} -result {0 {Xx1_M0_1 Xx1_C0_1 Xx1_M1_1 Xx1_C1_1 Xx1_M1_2 Xx1_C1_2 Xx1_M1_3 Xx1_C1_3 Xx1_M1_4 Xx1_C1_4 Xx1_M2_1 Xx1_C2_1 Xx1_M2_2 Xx1_C2_2 Xx1_M2_3 Xx1_C2_3 Xx1_M2_4 Xx1_C2_4 Xx1_DUM Xx1_DUMC}}

test expand-command-no-agora {a netlist with no agora line fails} -body {
    set source [makeFile ".subckt top A B\nR1 A B 1k\n.ends" plain.xschem]
    set target [file join $folder plain.spice]
    list [exit_code $source $target] [file exists $target]
} -result {1 0}

test expand-command-bad-line {a netlist with a bad agora line fails} -body {
    set source [makeFile [pair_line {type=nmos w=? l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}] unset.xschem]
    set target [file join $folder unset.spice]
    list [exit_code $source $target] [file exists $target]
} -result {1 0}

test expand-command-input-missing {a missing netlist gives one line and exit 1} -body {
    set source [file join $folder none.xschem]
    set target [file join $folder none.spice]
    list {*}[command_result $source $target] [file exists $target]
} -result [list 1 "expand.tcl: cannot read [file join $folder none.xschem]: no such file or directory" 0]

test expand-command-input-unreadable {a folder as netlist gives one line and exit 1} -body {
    set source [makeDirectory folder.xschem]
    set target [file join $folder folder.spice]
    list {*}[command_result $source $target] [file exists $target]
} -result [list 1 "expand.tcl: cannot read [file join $folder folder.xschem]: illegal operation on a directory" 0]

test expand-command-output-unwritable {an output in a missing folder gives one line and exit 1} -body {
    set source [makeFile [pair_line {type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto}] written.xschem]
    command_result $source [file join $folder none written.spice]
} -result [list 1 "expand.tcl: cannot write [file join $folder none written.spice]: no such file or directory"]

test expand-command-usage {the command wants two arguments} -body {
    exit_code only.xschem
} -result 2

# ROUTES
set route_attributes {layer metal3 width 0.5 length 200 spacing min shield_width min below 1 above 0 direction horizontal}

proc route_with {args} {
    set text [attribute_text [dict merge $::route_attributes $args]]
    return "*agora route x3 SIG=?1 SIG  SHIELD=?1 VSS  | $text"
}

test expand-route {a route gives a comment only} -body {
    agora::expand_line [route_with]
} -result {* x3 metal3 route of SIG, 200 um, shielded on VSS}

test expand-route-given-sizes {a route with its spacing and shield width given} -body {
    agora::expand_line [route_with spacing 0.3 shield_width 0.4 length 12.5]
} -result {* x3 metal3 route of SIG, 12.5 um, shielded on VSS}

foreach {layer width space} {metal2 0.2 0.21 metal5 0.2 0.21 topmetal1 1.64 1.64} {
    test expand-route-$layer-least {the least width, shield and space of the layer pass} -body {
        agora::expand_line [route_with layer $layer width $width shield_width $width spacing $space]
    } -match glob -result "* x3 $layer route of SIG, *"
}

foreach {key value least} {width 0.195 0.2 shield_width 0.195 0.2 spacing 0.205 0.21} {
    test expand-route-$key-under {a step under the least $key of metal3 fails} -body {
        agora::expand_line [route_with $key $value]
    } -returnCodes error -result "agora::netlist: x3 has $key = $value um, under the $least um of metal3"
}

test expand-route-topmetal1-under {a TopMetal1 signal a step under TM1.a fails} -body {
    agora::expand_line [route_with layer topmetal1 width 1.635]
} -returnCodes error -result {agora::netlist: x3 has width = 1.635 um, under the 1.64 um of topmetal1}

foreach layer {metal1 topmetal2 m3} {
    test expand-route-layer-$layer {a layer that no route is drawn on fails} -body {
        agora::expand_line [route_with layer $layer]
    } -returnCodes error -result "agora::netlist: x3 has layer = '$layer', not metal2 or metal3 or metal4 or metal5 or topmetal1"
}

test expand-route-plane-flag {a plane flag other than 0 or 1 fails} -body {
    agora::expand_line [route_with above 2]
} -returnCodes error -result {agora::netlist: x3 has above = '2', not 0 or 1}

test expand-route-direction {a direction other than horizontal or vertical fails} -body {
    agora::expand_line [route_with direction diagonal]
} -returnCodes error -result {agora::netlist: x3 has direction = 'diagonal', not horizontal or vertical}

test expand-route-spacing-word {a spacing that is neither min nor a length fails} -body {
    agora::expand_line [route_with spacing least]
} -returnCodes error -result {agora::netlist: x3 has spacing = 'least', not a number}

test expand-route-length-zero {a route of no length fails} -body {
    agora::expand_line [route_with length 0]
} -returnCodes error -result {agora::netlist: x3 has length = '0', not a positive length}

test expand-route-one-net {a signal on its own shield net fails} -body {
    agora::expand_line {*agora route x3 SIG=?1 VSS  SHIELD=?1 VSS  | layer=metal3 width=0.5 length=200 spacing=min shield_width=min below=1 above=0 direction=horizontal}
} -returnCodes error -result {agora::netlist: x3 has its signal and its shield on one net, VSS}

test expand-route-pin-missing {a route without SHIELD fails} -body {
    agora::expand_line {*agora route x3 SIG=?1 SIG  | layer=metal3 width=0.5 length=200 spacing=min shield_width=min below=1 above=0 direction=horizontal}
} -returnCodes error -result {agora::netlist: x3 lacks the pin SHIELD}

test expand-route-attribute-missing {a route without direction fails} -body {
    agora::expand_line [string map {" direction=horizontal" ""} [route_with]]
} -returnCodes error -result {agora::netlist: x3 lacks the attribute direction}

# TOTALS
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
