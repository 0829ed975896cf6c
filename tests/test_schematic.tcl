package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tiles agora params.tcl]
source [file join $root tiles agora schematic.tcl]

set folder [file join $root build test schematic.[pid]]
file delete -force $folder
file mkdir $folder
configure -tmpdir $folder

# HELPERS

set header "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
set pair_attributes "name=x1 type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=1 ties=auto"
set pair_params {type nmos w 8 l 1 nf 4 pattern interdigitated rows 1 dummies 1 sensitive 1 ties auto}

proc schematic {name body} {
    return [makeFile "$::header$body" $name.sch]
}

proc pair_schematic {name attributes} {
    schematic $name "C {agora_pair.sym} 0 0 0 0 {$attributes}"
}

# The parameter spec of a generator, as its source file writes it
proc generator_spec {generator} {
    set channel [open [file join $::root tiles agora $generator.tcl]]
    set text [read $channel]
    close $channel
    if {![regexp {params (\w+) (\{(?:[^{}]|\{[^{}]*\})*\}) \$given} $text -> name spec]
            || $name ne $generator} {
        error "cannot find the parameter spec in $generator.tcl"
    }
    return [lindex $spec 0]
}

# The template of a symbol, read from the .sym text without agora::symbol
proc symbol_template {generator} {
    set channel [open [file join $::root tiles xschem agora_$generator.sym]]
    set text [read $channel]
    close $channel
    if {![regexp {\ntemplate="([^"]*)"} $text -> template]} {
        error "cannot find the template in agora_$generator.sym"
    }
    set result {}
    foreach {-> key value} [regexp -all -inline {(\S+)=(\S+)} $template] {
        dict set result $key $value
    }
    return $result
}

proc example_value {kind} {
    switch -glob -- $kind {
        type {return nmos}
        length {return 1}
        box {return {0 0 1 1}}
        net {return VSS}
        flag {return 0}
        count:* {return [lindex [split $kind :] 1]}
        choice:* {return [lindex [split [string range $kind 7 end] ,] 0]}
        default {error "no example value for kind '$kind'"}
    }
}

# Only the required keys are given, so params fills in every "=" key.
proc filled_defaults {generator} {
    set spec [generator_spec $generator]
    set given {}
    foreach row $spec {
        lassign $row key kind default
        if {$default eq "-"} {
            dict set given $key [example_value $kind]
        }
    }
    set params [agora::params $generator $spec $given]
    set result {}
    foreach row $spec {
        lassign $row key kind default
        if {$default eq "="} {
            dict set result $key [dict get $params $key]
        }
    }
    if {[dict size $result] == 0} {
        error "$generator.tcl takes no default from its symbol"
    }
    return $result
}

proc template_defaults {generator} {
    set template [symbol_template $generator]
    set result {}
    foreach row [generator_spec $generator] {
        lassign $row key kind default
        if {$default eq "="} {
            if {[dict exists $template $key]} {
                dict set result $key [dict get $template $key]
            } else {
                dict set result $key "not in agora_$generator.sym"
            }
        }
    }
    return $result
}

# SCHEMATIC INSTANCES
test schematic-attributes-multiline {an attribute block over several lines is read whole} -body {
    set path [schematic multiline [join {
        "C {agora_pair.sym} 0 0 0 0 {name=x1"
        "type=nmos"
        "w=8 l=1"
        "nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=1 ties=auto}"
        "N 0 80 0 120 {lab=VSS}"
        "C {agora_ring.sym} 200 0 0 0 {name=x2 kind=substrate width=0.5}"
    } \n]]
    agora::schematic_instances $path
} -result [list x1 [list agora_pair $pair_params] x2 {agora_ring {kind substrate width 0.5}}]

test schematic-value-quoted {a quoted value keeps its space, and the instances after it are read} -body {
    set path [schematic quoted [join [list \
        "C {agora_pair.sym} 0 0 0 0 {$pair_attributes}" \
        "C {agora_ring.sym} 200 0 0 0 {name=x2 kind=substrate width=0.5 comment=\"VSS tie\"}" \
        "C {agora_device.sym} 400 0 0 0 {name=x3 type=nmos w=2 l=1 nf=1 sensitive=0}" \
    ] \n]]
    set instances [agora::schematic_instances $path]
    list [dict keys $instances] [dict get [lindex [dict get $instances x2] 1] comment]
} -result {{x1 x2 x3} {VSS tie}}

test schematic-brace-unclosed {a brace that is never closed is refused} -body {
    agora::schematic_instances [schematic unclosed [join [list \
        "N 0 80 0 120 {lab=VSS}" \
        "C {agora_pair.sym} 0 0 0 0 \{name=x1 type=nmos w=8 l=1 nf=4" \
    ] \n]]
} -returnCodes error -match glob -result {*'\{' that no brace matches*}

test schematic-brace-stray {a closing brace that opens nothing is refused} -body {
    agora::schematic_instances [schematic stray [join [list \
        "N 0 80 0 120 {lab=VSS}\}" \
        "C {agora_pair.sym} 0 0 0 0 {$pair_attributes}" \
    ] \n]]
} -returnCodes error -match glob -result {*'\}' that no brace matches*}

test schematic-agora-none {a schematic without agora instances is refused} -body {
    agora::schematic_instances [schematic plain "C {ipin.sym} -140 -30 0 0 {name=p1 lab=INP}"]
} -returnCodes error -match glob -result {*no agora instance*}

test schematic-file-missing {a schematic that is not there is refused} -body {
    agora::schematic_instances [file join $folder none.sch]
} -returnCodes error -match glob -result {*cannot read*none.sch*}

test schematic-name-twice {two instances of one name are refused} -body {
    agora::schematic_instances [schematic twice [join [list \
        "C {agora_pair.sym} 0 0 0 0 {$pair_attributes}" \
        "C {agora_ring.sym} 200 0 0 0 {name=x1 kind=substrate width=0.5}" \
    ] \n]]
} -returnCodes error -match glob -result {*two instances named x1*}

test schematic-symbol-embedded {an instance with its own copy of the symbol is refused} -body {
    agora::schematic_instances [schematic embedded [join [list \
        "C {agora_pair.sym} 0 0 0 0 {$pair_attributes embed=true}" \
        "\[" \
        "v {xschem version=3.4.6 file_version=1.2}" \
        "G {}" \
        "K {type=agora" \
        "template=\"name=x1 type=nmos w=8 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=0 ties=auto\"" \
        "}" \
        "L 4 -60 -60 60 -60 {}" \
        "\]" \
    ] \n]]
} -returnCodes error -match glob -result {*x1*own copy*}

test schematic-record-fields {a record with a field too few is refused} -body {
    agora::schematic_instances [schematic fields [join [list \
        "N -80 -30 -140 {lab=INP}" \
        "C {agora_pair.sym} 0 0 0 0 {$pair_attributes}" \
    ] \n]]
} -returnCodes error -match glob -result {*N record*4 fields, not 5*}

test schematic-record-tag {a record with a tag xschem does not write is refused} -body {
    agora::schematic_instances [schematic tag [join [list \
        "Q 0 0 {}" \
        "C {agora_pair.sym} 0 0 0 0 {$pair_attributes}" \
    ] \n]]
} -returnCodes error -match glob -result {*'Q'*}

# INSTANCE PARAMS
test instance-params-spice-ignore {spice_ignore=true is refused} -body {
    agora::instance_params [pair_schematic spice_true "$pair_attributes spice_ignore=true"] x1 agora_pair
} -returnCodes error -match glob -result {*spice_ignore=true*}

test instance-params-lvs-short {lvs_ignore=short is refused} -body {
    agora::instance_params [pair_schematic lvs_short "$pair_attributes lvs_ignore=short"] x1 agora_pair
} -returnCodes error -match glob -result {*lvs_ignore=short*}

test instance-params-spice-kept {spice_ignore=false is accepted} -body {
    agora::instance_params [pair_schematic spice_false "$pair_attributes spice_ignore=false"] x1 agora_pair
} -result $pair_params

test instance-params-key-missing {a format key left to the template is refused by name} -body {
    agora::instance_params [pair_schematic no_nf \
        "name=x1 type=nmos w=8 l=1 pattern=interdigitated rows=1 dummies=1 sensitive=1 ties=auto"] x1 agora_pair
} -returnCodes error -match glob -result {*does not set 'nf'*}

test instance-params-rows-missing {a pair without rows is refused by name} -body {
    agora::instance_params [pair_schematic no_rows \
        "name=x1 type=nmos w=8 l=1 nf=4 pattern=interdigitated dummies=1 sensitive=1 ties=auto"] x1 agora_pair
} -returnCodes error -match glob -result {*does not set 'rows'*}

test instance-params-mirror {the parameters of a mirror follow the format of agora_mirror.sym} -body {
    agora::instance_params [schematic mirror [join {
        "C {agora_mirror.sym} 0 0 0 0 {name=x4 diode=reference type=pmos w=4 l=2 wc=4 lc=1"
        "ratio=1,4,4 dummies=1 ties=2 sensitive=0}"
    } \n]] x4 agora_mirror
} -result {type pmos w 4 l 2 wc 4 lc 1 ratio 1,4,4 dummies 1 sensitive 0 diode reference ties 2}

test instance-params-key-unknown {an attribute that is no parameter is refused by name} -body {
    agora::instance_params [pair_schematic colour "$pair_attributes colour=red"] x1 agora_pair
} -returnCodes error -match glob -result {*attribute 'colour'*}

test instance-params-xschem-attribute {an xschem attribute is accepted} -body {
    agora::instance_params [pair_schematic hide "$pair_attributes hide=true"] x1 agora_pair
} -result $pair_params

test instance-params-name-missing {an instance that is not there is refused} -body {
    agora::instance_params [pair_schematic normal $pair_attributes] x9 agora_pair
} -returnCodes error -match glob -result {*no instance x9*}

test instance-params-symbol-wrong {an instance of another symbol is refused} -body {
    agora::instance_params [pair_schematic normal $pair_attributes] x1 agora_ring
} -returnCodes error -match glob -result {*x1*agora_pair, not agora_ring*}

# SYMBOLS
test symbol-pair-format {the pair format holds rows between pattern and dummies} -body {
    dict get [agora::symbol agora_pair] format
} -result {type w l nf pattern rows dummies sensitive ties}

test symbol-mirror-format {the mirror format holds the keys that expand.tcl reads} -body {
    dict get [agora::symbol agora_mirror] format
} -result {type w l wc lc ratio dummies sensitive diode ties}

# PROPERTIES
test properties-quote-open {a quote never closed is refused} -body {
    agora::properties {name=x1 comment="VSS tie}
} -returnCodes error -match glob -result {*'comment'*quote*}

test properties-key-twice {a key set twice is refused} -body {
    agora::properties {name=x1 w=8 w=6}
} -returnCodes error -match glob -result {*'w'*twice*}

test properties-value-missing {a key without a value is refused} -body {
    agora::properties {name=x1 w}
} -returnCodes error -match glob -result {*'w'*no value*}

test properties-backslash-lone {a lone backslash at the end is refused} -body {
    agora::properties "name=x1 w=8\\"
} -returnCodes error -match glob -result {*'w'*backslash*}

test properties-semicolons {semicolons separate like white space} -body {
    agora::properties {name=x1;w=8; l=1}
} -result {name x1 w 8 l 1}

test properties-quote-escaped {an escaped quote is kept inside a value} -body {
    agora::properties {name=x1 comment="say \"tie\" here" mark=a\"b}
} -result {name x1 comment {say "tie" here} mark a\"b}

# TEMPLATE DEFAULTS
foreach generator {pair device ring} {
    test defaults-$generator "the defaults of $generator are the template of agora_$generator.sym" -body {
        filled_defaults $generator
    } -result [template_defaults $generator]
}

# TOTALS
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
