if {![info exists env(AGORA_CELL)] || ![info exists env(AGORA_GDS)]} {
    puts stderr "write_gds: set AGORA_CELL to the .mag and AGORA_GDS to the file to write"
    exit 2
}

# Magic in batch mode carries on after a script error, so stop here.
if {[catch {
    addpath [file join [pwd] build tiles]
    load $env(AGORA_CELL)
    select top cell
    gds write $env(AGORA_GDS)
} message]} {
    puts stderr "write_gds: $message"
    exit 1
}
quit -noprompt
