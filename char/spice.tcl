# ngspice driver: write decks, run them (several at once), read .meas results.
# Each ngspice runs in a folder of its own holding its .spiceinit (spice::rundir).
source [file join [file dirname [info script]] corners.tcl]

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable jobs [expr {[info exists ::env(CEDAR_JOBS)] ? $::env(CEDAR_JOBS) : 2}]
    variable seq 0
}

# The kit's combined models, trimmed to the standard-cell devices by
# char/models.tcl (a make step).
proc spice::models {} {
    variable root
    set f $root/build/models/sky130.lib
    if {![file exists $f]} { error "no ngspice models at $f (made by: make build/models/sky130.lib)" }
    return $f
}

# Pins of `cell` in a netlist, in order.
proc spice::pins {netlist cell} {
    set f [open $netlist]; set txt [read $f]; close $f
    set txt [regsub -all {\n\+} $txt " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $txt - pins]} {
        error "no subcircuit $cell in $netlist"
    }
    set out {}
    foreach p $pins { if {![string match *=* $p]} { lappend out $p } }
    return $out
}

# An instance line: conn maps every pin name to a net; a missing pin is an error.
proc spice::inst {name netlist cell conn} {
    set nets {}
    foreach p [pins $netlist $cell] {
        if {![dict exists $conn $p]} { error "instance $name of $cell: pin $p is not connected" }
        lappend nets [dict get $conn $p]
    }
    foreach p [dict keys $conn] {
        if {$p ni [pins $netlist $cell]} { error "instance $name of $cell: $cell has no pin $p" }
    }
    return "X$name [join $nets] $cell"
}

# Deck preamble for a corner: models, temperature, supply, the netlist.
proc spice::head {cornername netlist} {
    set c [corner $cornername]
    set out "* cedar bench, corner $cornername\n"
    append out ".lib \"[models]\" [dict get $c section]\n"
    append out ".include \"[file normalize $netlist]\"\n"
    append out ".temp [dict get $c temp]\n"
    # KLU solves these small matrices 1.5x faster than Sparse 1.3, to the same digits
    append out ".options klu\n"
    append out ".param vdd=[dict get $c vdd]\n"
    append out "Vvdd vdd 0 [dict get $c vdd]\n"
    return $out
}

# A time with a SPICE scale suffix (p, n, u) in seconds.
proc spice::seconds {t} {
    if {![regexp {^([-+0-9.eE]+)([pnu]?)$} $t - x u]} { error "spice: not a time: $t" }
    expr {$x * [dict get {"" 1 p 1e-12 n 1e-9 u 1e-6} $u]}
}

# A PWL source from {t v t v ...} (seconds, volts).
proc spice::pwl {name node points} {
    set s "V$name $node 0 PWL("
    foreach {t v} $points { append s [format "%.6e %.6g " $t $v] }
    return "[string trimright $s])"
}

# The session command that gives source V<name>'s PWL new points.
proc spice::alterpwl {name points} {
    return "alter @v$name\[pwl\] = \[ [join [lmap x $points {format %.6e $x}]] \]\n"
}

# A new folder for one ngspice run, under $CEDAR_SIMDIR (default build/sim),
# holding the .spiceinit the sky130 models want, with num_threads=1 (one
# thread per run: OMP_NUM_THREADS alone does not do it). One folder per run,
# so that runs side by side (this bench's, other make jobs') share no files.
# ngspice runs there with HOME set to it too: it reads ~/.ngspice_history,
# ~/.inputrc and ~/.terminfo and a session writes ~/.ngspice_history, and a
# run must leave the user's HOME alone (CI runs with an empty one).
# The caller removes it when ngspice ended well; a failed run's stays to read.
proc spice::rundir {} {
    variable seq
    set base [expr {[info exists ::env(CEDAR_SIMDIR)] ? $::env(CEDAR_SIMDIR) : "build/sim"}]
    set d [file normalize [file join $base run[pid]_[incr seq]]]
    file delete -force $d
    file mkdir $d
    set f [open [file join $d .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    return $d
}
# The shell command that runs ngspice (with `args`) in its run folder `dir`.
proc spice::command {dir args} {
    return "cd [list $dir] && HOME=[list $dir] OMP_NUM_THREADS=1 exec ngspice $args"
}

# Run decks (a list of deck texts), `jobs` at a time. Returns one dict of
# measurement name -> value per deck; a measurement ngspice could not make is
# absent from its dict.
proc spice::runall {decks} {
    variable jobs
    set dirs {}
    foreach d $decks {
        set dir [rundir]
        set h [open [file join $dir deck.sp] w]; puts $h $d; close $h
        lappend dirs $dir
    }
    set next 0
    set running 0
    set ::spice::done {}
    while {$next < [llength $dirs] || $running > 0} {
        while {$running < $jobs && $next < [llength $dirs]} {
            set dir [lindex $dirs $next]
            set p [open |[list sh -c [command $dir -b deck.sp] 2>@1] r]
            fconfigure $p -blocking 0
            set ::spice::out($p) ""
            fileevent $p readable [list spice::collect $p $next $dir]
            incr next; incr running
        }
        vwait ::spice::done
        incr running -1
    }
    set results {}
    set err ""
    for {set i 0} {$i < [llength $dirs]} {incr i} {
        lassign $::spice::res($i) status r
        unset ::spice::res($i)
        if {$status eq "error" && $err eq ""} { set err $r }
        lappend results $r
    }
    if {$err ne ""} { error $err }
    return $results
}
proc spice::collect {p i dir} {
    append ::spice::out($p) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    set failed [catch {close $p} err]
    set log $::spice::out($p)
    unset ::spice::out($p)
    # a failure is raised by runall once its runs ended: an error raised here,
    # in an event handler, would leave runall waiting for ever
    if {$failed && ![regexp {\n\s*\w+\s+=\s+\S} $log]} {
        set ::spice::res($i) [list error "ngspice failed in $dir: [join [lrange [split $log \n] end-8 end] \n]"]
        set ::spice::done $i
        return
    }
    if {!$failed} { file delete -force $dir }
    set r {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w]*)\s+=\s+([-+0-9.eE]+)} $line - k v]} { dict set r [string tolower $k] $v }
    }
    set ::spice::res($i) [list ok $r]
    set ::spice::done $i
}
proc spice::run {deck} { lindex [runall [list $deck]] 0 }

# Searches ask one question after another of the same circuit: each runs as a
# task (a coroutine) holding a session, one ngspice that loaded the circuit
# once and is then driven through a pipe (alter a source, tran, meas). The
# model library is parsed once per search instead of once per question. At
# most `jobs` sessions are open at a time.
namespace eval spice {
    variable open 0         ;# sessions open
    variable queue {}       ;# tasks waiting for a session
    variable tasks          ;# task -> result or error, while `parallel` runs
}

# Run scripts (each a lambda taking no arguments) as concurrent tasks; return
# their results in order. The first error is raised once all tasks ended.
proc spice::parallel {lambdas} {
    variable tasks
    variable seq
    set names {}
    foreach l $lambdas {
        set t ::spice::task[incr seq]
        lappend names $t
        set tasks($t) running
        coroutine $t spice::taskbody $t $l
    }
    while {[llength [lmap t $names {expr {$tasks($t) eq "running" ? $t : [continue]}}]]} {
        vwait ::spice::tasks
    }
    set out {}
    set err ""
    foreach t $names {
        lassign $tasks($t) status value
        unset tasks($t)
        if {$status eq "error" && $err eq ""} { set err $value }
        lappend out $value
    }
    if {$err ne ""} { error $err }
    return $out
}
proc spice::taskbody {t l} {
    set status [catch {apply $l} value]
    set ::spice::tasks($t) [list [expr {$status == 1 ? "error" : "ok"}] $value]
}

# Open a session on a circuit (deck text without analysis or .end); waits for
# a free slot.
proc spice::session {circuit} {
    variable open; variable queue; variable jobs
    while {$open >= $jobs} {
        lappend queue [info coroutine]
        yield
    }
    incr open
    set dir [rundir]
    set h [open [file join $dir circuit.sp] w]; puts $h "$circuit\n.end"; close $h
    set p [open |[list sh -c [command $dir -p] 2>@1] r+]
    fconfigure $p -blocking 0 -buffering line
    variable sess
    set sess($p) [dict create dir $dir coro "" out "" n 0]
    fileevent $p readable [list spice::sessread $p]
    ask $p "source circuit.sp"
    return $p
}

# Send commands; return the measurements they printed (name -> value).
proc spice::ask {p cmds} {
    variable sess
    set n [dict get $sess($p) n]
    dict set sess($p) n [incr n]
    dict set sess($p) out ""
    dict set sess($p) coro [info coroutine]
    puts $p "$cmds\necho @@done$n"
    set log [yield]
    if {$log eq "\0eof"} {
        error "ngspice session ended: [join [lrange [split [dict get $sess($p) out] \n] end-8 end] \n]"
    }
    set r {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w]*)\s+=\s+([-+0-9.eE]+)} $line - k v]} { dict set r [string tolower $k] $v }
    }
    return $r
}
proc spice::sessread {p} {
    variable sess
    append data [read $p]
    dict append sess($p) out $data
    set out [dict get $sess($p) out]
    set n [dict get $sess($p) n]
    set coro [dict get $sess($p) coro]
    if {[eof $p]} {
        fileevent $p readable {}
        dict set sess($p) coro ""
        if {$coro ne ""} { after 0 [list $coro "\0eof"] }
    } elseif {[regexp -line "^@@done$n\\s*\$" $out]} {
        dict set sess($p) coro ""
        if {$coro ne ""} { after 0 [list $coro $out] }
    }
}
proc spice::endsession {p} {
    variable sess; variable open; variable queue
    # ngspice that ended before it was told to quit failed, whatever its status
    set early [eof $p]
    fileevent $p readable {}
    fconfigure $p -blocking 1
    # read what ngspice prints on quitting: closing unread would end it by
    # SIGPIPE, and its exit status would not say whether the run ended well
    catch { puts $p "quit"; chan close $p write; read $p }
    if {![catch {::close $p}] && !$early} { file delete -force [dict get $sess($p) dir] }
    unset sess($p)
    incr open -1
    if {[llength $queue]} {
        set queue [lassign $queue next]
        after 0 $next
    }
}


# Write a result dict to `out` in one step, so a failed run leaves no half file.
proc spice::save {out data} {
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts $f $data; close $f
    file rename -force $out.tmp $out
}
