#!/usr/bin/env tclsh
# The kit's KLayout deck (<kit>_mr.drc, FEOL + BEOL + off-grid) on a GDS.
# usage: tclsh flow/klayout_drc.tcl <gds> <topcell> <report.lyrdb>
# Prints "klayout: <top> <count>" and exits 1 when the count is not zero.
lassign $argv gds top report
source [file join [file dirname [info script]] .. tech kit.tcl]
if {[catch {kit::path libs.tech/klayout/drc/{PDK}_mr.drc} deck]} { puts stderr "klayout_drc: $deck"; exit 2 }
if {![file exists $gds]} { puts stderr "klayout_drc: no file $gds"; exit 2 }
set report [file normalize $report]
file delete -force $report
if {[catch {exec [file join [file dirname [info script]] klayout.sh] -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top \
        -rd report=$report -rd feol=1 -rd beol=1 -rd offgrid=1 2>@1} log]} {
    puts stderr "klayout_drc: klayout failed: [lindex [split $log \n] end]"; exit 2
}
if {![file exists $report]} { puts stderr "klayout_drc: no report written"; exit 2 }
set f [open $report]; set xml [read $f]; close $f
# each violation is one <item> of the report database; name the rules hit
set n [regexp -all {<item>} $xml]
puts "klayout: $top $n"
if {$n} {
    set hits {}
    foreach {- rule cell} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>\s*<cell>([^<]*)</cell>} $xml] { dict incr hits "$rule in $cell" }
    dict for {r c} $hits { puts "  $r: $c" }
    exit 1
}
