package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tiles agora params.tcl]

set spec {
    {type type -}
    {w length -}
    {nf count:1 1}
    {sensitive flag 0}
}

# PARAMS
test params-defaults {defaults fill in the keys not given} -body {
    agora::params device $spec {type nmos w 2}
} -result {type nmos w 2 nf 1 sensitive 0}

test params-flag-normal {a flag is written back as 0 or 1} -body {
    agora::params device $spec {type pmos w 2 sensitive true}
} -result {type pmos w 2 nf 1 sensitive 1}

test params-key-unknown {an unknown key is refused by name} -body {
    agora::params device $spec {type nmos w 2 width 2}
} -returnCodes error -match glob -result {agora::device: unknown parameter 'width'*}

test params-key-missing {a required key must be given} -body {
    agora::params device $spec {type nmos}
} -returnCodes error -result {agora::device: missing parameter 'w'}

test params-not-dict {an odd word count is not a dict} -body {
    agora::params device $spec {type nmos w}
} -returnCodes error -match glob -result {agora::device: parameters are not a dict*}

test params-error-code {refusals carry the AGORA PARAM error code} -body {
    catch {agora::params pair $spec {type nmos}}
    set ::errorCode
} -result {AGORA PARAM pair}

# CHECK VALUE
test check-value-type-unknown {type must be nmos or pmos} -body {
    agora::check_value device type type nokit
} -returnCodes error -match glob -result {*parameter 'type' must be nmos or pmos*}

test check-value-length-text {a length must be a number} -body {
    agora::check_value device w length abc
} -returnCodes error -match glob -result {*parameter 'w' must be a length*}

test check-value-length-negative {a length must be positive} -body {
    agora::check_value device w length -2
} -returnCodes error -match glob -result {*parameter 'w' must be positive*}

test check-value-length-zero {zero is not a length} -body {
    agora::check_value device l length 0
} -returnCodes error -match glob -result {*parameter 'l' must be positive*}

test check-value-length-off-grid {a length off the 5 nm grid is refused} -body {
    agora::check_value device w length 8.002
} -returnCodes error -match glob -result {*parameter 'w' = 8.002 um is off the 5 nm grid}

test check-value-length-infinite {an infinite length is refused by name} -body {
    agora::check_value device w length inf
} -returnCodes error -match glob -result {*parameter 'w'*}

test check-value-length-on-grid {a length on the grid comes back as given} -body {
    agora::check_value device w length 8.005
} -result 8.005

test check-value-least-word {min stands for the least length a generator allows} -body {
    agora::check_value route spacing length_or_min min
} -result min

test check-value-least-length {a length in place of min is checked as a length} -body {
    agora::check_value route spacing length_or_min 0.24
} -result 0.24

test check-value-least-off-grid {a length in place of min off the grid is refused} -body {
    agora::check_value route spacing length_or_min 0.242
} -returnCodes error -result {agora::route: parameter 'spacing' = 0.242 um is off the 5 nm grid}

test check-value-least-other-word {a word other than min is refused as a length} -body {
    agora::check_value route spacing length_or_min MIN
} -returnCodes error -result {agora::route: parameter 'spacing' must be a length in um, not 'MIN'}

test check-value-count-below {a count below its least is refused} -body {
    agora::check_value device nf count:1 0
} -returnCodes error -match glob -result {*parameter 'nf' must be at least 1*}

test check-value-count-least {a count at its least is accepted} -body {
    agora::check_value pair nf count:2 2
} -result 2

test check-value-count-zero-leading {a count with a leading zero is refused} -body {
    agora::check_value pair dummies count:0 08
} -returnCodes error -match glob -result {*parameter 'dummies'*leading zeros*}

test check-value-count-octal {a count Tcl would read as octal is refused} -body {
    agora::check_value device nf count:1 010
} -returnCodes error -match glob -result {*parameter 'nf'*leading zeros*}

test check-value-count-minus-zero {a count of -0 is refused} -body {
    agora::check_value pair dummies count:0 -0
} -returnCodes error -match glob -result {*parameter 'dummies'*leading zeros*}

test check-value-count-zero {a count of 0 is accepted where 0 is its least} -body {
    agora::check_value pair dummies count:0 0
} -result 0

test check-value-count-fraction {a count must be whole} -body {
    agora::check_value device nf count:1 1.5
} -returnCodes error -match glob -result {*parameter 'nf' must be a whole number*}

test check-value-flag-text {a flag must be boolean} -body {
    agora::check_value device sensitive flag maybe
} -returnCodes error -match glob -result {*parameter 'sensitive' must be 0 or 1*}

test check-value-box-reversed {a box needs x2 > x1} -body {
    agora::check_value ring box box {10 0 0 5}
} -returnCodes error -match glob -result {*parameter 'box' must have x2 > x1*}

test check-value-box-flat {a box needs y2 > y1} -body {
    agora::check_value ring box box {0 5 10 5}
} -returnCodes error -match glob -result {*parameter 'box' must have x2 > x1 and y2 > y1*}

test check-value-box-short {a box has four numbers} -body {
    agora::check_value ring box box {0 0 10}
} -returnCodes error -match glob -result {*parameter 'box' must be {x1 y1 x2 y2}*}

test check-value-box-text {every corner is a number} -body {
    agora::check_value ring box box {0 0 ten 5}
} -returnCodes error -match glob -result {*parameter 'box' holds 'ten'*}

test check-value-box-off-grid {every corner is on the grid} -body {
    agora::check_value ring box box {0 0 10.002 5}
} -returnCodes error -match glob -result {*parameter 'box' = 10.002 um is off the 5 nm grid}

test check-value-net-bad {a net name starts with a letter} -body {
    agora::check_value ring net net 1VSS
} -returnCodes error -match glob -result {*parameter 'net' must be a net name*}

test check-value-choice-unknown {a choice must be listed} -body {
    agora::check_value ring kind choice:substrate,nwell nokit
} -returnCodes error -match glob -result {*parameter 'kind' must be one of substrate, nwell*}

test check-value-kind-unknown {a spec kind without a check is a coding error} -body {
    agora::check_value device w colour red
} -returnCodes error -result {agora: no check for kind 'colour'}

# TIES
foreach value {auto 0 3 12} {
    test check-value-ties-$value {auto or a whole count of tie columns passes} -body {
        agora::check_value pair ties ties $value
    } -result $value
}

foreach {label value} {negative -1 text x leading-zero 01 empty {} fraction 1.5 upper-case AUTO} {
    test check-value-ties-$label {a tie request that is neither auto nor a count is refused} -body {
        agora::check_value pair ties ties $value
    } -returnCodes error -result "agora::pair: parameter 'ties' must be auto or a whole number of tie columns, not '$value'"
}

test check-value-ties-error-code {a refused tie request carries the AGORA PARAM error code} -body {
    catch {agora::check_value mirror ties ties -1}
    set ::errorCode
} -result {AGORA PARAM mirror}

# TO NM
test to-nm-whole {um to whole nm} -body {
    agora::to_nm device w 8.005
} -result 8005

test to-nm-negative {negative coordinates stay on the grid} -body {
    agora::to_nm ring box -1.5
} -result -1500

test to-nm-off-grid {a value between grid points is refused by name} -body {
    agora::to_nm device w 8.002
} -returnCodes error -match glob -result {*parameter 'w' = 8.002 um is off the 5 nm grid}

test to-nm-below-nm {a fraction of a nm is refused} -body {
    agora::to_nm device l 0.4505
} -returnCodes error -match glob -result {*parameter 'l' = 0.4505 um is off the 5 nm grid}

# NAME NUMBER
test name-number-whole {a whole number keeps no point} -body {
    list [agora::name_number 8] [agora::name_number 10] [agora::name_number 0]
} -result {8 10 0}

test name-number-fraction {the point becomes p} -body {
    list [agora::name_number 0.45] [agora::name_number 16.1] [agora::name_number 0.005]
} -result {0p45 16p1 0p005}

test name-number-negative {the minus becomes m} -body {
    agora::name_number -1.5
} -result m1p5

# CHECK TECH
test check-tech-kit {the kit the generators draw for passes} -body {
    agora::check_tech ihp-sg13g2
} -result {}

test check-tech-other {any other tech is refused} -body {
    agora::check_tech nokit
} -returnCodes error -match glob -result {*loaded the tech 'nokit'}

# RULE NAMES
# Every file adds to the one namespace agora::rule, so a name given twice is
# silently overwritten by the file sourced last.
proc rule_names_twice {paths} {
    set seen {}
    set twice {}
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set inside 0
        foreach line [split $text \n] {
            if {[regexp {^namespace eval agora::rule \{} $line]} {
                set inside 1
            } elseif {$inside && [string trim $line] eq "\}"} {
                set inside 0
            } elseif {$inside && [regexp {^\s*variable\s+(\S+)} $line -> name]} {
                if {[dict exists $seen $name]} {
                    lappend twice "$name in [dict get $seen $name] and [file tail $path]"
                } else {
                    dict set seen $name [file tail $path]
                }
            }
        }
    }
    return $twice
}

set folder [file join $root build test params.[pid]]
file delete -force $folder
file mkdir $folder
configure -tmpdir $folder

proc rule_file {name text} {
    makeFile $text $name
}

test rule-names-library {no drawing rule is named in two files of the library} -body {
    rule_names_twice [lsort [glob [file join $root tiles agora *.tcl]]]
} -result {}

test rule-names-twice {a name given in two files is reported with both} -body {
    rule_names_twice [list \
        [rule_file first.tcl "namespace eval agora::rule {\n    variable bus_pitch 510\n}\n"] \
        [rule_file second.tcl "namespace eval agora::rule {\n    variable bus 300\n    variable bus_pitch 600\n}\n"]]
} -result {{bus_pitch in first.tcl and second.tcl}}

test rule-names-outside {a name outside agora::rule is not a rule} -body {
    rule_names_twice [list \
        [rule_file first.tcl "namespace eval agora::rule {\n    variable bus 300\n}\n"] \
        [rule_file second.tcl "namespace eval agora {\n    variable bus 300\n}\n"]]
} -result {}

test rule-names-missing {a file that cannot be read fails} -body {
    rule_names_twice [list [file join [temporaryDirectory] absent.tcl]]
} -returnCodes error -match glob -result {couldn't open*}

# TOTALS
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
