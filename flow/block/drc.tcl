# Magic DRC (style drc(full), which holds the tap-coverage rules LU.2/LU.3 the
# KLayout deck lacks) of the merged block GDS, flattened so that every shape,
# kit cell and cedar cell alike, is checked in its real surroundings; each
# error is given to the cells (masters) whose placed outline holds its centre.
# Env: BLOCK_GDS, BLOCK_TOP. Run with flow/magic.sh.
# Prints "drc: <top> <count>", then one line per rule
# "  <rule>: <count> on <master> (<n>), ..." (an error on two cells counts for
# both; "on no cell" when it lies on none), then "drc_box: <rule>: <box>" for
# the first five boxes of each rule (um).
set top $env(BLOCK_TOP)
drc off
gds read $env(BLOCK_GDS)
load $top
# the outline of every instance of the top cell, in internal units
set outlines {}
select top cell
foreach c [cellname list children $top] {
    foreach i [cellname list instances $c] {
        if {[catch {select cell $i}]} continue
        lappend outlines [list $c {*}[box values]]
    }
}
select top cell
flatten ${top}_flat
load ${top}_flat
select top cell
drc euclidean on
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "drc: $top $n"
set s [cif scale out]
set boxes {}
foreach {why errs} [drc listall why] {
    set on {}
    foreach b $errs {
        lassign $b x1 y1 x2 y2
        set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
        set hit {}
        foreach o $outlines {
            lassign $o m a c d e
            if {$cx >= $a && $cx <= $d && $cy >= $c && $cy <= $e && $m ni $hit} { lappend hit $m }
        }
        if {![llength $hit]} { set hit {{no cell}} }
        foreach m $hit { dict incr on $m }
    }
    puts "  $why: [llength $errs] on [join [lmap m [lsort [dict keys $on]] {string cat $m " (" [dict get $on $m] ")"}] {, }]"
    foreach b [lrange $errs 0 4] { lappend boxes "drc_box: $why: [lmap v $b {format %.3f [expr {$v * $s}]}]" }
}
foreach b $boxes { puts $b }
quit -noprompt
