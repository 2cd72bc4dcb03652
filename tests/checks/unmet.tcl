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
# measured, and goals::judge, the one source of the verdict (the datasheet's
# and the list's), calls that figure missed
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
        if {[dict get $g goal] ne $goal} { lappend why "$cell: $figure: the row's goal is '$goal', the goal '[dict get $g goal]'"; continue }
        if {[dict get $g met]} { lappend why "$cell: $figure: '$measured' meets '$goal'"; continue }
        incr n
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "$n rows, each measured and missed"}]
}
# one goal judged from made-up measurements: met?
proc goal_met {cell id m} {
    set g [goals::judge $cell $id $m]
    list [dict get $g met] "[dict get $g figure]: [dict get $g measured] (goal [dict get $g goal])"
}
# goals::figures from made-up measurements: each figure's worst edge, one
# case each way round (tests/cases/figures.tcl)
proc figures_are {figproc m want} {
    set f [$figproc $m]
    set why {}
    dict for {k v} $want {
        if {![dict exists $f $k]} { lappend why "no figure $k"; continue }
        if {[dict get $f $k] != $v} { lappend why "$k [dict get $f $k], want $v" }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "[dict size $want] figures as wanted"}]
}
check "docs/unmet.md up to date" 1 current docs/unmet.md
check "docs/unmet.md names every figure a datasheet calls missed" 1 lists_datasheet_misses docs/unmet.md
# the row tests/cases/unmet_damage.tcl drops is the list's first
lassign [lindex [goals::rows docs/unmet.md] 0] dropcell dropfig
fault "docs/unmet.md names every miss, a row dropped" "called missed but not in \\S+: (.*; )?[requote "$dropcell: $dropfig"](;|\$)" lists_datasheet_misses build/damage/unmet/drop.md
check "docs/unmet.md rows each supported by a measurement" 1 rows_supported docs/unmet.md
# the row it adds is a met figure of the first cell
fault "docs/unmet.md rows supported, a met figure added as a row" "(^|; )[lindex [dict keys $::library] 0]: \[^:\]+: '\[^'\]*' meets '" rows_supported build/damage/unmet/add.md
source tests/cases/goals.tcl
foreach {name cell id m expect} $::goal_cases {
    if {$expect} { check "goal $id, $name" 1 goal_met $cell $id $m } else { fault "goal $id, $name" "^[requote [dict get $goals::table $id figure]]: " goal_met $cell $id $m }
}
# goals::figures with every max() taken as a min() and back
proc goals::figures_swapped {m} [string map {max( min( min( max(} [info body goals::figures]]
proc figures_swapped {m} { goals::figures_swapped $m }
source tests/cases/figures.tcl
foreach {name m want} $::figure_cases {
    check "goals::figures, $name" 1 figures_are goals::figures $m $want
    # the same cases against figures with every max taken as a min and back
    fault "goals::figures with min and max swapped, $name" {^(tcq|setup|hold|sum|dmin) \S+, want } figures_are figures_swapped $m $want
}
