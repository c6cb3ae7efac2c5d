# Command-line runner for tests

# Run a command and give its exit status and output, stderr included
proc run_command {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }

        # Drop the line that exec adds for a nonzero exit
        return [list [lindex $code 2] [regsub {\n?child process exited abnormally$} $output ""]]
    }
    return [list 0 $output]
}

# Run a Tcl script and give its exit status and output, stderr included
proc run_script {script args} {
    run_command [info nameofexecutable] $script {*}$args
}
