# ngspice driver: write decks, run them (several at once), read .meas results.
# Decks run in a work folder holding the .spiceinit the sky130 models want.
source [file join [file dirname [info script]] corners.tcl]

namespace eval spice {
    variable jobs [expr {[info exists ::env(CEDAR_JOBS)] ? $::env(CEDAR_JOBS) : 2}]
    variable seq 0
}

proc spice::models {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: point it at the directory holding sky130A" }
    set f $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    if {![file exists $f]} { error "no ngspice models at $f" }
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
    append out ".param vdd=[dict get $c vdd]\n"
    append out "Vvdd vdd 0 [dict get $c vdd]\n"
    return $out
}

# A PWL source from {t v t v ...} (seconds, volts).
proc spice::pwl {name node points} {
    set s "V$name $node 0 PWL("
    foreach {t v} $points { append s [format "%.6e %.6g " $t $v] }
    return "[string trimright $s])"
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

# Write a result dict to `out` in one step, so a failed run leaves no half file.
proc spice::save {out data} {
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts $f $data; close $f
    file rename -force $out.tmp $out
}
