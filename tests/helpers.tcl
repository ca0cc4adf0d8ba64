# run a program, return its exit code, stdout and stderr
proc execute {args} {
    lassign [chan pipe] reader writer
    set code [catch {exec {*}$args 2>@ $writer} output options]
    close $writer
    set errors [read -nonewline $reader]
    close $reader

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
