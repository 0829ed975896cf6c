if {![info exists env(AGORA_LAYOUT)]} {
    puts stderr "run_layout: set AGORA_LAYOUT to the layout script"
    exit 2
}

# Magic in batch mode carries on after a script error, so stop here.
if {[catch {source $env(AGORA_LAYOUT)} message]} {
    puts stderr "run_layout: $env(AGORA_LAYOUT): $message"
    exit 1
}
quit -noprompt
