package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tiles compare_views.tcl]
source $script

set folder [file join $root build test compare.[pid]]
file delete -force $folder
file mkdir $folder
configure -tmpdir $folder

# VIEWS OF ONE PAIR
set schematic [join {
    {.subckt pair_n_in INP INN DP DN TAIL VSS}
    {*agora pair x1 DA=?1 DP  DB=?1 DN  GA=?1 INP  GB=?1 INN  S=?1 TAIL  B=?1 VSS  | type=nmos w=8 l=1 nf=4}
    {Xx1_A DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}
    {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}
    {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=4u l=1u ng=2}
    {*agora ring x2 TIE=?1 VSS  | kind=substrate width=0.5}
    {* x2 substrate ring on VSS}
    {.ends}
} \n]

set drawn [join {
    {.subckt agora_pair DA DB GA GB S B}
    {XA DA GA S B sg13_hv_nmos w=8u l=1u ng=4}
    {XB DB GB S B sg13_hv_nmos w=8u l=1u ng=4}
    {XDUM S S S B sg13_hv_nmos w=4u l=1u ng=2}
    {.ends agora_pair}
} \n]

set schematic_b {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4}

# Kit devices and a subcell around the agora instances, as xschem writes them
set mixed [string map [list \
    {.subckt pair_n_in INP INN DP DN TAIL VSS} \
    ".subckt pair_n_in INP INN DP DN TAIL VSS VREFT\nXbuf INP INN out buffer" \
    {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=4u l=1u ng=2} \
    [join {
        {Xx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=4u l=1u ng=2}
        {XR1 TAIL VSS rppd w=0.5e-6 l=10e-6 m=1}
        {XC1 VREFT VSS cap_cmim w=5.0e-6 l=5.0e-6 m=1}
        {XM5 DP INP TAIL VSS sg13_hv_nmos w=2u l=1u ng=1}
    } \n] \
    {* x2 substrate ring on VSS} \
    "* x2 substrate ring on VSS\nR2 DP DN 1k"] $schematic]
set drawn_b {XB DB GB S B sg13_hv_nmos w=8u l=1u ng=4}

# views with whole lines replaced
proc compare_with {schematic_map drawn_map} {
    compare::views [string map $schematic_map $::schematic] {x1 agora_pair} \
        [dict create agora_pair [string map $drawn_map $::drawn]]
}

source [file join $root tests exit_code.tcl]

# AGREEMENT
test compare-equal {equal views give no problem} -body {
    compare_with {} {}
} -result {}

test compare-width-same-value {8u and 8.000u are the same width} -body {
    compare_with {} [list $drawn_b {XB DB GB S B sg13_hv_nmos w=8.000u l=1.0u ng=4}]
} -result {}

# DIFFERENCES
test compare-width-drawn-larger {W one grid step larger in the layout} -body {
    compare_with {} [list $drawn_b {XB DB GB S B sg13_hv_nmos w=8.005u l=1u ng=4}]
} -result {{x1 B: w is 8.005u drawn, 8.0u in the schematic}}

test compare-width-schematic-larger {W one grid step larger in the schematic} -body {
    compare_with [list $schematic_b {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8.005u l=1u ng=4}] {}
} -result {{x1 B: w is 8.0u drawn, 8.005u in the schematic}}

test compare-length-drawn-larger {L one grid step larger in the layout} -body {
    compare_with {} [list $drawn_b {XB DB GB S B sg13_hv_nmos w=8u l=1.005u ng=4}]
} -result {{x1 B: l is 1.005u drawn, 1.0u in the schematic}}

test compare-fingers-drawn-larger {one finger more in the layout} -body {
    compare_with {} [list $drawn_b {XB DB GB S B sg13_hv_nmos w=8u l=1u ng=5}]
} -result {{x1 B: ng is 5 drawn, 4 in the schematic}}

test compare-fingers-schematic-larger {one finger more in the schematic} -body {
    compare_with [list $schematic_b {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=5}] {}
} -result {{x1 B: ng is 4 drawn, 5 in the schematic}}

test compare-model-differs {a pmos drawn for an nmos} -body {
    compare_with {} [list $drawn_b {XB DB GB S B sg13_hv_pmos w=8u l=1u ng=4}]
} -result {{x1 B: model is sg13_hv_pmos drawn, sg13_hv_nmos in the schematic}}

test compare-device-missing-drawn {a schematic device that no variant draws} -body {
    compare_with {} [list "\nXDUM S S S B sg13_hv_nmos w=4u l=1u ng=2" ""]
} -result {{x1_DUM is in the schematic but no variant draws it}}

test compare-device-missing-schematic {a drawn device that the schematic lacks} -body {
    compare_with [list "\nXx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=4u l=1u ng=2" ""] {}
} -result {{x1: agora_pair draws DUM, which the schematic lacks}}

# DUMMIES BESIDE TIES
# LVS drops a dummy whose drain, gate and source are one net, so a DUMT
# drawn so is left out of the comparison. Any other DUMT is compared.
set drawn_dum {XDUM S S S B sg13_hv_nmos w=4u l=1u ng=2}

proc with_tie_dummy {line} {
    list $::drawn_dum "$::drawn_dum\n$line"
}

test compare-tie-dummy-shorted {a DUMT on S alone is left out} -body {
    compare_with {} [with_tie_dummy {XDUMT S S S B sg13_hv_nmos w=4u l=1u ng=2}]
} -result {}

test compare-tie-dummy-shorted-size {a DUMT on S alone is left out whatever its size} -body {
    compare_with {} [with_tie_dummy {XDUMT S S S B sg13_hv_pmos w=12u l=3u ng=6}]
} -result {}

test compare-tie-dummy-shorted-other-net {a DUMT on GA alone is left out} -body {
    compare_with {} [with_tie_dummy {XDUMT GA GA GA B sg13_hv_nmos w=4u l=1u ng=2}]
} -result {}

foreach {label nets} {
    drain  {DA S S}
    gate   {S GA S}
    source {S S DB}
    all    {DA GA S}
} {
    test compare-tie-dummy-$label-differs "a DUMT on $nets is compared" -body {
        compare_with {} [with_tie_dummy "XDUMT $nets B sg13_hv_nmos w=4u l=1u ng=2"]
    } -result {{x1: agora_pair draws DUMT, which the schematic lacks}}
}

test compare-tie-dummy-in-schematic {a DUMT whose nets differ is compared with the schematic's DUMT} -body {
    compare_with [list $schematic_b "$schematic_b\nXx1_DUMT TAIL INP TAIL VSS sg13_hv_nmos w=4u l=1u ng=2"] \
        [with_tie_dummy {XDUMT S GA S B sg13_hv_nmos w=4u l=1u ng=4}]
} -result {{x1 DUMT: ng is 4 drawn, 2 in the schematic}}

test compare-tie-dummy-plain-missing {a DUM on S alone is still compared} -body {
    compare_with [list "\nXx1_DUM TAIL TAIL TAIL VSS sg13_hv_nmos w=4u l=1u ng=2" ""] {}
} -result {{x1: agora_pair draws DUM, which the schematic lacks}}

test compare-tie-dummy-plain-width {a DUM on S alone with another W is still compared} -body {
    compare_with {} [list $drawn_dum {XDUM S S S B sg13_hv_nmos w=6u l=1u ng=2}]
} -result {{x1 DUM: w is 6.0u drawn, 4.0u in the schematic}}

test compare-tie-dummy-name {only the name DUMT is left out} -body {
    lmap name {DUMT DUM DUMC DUMTX A} {
        compare::tie_dummy $name {nets {S S S B}}
    }
} -result {1 0 0 0 0}

# UNREADABLE VIEWS
test compare-line-unparsed {a device line that does not end in w, l and ng} -body {
    compare_with {} [list $drawn_b {XB DB GB S B sg13_hv_nmos w=8u l=1u nf=4}]
} -returnCodes error -result {cannot read 'nf=4' in 'XB DB GB S B sg13_hv_nmos w=8u l=1u nf=4'}

test compare-line-short {a device line with too few words} -body {
    compare_with [list $schematic_b {Xx1_B DN w=8u}] {}
} -returnCodes error -result {cannot read the device line 'Xx1_B DN w=8u'}

test compare-line-unknown {a drawn line that is no device, comment or dot line} -body {
    compare_with {} [list $drawn_b {R1 DB GB 1k}]
} -returnCodes error -result {cannot read the line 'R1 DB GB 1k'}

test compare-size-unit-missing {a size without the "u" unit} -body {
    compare_with {} [list $drawn_b {XB DB GB S B sg13_hv_nmos w=8 l=1u ng=4}]
} -returnCodes error -result {cannot read the size '8'}

test compare-block-line-garbled {a line of an agora instance in kit form fails} -body {
    compare_with [list $schematic_b {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u m=1}] {}
} -returnCodes error -result {cannot read 'm=1' in 'Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8u l=1u m=1'}

test compare-block-device-twice {a device twice in an agora instance fails} -body {
    compare_with [list $schematic_b "$schematic_b\n$schematic_b"] {}
} -returnCodes error -result "the device B appears twice, the second time in '$schematic_b'"

test compare-agora-line-unreadable {an agora line without an instance name fails} -body {
    compare_with [list {*agora ring x2 TIE=?1 VSS  | kind=substrate width=0.5} {*agora ring}] {}
} -returnCodes error -result {cannot read the agora line '*agora ring'}

test compare-agora-instance-twice {an agora instance twice in the schematic fails} -body {
    compare_with [list {*agora ring x2} {*agora ring x1}] {}
} -returnCodes error -result {the agora instance x1 appears twice in the schematic}

test compare-subcircuit-missing {a variant without a subcircuit} -body {
    compare::views $schematic {x1 agora_other} [dict create agora_pair $drawn]
} -returnCodes error -result {no subcircuit for agora_other}

# MIXED NETLIST
test compare-mixed-equal {kit devices and a subcell beside the agora instances give no problem} -body {
    compare_with [list $schematic $mixed] {}
} -result {}

test compare-mixed-width-differs {a drawn W that differs fails in a mixed netlist} -body {
    compare_with [list $schematic $mixed] [list $drawn_b {XB DB GB S B sg13_hv_nmos w=8.005u l=1u ng=4}]
} -result {{x1 B: w is 8.005u drawn, 8.0u in the schematic}}

test compare-block-interrupted {a device of an agora instance after a foreign line is not its own} -body {
    compare_with [list $schematic_b "XR1 TAIL VSS rppd w=0.5e-6 l=10e-6 m=1\n$schematic_b"] {}
} -result {{x1: agora_pair draws B, which the schematic lacks} {x1: agora_pair draws DUM, which the schematic lacks}}

test compare-variant-instance-unknown {a variant for an instance without an agora line fails} -body {
    compare::views $schematic {x1 agora_pair x3 agora_pair} [dict create agora_pair $drawn]
} -result {{x3: agora_pair is drawn for it, but the schematic has no agora instance x3}}

# MIM ARRAY
set mim_schematic [join {
    {.subckt cdac_half TOP B1 VSS}
    {*agora mimarray x1 TOP=?1 TOP  BOT=?1 B1  DUM=?1 VSS  | w=1.6 l=1.6 groups=1 rings=1 pitch=auto}
    {Xx1_G1_1 TOP B1 cap_cmim w=1.6u l=1.6u}
    {Xx1_D_1 VSS VSS cap_cmim w=1.6u l=1.6u}
    {.ends}
} \n]

set mim_drawn [join {
    {.subckt agora_mimarray TOP G1 DUM}
    {XG1_1 TOP G1 cap_cmim w=1.6u l=1.6u}
    {XD_1 DUM DUM cap_cmim w=1.6u l=1.6u}
    {.ends agora_mimarray}
} \n]

set mim_unit {XG1_1 TOP G1 cap_cmim w=1.6u l=1.6u}

proc compare_mim {drawn_map} {
    compare::views $::mim_schematic {x1 agora_mimarray} \
        [dict create agora_mimarray [string map $drawn_map $::mim_drawn]]
}

test compare-mim-equal {MIM lines without ng that agree} -body {
    compare_mim {}
} -result {}

test compare-mim-width-differs {a unit drawn 10 % wider} -body {
    compare_mim [list $mim_unit {XG1_1 TOP G1 cap_cmim w=1.76u l=1.6u}]
} -result {{x1 G1_1: w is 1.76u drawn, 1.6u in the schematic}}

test compare-mim-fingers-one-side {ng on the drawn line only} -body {
    compare_mim [list $mim_unit "$mim_unit ng=1"]
} -result {{x1 G1_1: ng is 1 drawn, - in the schematic}}

test compare-mim-key-unknown {a multiplier on a MIM line} -body {
    compare_mim [list $mim_unit "$mim_unit m=2"]
} -returnCodes error -result "cannot read 'm=2' in '$mim_unit m=2'"

test compare-mim-length-missing {a MIM line without l} -body {
    compare_mim [list $mim_unit {XG1_1 TOP G1 cap_cmim w=1.6u}]
} -returnCodes error -result {the device line 'XG1_1 TOP G1 cap_cmim w=1.6u' lacks w or l}

# MIRROR
set mirror_schematic [join {
    {.subckt bias IREF OUT1 OUT2 VC VSS}
    {*agora mirror x1 S=?1 VSS  G=?1 IREF  GC=?1 VC  D=?1 IREF,OUT1,OUT2  B=?1 VSS  | type=nmos w=4 l=2 wc=4 lc=1 ratio=1,4,4 dummies=1 sensitive=0 diode=reference}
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
    {XR1 IREF VSS rppd w=0.5e-6 l=10e-6 m=1}
    {.ends}
} \n]

set mirror_drawn [join {
    {.subckt agora_mirror S G GC D0 D1 D2 B}
    {XM0_1 m0_1 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC0_1 D0 GC m0_1 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM1_1 m1_1 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC1_1 D1 GC m1_1 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM1_2 m1_2 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC1_2 D1 GC m1_2 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM1_3 m1_3 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC1_3 D1 GC m1_3 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM1_4 m1_4 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC1_4 D1 GC m1_4 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM2_1 m2_1 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC2_1 D2 GC m2_1 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM2_2 m2_2 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC2_2 D2 GC m2_2 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM2_3 m2_3 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC2_3 D2 GC m2_3 B sg13_hv_nmos w=4u l=1u ng=2}
    {XM2_4 m2_4 G S B sg13_hv_nmos w=4u l=2u ng=2}
    {XC2_4 D2 GC m2_4 B sg13_hv_nmos w=4u l=1u ng=2}
    {XDUM S S S B sg13_hv_nmos w=4u l=2u ng=2}
    {XDUMC GC GC GC B sg13_hv_nmos w=4u l=1u ng=2}
    {.ends agora_mirror}
} \n]

set mirror_c1_2 {XC1_2 D1 GC m1_2 B sg13_hv_nmos w=4u l=1u ng=2}

proc compare_mirror {drawn_map} {
    compare::views $::mirror_schematic {x1 agora_mirror} \
        [dict create agora_mirror [string map $drawn_map $::mirror_drawn]]
}

test compare-mirror-equal {a mirror whose devices agree gives no problem} -body {
    compare_mirror {}
} -result {}

test compare-mirror-devices {the devices of a mirror are read by their names after x1_} -body {
    dict keys [dict get [compare::instances $mirror_schematic] x1]
} -result {M0_1 C0_1 M1_1 C1_1 M1_2 C1_2 M1_3 C1_3 M1_4 C1_4 M2_1 C2_1 M2_2 C2_2 M2_3 C2_3 M2_4 C2_4 DUM DUMC}

test compare-mirror-cascode-width-differs {a cascode C1_2 drawn 1 um narrower} -body {
    compare_mirror [list $mirror_c1_2 {XC1_2 D1 GC m1_2 B sg13_hv_nmos w=3u l=1u ng=2}]
} -result {{x1 C1_2: w is 3.0u drawn, 4.0u in the schematic}}

test compare-mirror-cascode-width-one-step {a cascode C1_2 drawn one grid step wider} -body {
    compare_mirror [list $mirror_c1_2 {XC1_2 D1 GC m1_2 B sg13_hv_nmos w=4.005u l=1u ng=2}]
} -result {{x1 C1_2: w is 4.005u drawn, 4.0u in the schematic}}

test compare-mirror-cascode-dummy-missing {a mirror drawn without its cascode dummies} -body {
    compare_mirror [list "\nXDUMC GC GC GC B sg13_hv_nmos w=4u l=1u ng=2" ""]
} -result {{x1_DUMC is in the schematic but no variant draws it}}

test compare-mirror-branch-extra {a mirror drawn with a fourth branch} -body {
    compare_mirror [list $mirror_c1_2 "$mirror_c1_2\nXC3_1 D3 GC m3_1 B sg13_hv_nmos w=4u l=1u ng=2"]
} -result {{x1: agora_mirror draws C3_1, which the schematic lacks}}

test compare-tie-dummy-mirror {a DUMT of a mirror on S alone is left out} -body {
    set dummy {XDUM S S S B sg13_hv_nmos w=4u l=2u ng=2}
    compare_mirror [list $dummy "$dummy\nXDUMT S S S B sg13_hv_nmos w=8u l=2u ng=4"]
} -result {}

# FILES
set spice_file [makeFile $schematic pair_n_in.spice]
set variants_file [makeFile "x1 agora_pair\nx2 agora_ring" pair_n_in.variants]
set tiles [makeDirectory tiles]
makeFile $drawn agora_pair.spice $tiles
makeFile ".subckt agora_ring VSS\n.ends agora_ring" agora_ring.spice $tiles

test compare-files-agree {the files of agreeing views} -body {
    compare::main $spice_file $variants_file $tiles
} -result {}

test compare-files-mixed {the files of a mixed netlist that agrees} -body {
    compare::main [makeFile $mixed mixed.spice] $variants_file $tiles
} -result {}

test compare-instance-unnamed {an agora instance that no variant names fails} -body {
    compare::main $spice_file [makeFile "x1 agora_pair" pair_only.variants] $tiles
} -result {{x2 is an agora instance of the schematic, but no variant names it}}

test compare-variants-twice {a variants file that names an instance twice fails} -body {
    compare::main $spice_file [makeFile "x1 agora_pair\nx2 agora_ring\nx1 agora_pair" twice.variants] $tiles
} -returnCodes error -match glob -result {*twice.variants names x1 twice}

test compare-file-missing {a missing schematic file fails} -body {
    compare::main [file join $folder none.spice] $variants_file $tiles
} -returnCodes error -match glob -result {missing file *none.spice}

test compare-variant-file-missing {a variant without its .spice fails} -body {
    set variants [makeFile "x1 agora_pair\nx2 agora_gone" gone.variants]
    compare::main $spice_file $variants $tiles
} -returnCodes error -match glob -result {missing file *agora_gone.spice}

test compare-variants-empty {an empty variants file fails} -body {
    compare::main $spice_file [makeFile "" empty.variants] $tiles
} -returnCodes error -match glob -result {*empty.variants names no variant}

test compare-variants-unreadable {a variants line of three words fails} -body {
    compare::main $spice_file [makeFile "x1 agora_pair extra" extra.variants] $tiles
} -returnCodes error -match glob -result {cannot read the line 'x1 agora_pair extra'*}

# COMMAND
test compare-command-agree {the command exits 0 when the views agree} -body {
    exit_code $spice_file $variants_file $tiles
} -result 0

test compare-command-mixed {the command exits 0 on a mixed netlist that agrees} -body {
    exit_code [makeFile $mixed mixed.spice] $variants_file $tiles
} -result 0

test compare-command-differ {the command exits 1 when the views differ} -body {
    set wider [makeFile [string map [list $schematic_b {Xx1_B DN INN TAIL VSS sg13_hv_nmos w=8.005u l=1u ng=4}] $schematic] wider.spice]
    exit_code $wider $variants_file $tiles
} -result 1

test compare-command-mirror-agree {the command exits 0 on a mirror that agrees} -body {
    makeFile $mirror_drawn agora_mirror.spice $tiles
    exit_code [makeFile $mirror_schematic bias.spice] [makeFile "x1 agora_mirror" bias.variants] $tiles
} -result 0

test compare-command-mirror-differ {the command reports a mirror whose C1_2 has another w} -body {
    makeFile [string map [list $mirror_c1_2 {XC1_2 D1 GC m1_2 B sg13_hv_nmos w=3u l=1u ng=2}] $mirror_drawn] agora_mirror_narrow.spice $tiles
    command_result [makeFile $mirror_schematic bias.spice] [makeFile "x1 agora_mirror_narrow" narrow.variants] $tiles
} -match glob -result {1 {*differ:
  x1 C1_2: w is 3.0u drawn, 4.0u in the schematic}}

test compare-command-tie-dummy {the command exits 0 on a variant with a DUMT on S alone} -body {
    makeFile [string map [list $drawn_dum "$drawn_dum\nXDUMT S S S B sg13_hv_nmos w=4u l=1u ng=2"] $drawn] agora_pair_tied.spice $tiles
    exit_code $spice_file [makeFile "x1 agora_pair_tied\nx2 agora_ring" tied.variants] $tiles
} -result 0

test compare-command-empty {the command exits 1 on an empty variants file} -body {
    exit_code $spice_file [makeFile "" empty.variants] $tiles
} -result 1

# TOTALS
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
