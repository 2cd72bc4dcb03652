# The detailed router's own DRC (drt::check_drc, what `check_drc` runs) on a
# routed database, counted by type.
# Env: BLOCK_ODB, BLOCK_OUT (report file), BLOCK_ROUTE_LOG (optional: the
# detailed router's log, whose last violation count is reported beside).
# Run: openroad -exit -no_init flow/block/route_drc.tcl
# Writes "route_drc: <top> <count>", one line per violation type and
# "route_drc: router final <count>" (or "none") when a log is given.
read_db $::env(BLOCK_ODB)
set top [[ord::get_db_block] getName]
set rpt $::env(BLOCK_OUT).markers
file delete -force $rpt
drt::check_drc -output_file $rpt
set n 0; set types {}
if {[file exists $rpt]} {
    set f [open $rpt]
    while {[gets $f line] >= 0} {
        if {[regexp {^violation type: (.*)$} $line - ty]} { incr n; dict incr types [string trim $ty] }
    }
    close $f
}
set f [open $::env(BLOCK_OUT) w]
puts $f "route_drc: $top $n"
dict for {ty c} $types { puts $f "  $ty: $c" }
if {[info exists ::env(BLOCK_ROUTE_LOG)] && $::env(BLOCK_ROUTE_LOG) ne ""} {
    set last none
    if {[file exists $::env(BLOCK_ROUTE_LOG)]} {
        set g [open $::env(BLOCK_ROUTE_LOG)]; set log [read $g]; close $g
        foreach {- c} [regexp -all -inline {Number of violations = (\d+)} $log] { set last $c }
    }
    puts $f "route_drc: router final $last"
}
close $f
puts "route_drc: $top $n"
