# The one list of figures not yet met (docs/unmet.md, char/goals.tcl): current;
# naming every figure a datasheet calls missed; each row supported by the
# measurement, which misses the goal the row states; each kind of goal judged
# right just inside and just past its limit. The twins: the list with a row
# dropped, and with a row added for a figure that is met.

# the figures a datasheet's Targets call missed
proc datasheet_misses {md} {
    lmap {- f} [regexp -all -inline -line {^- (.*?): .*: \*\*missed\*\*} [slurp $md]] {set f}
}
proc lists_datasheet_misses {list} {
    set have [lmap r [goals::rows $list] {join [lrange $r 0 1] |}]
    set why {}
    foreach cell [dict keys $::library] {
        foreach f [datasheet_misses cells/$cell/$cell.md] {
            if {"$cell|$f" ni $have} { lappend why "$cell: $f" }
        }
    }
    # the README marks a figure missed only beside the list
    foreach line [split [slurp README.md] \n] {
        if {[regexp {\(missed\)|\*\*missed\*\*} $line] && ![string match *docs/unmet.md* $line]} { lappend why "README: $line" }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? "called missed but not in $list: [join $why {; }]" : "[llength $have] rows"}]
}
# a row is supported when the measurement gives today what the row says it
# measured, and that figure misses the goal the row states
proc row_misses {goal measured} {
    if {[regexp {^<= ([0-9.]+) x} $goal - lim] && [regexp {^([0-9.]+) x} $measured - v]} { return [expr {$v > $lim}] }
    if {[regexp {^< 0 } $goal] && [regexp {^(-?[0-9.]+) } $measured - v]} { return [expr {$v >= 0}] }
    if {[regexp {^>= ([0-9.]+) fF} $goal - lim] && [regexp {^([0-9.]+) fF} $measured - v]} { return [expr {$v < $lim}] }
    if {[regexp {^>= ([-+0-9.]+)% } $goal - lim] && [regexp {^([-+0-9.]+)% } $measured - v]} { return [expr {$v < $lim}] }
    if {[regexp {captured after extraction$} $goal]} { return [string match "not captured*" $measured] }
    error "no reading of goal '$goal' against '$measured'"
}
proc rows_supported {list} {
    set why {}
    set n 0
    set evaluated {}
    foreach r [goals::rows $list] {
        lassign $r cell figure goal measured
        if {![dict exists $evaluated $cell]} { dict set evaluated $cell [list [catch {goals::evaluate $cell} gs] $gs] }
        lassign [dict get $evaluated $cell] failed gs
        if {$failed} { lappend why "$cell: $gs"; continue }
        set g [lindex [lmap x $gs {expr {[dict get $x figure] eq $figure ? $x : [continue]}}] 0]
        if {$g eq ""} { lappend why "$cell: no goal '$figure'"; continue }
        if {[dict get $g measured] ne $measured} { lappend why "$cell: $figure: the row says '$measured', measured '[dict get $g measured]'"; continue }
        if {[catch {row_misses $goal $measured} miss] || !$miss} { lappend why "$cell: $figure: '$measured' does not miss '$goal'[expr {$miss in {0 1} ? "" : " ($miss)"}]"; continue }
        incr n
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "$n rows, each measured and missed"}]
}
# one goal judged from made-up measurements: met?
proc goal_met {cell id m} {
    set g [goals::judge $cell $id $m]
    list [dict get $g met] "[dict get $g figure]: [dict get $g measured] (goal [dict get $g goal])"
}
check "docs/unmet.md up to date" 1 current docs/unmet.md
check "docs/unmet.md names every figure a datasheet calls missed" 1 lists_datasheet_misses docs/unmet.md
check "docs/unmet.md names every miss, a row dropped" 0 lists_datasheet_misses build/damage/unmet/drop.md
check "docs/unmet.md rows each supported by a measurement" 1 rows_supported docs/unmet.md
check "docs/unmet.md rows supported, a met figure added as a row" 0 rows_supported build/damage/unmet/add.md
source tests/cases/goals.tcl
foreach {name cell id m expect} $::goal_cases {
    check "goal $id, $name" $expect goal_met $cell $id $m
}
