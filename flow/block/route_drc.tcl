# The detailed router's own DRC (drt::check_drc, what `check_drc` runs) on a
# routed database, counted by type, each type with the cells (masters) of its
# markers: the instances a marker names as its sources, else those whose
# outline holds its centre.
# Env: BLOCK_ODB, BLOCK_OUT (report file), BLOCK_ROUTE_LOG (optional: the
# detailed router's log, whose last violation count is reported beside).
# Run: openroad -exit -no_init flow/block/route_drc.tcl
# Writes "route_drc: <top> <count>", one line per violation type
# "  <type>: <count> on <master> (<n>), ..." (a marker on two cells counts for
# both; "on no cell" when it lies on none), and "route_drc: router final
# <count>" (or "none") when a log is given. The report is written whole or not
# at all.
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set top [$block getName]
set dbu [$block getDbUnitsPerMicron]
set rpt $::env(BLOCK_OUT).markers
file delete -force $rpt $::env(BLOCK_OUT)
drt::check_drc -output_file $rpt
# every placed instance's outline, in um
set boxes {}
foreach i [$block getInsts] {
    set b [$i getBBox]
    lappend boxes [list [[$i getMaster] getName] [expr {[$b xMin]/double($dbu)}] [expr {[$b yMin]/double($dbu)}] \
        [expr {[$b xMax]/double($dbu)}] [expr {[$b yMax]/double($dbu)}]]
}
# the markers: "violation type: T", "srcs: net:N inst:I ...",
# "bbox = (x1, y1) - (x2, y2) on Layer L"
set n 0; set types {}; set on {}
if {[file exists $rpt]} {
    set f [open $rpt]
    set srcs {}
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*violation type: (.*)$} $line - ty]} { set ty [string trim $ty]; incr n; dict incr types $ty; continue }
        if {[regexp {^\s*srcs: (.*)$} $line - srcs]} continue
        if {![regexp {bbox = \(\s*([-0-9.e]+),\s*([-0-9.e]+)\s*\) - \(\s*([-0-9.e]+),\s*([-0-9.e]+)\s*\)} $line - x1 y1 x2 y2]} continue
        set hit {}
        foreach s $srcs {
            if {![regexp {^inst:(.*)$} $s - name]} continue
            set i [$block findInst [string map {\\ {}} $name]]
            if {$i ne "NULL" && $i ne ""} { set m [[$i getMaster] getName]; if {$m ni $hit} { lappend hit $m } }
        }
        set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
        if {![llength $hit]} {
            foreach b $boxes {
                lassign $b m a c d e
                if {$cx >= $a && $cx <= $d && $cy >= $c && $cy <= $e && $m ni $hit} { lappend hit $m }
            }
        }
        if {![llength $hit]} { set hit {{no cell}} }
        set srcs {}
        foreach m $hit { dict set on $ty $m [expr {[dict exists $on $ty $m] ? [dict get $on $ty $m] + 1 : 1}] }
    }
    close $f
}
set out "route_drc: $top $n\n"
dict for {ty c} $types {
    set where {}
    if {[dict exists $on $ty]} { foreach m [lsort [dict keys [dict get $on $ty]]] { lappend where "$m ([dict get $on $ty $m])" } }
    append out "  $ty: $c on [expr {[llength $where] ? [join $where {, }] : {no marker box}}]\n"
}
if {[info exists ::env(BLOCK_ROUTE_LOG)] && $::env(BLOCK_ROUTE_LOG) ne ""} {
    set last none
    if {[file exists $::env(BLOCK_ROUTE_LOG)]} {
        set g [open $::env(BLOCK_ROUTE_LOG)]; set log [read $g]; close $g
        foreach {- c} [regexp -all -inline {Number of violations = (\d+)} $log] { set last $c }
    }
    append out "route_drc: router final $last\n"
}
set f [open $::env(BLOCK_OUT).tmp w]; puts -nonewline $f $out; close $f
file rename -force $::env(BLOCK_OUT).tmp $::env(BLOCK_OUT)
puts "route_drc: $top $n"
