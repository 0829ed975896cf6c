# GENERATOR CALLS
# Sourced by the Magic test files, which set ::cells and ::refused.

# refused call, own folder
proc refusal {generator params} {
    set agora::outdir $::refused
    set failed [catch {agora::$generator $params} message options]
    set agora::outdir $::cells
    set files [glob -nocomplain -directory $::refused *.mag *.spice *.manifest]
    file delete {*}$files
    if {!$failed} {
        return "accepted as $message"
    }
    set code [dict get $options -errorcode]
    if {$code ne [list AGORA PARAM $generator]} {
        return "errorcode '$code', not a refused parameter: $message"
    }
    return "[llength $files] files: $message"
}

# accepted call, views written
proc drawn {generator params} {
    set name [agora::$generator $params]
    llength [glob -nocomplain -directory $::cells $name.mag $name.spice $name.manifest]
}

proc drawn_manifest {name} {
    agora::read_manifest [file join $::cells $name.manifest]
}
