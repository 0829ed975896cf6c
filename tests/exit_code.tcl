# Exit code of $::script run as a command.
proc exit_code {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        return [lindex $code 2]
    }
    return 0
}
