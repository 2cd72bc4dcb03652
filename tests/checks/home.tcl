# Nothing is read from or written to HOME (mk/ci.mk, flow/homecheck.tcl): one
# step from nothing with HOME a new empty folder touched no path under HOME,
# wrote nothing outside build/, and gives the normal run's outputs byte for
# byte (its extracted netlist and its capture report). The twins:
# ngspice in a folder without its own .spiceinit (it looks in HOME), and the
# comparison against a normal output with one sample changed.
proc home_untouched {rpt} {
    set t [slurp $rpt]
    if {![regexp -line {^home: (\S+) exit (\S+)$} $t - mode code]} { return [list 0 "no verdict in $rpt"] }
    set why {}
    if {$code ne "0"} { lappend why "the $mode run exited $code" }
    foreach {- p} [regexp -all -inline -line {^(?:touched|left): (.*)$} $t] { lappend why "HOME: $p" }
    foreach {- p} [regexp -all -inline -line {^stray: (.*)$} $t] { lappend why "written outside build/: $p" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "HOME untouched, nothing written outside build/"}]
}
proc same_file {a b} {
    set x [slurp $a]; set y [slurp $b]
    list [expr {$x eq $y}] "$a [expr {$x eq $y ? "equals" : "differs from"}] $b"
}
set cell [lindex [dict keys $::library] 0]
set r build/$cell/capture_tt_025C_1v80.rpt
check "one step with HOME empty: HOME untouched, nothing written outside build/" 1 home_untouched build/checks/home/step/report
check "HOME untouched, ngspice without its own .spiceinit" 0 home_untouched build/checks/home/bare/report
foreach f [list build/$cell/$cell.pex.spice $r] {
    check "one step with HOME empty: [file tail $f] equals the normal run's" 1 same_file build/checks/home/step/tree/$f $f
}
check "the capture report with HOME empty, against one with a sample changed" 0 same_file build/checks/home/step/tree/$r build/damage/home/capture.rpt
