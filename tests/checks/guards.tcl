# make on bad input stops at once with a clear message and writes nothing
# (mk/guards.mk): the message names the missing kit (and where it was looked
# for) or the unknown cell (and the cells there are). Each planted case ran a
# Makefile without that guard (tests/cases/unguard.tcl): without the kit's,
# make goes on and writes in build/ (the check must name what); without the
# cell's, make's later stop does not name the cells there are (the check must
# name the first).
proc stops_clearly {rpt case} {
    set t [slurp $rpt]
    if {![regexp -line "^guards: $case exit (\\S+) \\((.*)\\)$" $t - code cmd]} { return [list 0 "no verdict for $case in $rpt"] }
    set said [join [regexp -all -inline -line {^said: .*$} $t] \n]
    set written [lmap {- f} [regexp -all -inline -line {^written: (.*)$} $t] {set f}]
    set why {}
    if {![string is integer -strict $code] || $code == 0} { lappend why "make exited $code" }
    if {[llength $written]} { lappend why "wrote [join $written {, }]" }
    switch $case {
        nokit     { set names {nokit PDK} }
        emptyroot { regexp {PDK_ROOT=(\S+)} $cmd - root; set names [list sky130A PDK_ROOT=$root] }
        nocell    { set names [list cedar_nocell {*}[dict keys $::library]] }
    }
    set unnamed [lmap n $names {expr {[string first $n $said] < 0 ? $n : [continue]}}]
    if {[llength $unnamed]} { lappend why "the message does not name [join $unnamed {, }]" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "stopped: [lindex [split $said \n] 0]"}]
}
set first [lindex [dict keys $::library] 0]
foreach {case what term} [list \
    nokit "make lvs with PDK=nokit" {^wrote build/} \
    emptyroot "make lvs with PDK_ROOT an empty folder" {^wrote build/} \
    nocell "make lvs with CELL=cedar_nocell" "^the message does not name ${first}(,|\$)"] {
    check "$what stops at once, naming it, nothing written" 1 stops_clearly build/guards/$case/report $case
    fault "$what, its guard removed from the Makefile" $term stops_clearly build/damage/guards/$case/report $case
}
