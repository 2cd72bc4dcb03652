# A step made to fail turns the run red (mk/redrun.mk, flow/redrun.tcl): in a
# scratch copy, each of a view generator, the characteriser at one corner and
# the extraction made to fail; the checks that read what it makes fail there
# because that run did not build it, and the run ends red; in the control (the
# same copy, the script intact) the same checks pass.
proc redrun_red {rpt} {
    set t [slurp $rpt]
    set why {}
    set judged [regexp -all -inline -line {^(?:PASS|FAIL) .*$} $t]
    if {![llength $judged]} { return [list 0 "no check judged in $rpt"] }
    foreach l $judged {
        if {![regexp {^FAIL .*: .* was not built by this run} $l]} { lappend why "not failed for want of its file: $l" }
    }
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $t - p f] || $f == 0} { lappend why "the run did not end red" }
    if {![regexp -line {^run: exit 1$} $t]} { lappend why "run.tcl did not exit 1" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "[llength $judged] checks failed, their files not built, the run red"}]
}
proc redrun_green {rpt} {
    set t [slurp $rpt]
    set judged [regexp -all -inline -line {^(?:PASS|FAIL) .*$} $t]
    if {![llength $judged]} { return [list 0 "no check judged in $rpt"] }
    set bad [lsearch -all -inline -regexp $judged {^FAIL }]
    if {![regexp -line {^(\d+) passed, 0 failed$} $t]} { lappend bad "the run did not end green" }
    list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "[llength $judged] checks pass"}]
}
foreach {c what} {view "a view generator (views/verilog.tcl)" char "the characteriser at ss_100C_1v60 (char/nldm.tcl)" extract "the extraction with R and C (flow/extract.tcl)"} {
    check "$what made to fail turns the run red" 1 redrun_red build/redrun/$c/sabotaged/report
    check "$what intact: the same checks pass (control)" 1 redrun_green build/redrun/$c/control/report
}
