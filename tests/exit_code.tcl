# Exit code and output of $::script run as a command.
proc command_result {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        regsub {\n?child process exited abnormally$} $message {} message
        return [list [lindex $code 2] $message]
    }
    return [list 0 $message]
}

proc exit_code {args} {
    return [lindex [command_result {*}$args] 0]
}
