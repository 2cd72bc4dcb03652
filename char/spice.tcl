# ngspice driver: write decks, run them (several at once), read .meas results.
# Decks run in a work folder holding the .spiceinit the sky130 models want.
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

proc spice::workdir {} {
    set d [expr {[info exists ::env(CEDAR_SIMDIR)] ? $::env(CEDAR_SIMDIR) : "build/sim"}]
    file mkdir $d
    set init [file join $d .spiceinit]
    if {![file exists $init]} {
        set f [open $init w]
        puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $f
    }
    return [file normalize $d]
}

# Run decks (a list of deck texts), `jobs` at a time. Returns one dict of
# measurement name -> value per deck; a measurement ngspice could not make is
# absent from its dict.
proc spice::runall {decks} {
    variable jobs
    variable seq
    set dir [workdir]
    set files {}
    foreach d $decks {
        set f [file join $dir "deck[pid]_[incr seq].sp"]
        set h [open $f w]; puts $h $d; close $h
        lappend files $f
    }
    set results [lrepeat [llength $files] {}]
    set next 0
    set running 0
    set ::spice::done {}
    while {$next < [llength $files] || $running > 0} {
        while {$running < $jobs && $next < [llength $files]} {
            set f [lindex $files $next]
            set cmd "cd [list $dir] && OMP_NUM_THREADS=1 exec ngspice -b [list [file tail $f]]"
            set p [open |[list sh -c $cmd 2>@1] r]
            fconfigure $p -blocking 0
            set ::spice::out($p) ""
            fileevent $p readable [list spice::collect $p $next]
            incr next; incr running
        }
        vwait ::spice::done
        incr running -1
    }
    foreach f $files { file delete $f }
    set i 0
    foreach f $files {
        lset results $i $::spice::res($i)
        unset ::spice::res($i)
        incr i
    }
    return $results
}
proc spice::collect {p i} {
    append ::spice::out($p) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    set failed [catch {close $p} err]
    set log $::spice::out($p)
    unset ::spice::out($p)
    if {$failed && ![regexp {\n\s*\w+\s+=\s+\S} $log]} {
        error "ngspice failed: [join [lrange [split $log \n] end-8 end] \n]"
    }
    set r {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w]*)\s+=\s+([-+0-9.eE]+)} $line - k v]} { dict set r [string tolower $k] $v }
    }
    set ::spice::res($i) $r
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
    variable open; variable queue; variable jobs; variable seq
    while {$open >= $jobs} {
        lappend queue [info coroutine]
        yield
    }
    incr open
    set dir [workdir]
    set f [file join $dir "circ[pid]_[incr seq].sp"]
    set h [open $f w]; puts $h "$circuit\n.end"; close $h
    set cmd "cd [list $dir] && OMP_NUM_THREADS=1 exec ngspice -p"
    set p [open |[list sh -c $cmd 2>@1] r+]
    fconfigure $p -blocking 0 -buffering line
    variable sess
    set sess($p) [dict create file $f coro "" out "" n 0]
    fileevent $p readable [list spice::sessread $p]
    ask $p "source [file tail $f]"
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
    catch { puts $p "quit"; flush $p }
    fconfigure $p -blocking 1
    catch {::close $p}
    file delete [dict get $sess($p) file]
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
