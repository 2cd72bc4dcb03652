# A scratch copy of the source tree for checks that run make as a user would:
# the files git tracks or would track, with their times, nothing of build/.
namespace eval scratch {
    # a make of its own: none of a calling make's flags reach it
    variable clean {env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES}
}
# Make <dir> (removed first) a copy of the tree at <root>; returns <dir>.
proc scratch::copy {root dir} {
    file delete -force $dir
    file mkdir $dir
    exec sh -c {cd "$1" && git ls-files -z -c -o --exclude-standard | tar --null -T - -cf -} sh $root | tar -xf - -C $dir
    return $dir
}
# Run a command: {exit output}, its output less the line Tcl adds for a
# non-zero exit.
proc scratch::run {cmd} {
    set code 0
    if {[catch {exec {*}$cmd 2>@1} out opts]} {
        lassign [dict get $opts -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} { set code "none ($kind)" }
        set out [regsub {\n?child process exited abnormally$} $out ""]
    }
    list $code $out
}
proc scratch::make {tree args} {
    variable clean
    run [list {*}$clean make -C $tree --no-print-directory {*}$args]
}
# Every entry of a folder, hidden ones too.
proc scratch::entries {dir} {
    lmap f [concat [glob -nocomplain -directory $dir *] [glob -nocomplain -directory $dir -types hidden *]] {
        expr {[file tail $f] in {. ..} ? [continue] : $f}
    }
}
# Every file below the tree's folders or files `paths`: path -> "size time".
proc scratch::listing {tree paths} {
    set out {}
    set todo [lmap d $paths {file join $tree $d}]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        if {[file isfile $d]} {
            file stat $d s
            dict set out [string range $d [string length $tree/] end] "$s(size) $s(mtime)"
            continue
        }
        lappend todo {*}[entries $d]
    }
    return $out
}
# The paths whose listing differs between two listings.
proc scratch::changed {before after} {
    lmap f [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        expr {[dict exists $before $f] && [dict exists $after $f] && [dict get $before $f] eq [dict get $after $f] ? [continue] : $f}
    }
}
