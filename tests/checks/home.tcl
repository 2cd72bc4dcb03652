# Nothing is read from or written to HOME (mk/ci.mk, flow/homecheck.tcl): one
# step from nothing with HOME a new empty folder touched no path under HOME,
# wrote nothing outside build/, and gives the normal run's outputs byte for
# byte (its extracted netlist and its capture report). The planted cases:
# ngspice in a folder without its own .spiceinit (it looks for HOME's, which
# the check must name), and the comparison against a normal output with one
# sample changed (the check must name that line alone).
proc home_untouched {rpt} {
    set t [slurp $rpt]
    if {![regexp -line {^home: (\S+) exit (\S+)$} $t - mode code]} { return [list 0 "no verdict in $rpt"] }
    set why {}
    if {$code ne "0"} { lappend why "the $mode run exited $code" }
    foreach {- p} [regexp -all -inline -line {^(?:touched|left): (.*)$} $t] { lappend why "HOME: $p" }
    foreach {- p} [regexp -all -inline -line {^stray: (.*)$} $t] { lappend why "written outside build/: $p" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "HOME untouched, nothing written outside build/"}]
}
# the same bytes; else the lines that differ, the first of them quoted
proc same_file {a b} {
    set x [slurp $a]; set y [slurp $b]
    if {$x eq $y} { return [list 1 "$a equals $b"] }
    set xs [split $x \n]; set ys [split $y \n]
    set diff {}
    for {set i 0} {$i < max([llength $xs], [llength $ys])} {incr i} {
        if {[lindex $xs $i] ne [lindex $ys $i]} { lappend diff $i }
    }
    set i [lindex $diff 0]
    list 0 [format "%s differs from %s at %d line%s: line %d: '%s' against '%s'" $a $b [llength $diff] \
        [expr {[llength $diff] == 1 ? "" : "s"}] [expr {$i+1}] [string range [lindex $xs $i] 0 80] [string range [lindex $ys $i] 0 80]]
}
# a file of the step's tree, made with its report (which this run must have built)
proc step_same {rpt a b} { built $rpt; same_file $a $b }
set cell [lindex [dict keys $::library] 0]
set r build/$cell/capture_tt_025C_1v80.rpt
check "one step with HOME empty: HOME untouched, nothing written outside build/" 1 home_untouched build/checks/home/step/report
fault "HOME untouched, ngspice without its own .spiceinit" {HOME: /\S+/home/\.spiceinit(;|$)} home_untouched build/checks/home/bare/report
foreach f [list build/$cell/$cell.pex.spice $r] {
    check "one step with HOME empty: [file tail $f] equals the normal run's" 1 step_same build/checks/home/step/report build/checks/home/step/tree/$f $f
}
fault "the capture report with HOME empty, against one with a sample changed" {at 1 line: line \d+: 'ngspice } step_same build/checks/home/step/report build/checks/home/step/tree/$r build/damage/home/capture.rpt
