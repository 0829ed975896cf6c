source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. .. cells]]
set netlist_dir [pwd]
