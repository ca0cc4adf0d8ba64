# run a program, return its exit code, stdout and stderr
proc execute {args} {
    # stderr goes to a file, not a pipe: a pipe is read only after exec
    # returns, and a child that fills it would block for good
    set channel [file tempfile path]
    set code [catch {exec {*}$args 2>@ $channel} output options]
    seek $channel 0
    set errors [read -nonewline $channel]
    close $channel
    file delete $path

    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] class process status
        if {$class ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output $errors
}

# run bin/gledac in its own tclsh
proc run {args} {
    global root
    execute [info nameofexecutable] [file join $root bin gledac] {*}$args
}
