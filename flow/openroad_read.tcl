# Read a cedar cell LEF into OpenROAD beside the kit's technology LEF and report
# every warning or error OpenROAD printed while reading.
# Run: openroad -exit -no_init flow/openroad_read.tcl
# Env: CEDAR_LEF   the cell LEF to read (required)
#      CEDAR_TLEF  technology LEF (default: the kit's sky130_fd_sc_hd__nom.tlef)
#      CEDAR_RPT   report file (default: stdout only)
# The report ends with "openroad_read: <lef> <W> warnings <E> errors"; the
# script exits 1 when either count is non-zero or the macro is not in the db.
if {![info exists ::env(CEDAR_LEF)]} { puts stderr "openroad_read: set CEDAR_LEF"; exit 2 }
set lef $::env(CEDAR_LEF)
if {[info exists ::env(CEDAR_TLEF)]} {
    set tlef $::env(CEDAR_TLEF)
} else {
    source [file join [file dirname [info script]] .. tech kit.tcl]
    if {[catch {kit::path libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef} tlef]} { puts stderr "openroad_read: $tlef"; exit 2 }
}
foreach f [list $tlef $lef] {
    if {![file exists $f]} { puts stderr "openroad_read: no file $f"; exit 2 }
}
# capture everything the reads print (the logger's messages included)
set log ""
# the technology LEF is read whole (no -tech): its SITE unithd goes into a
# library of its own, where the cell's SITE statement finds it, as ORFS does
foreach {how file} [list {} $tlef -library $lef] {
    set part ""
    if {[catch { tee -variable part -quiet [list read_lef {*}$how $file] } err]} {
        append part "\n\[ERROR\] read_lef $how $file failed: $err\n"
    }
    append log $part \n
}
set warnings {}; set errors {}
foreach line [split $log \n] {
    if {[string match {*\[WARNING*} $line]} { lappend warnings $line }
    if {[string match {*\[ERROR*} $line]} { lappend errors $line }
}
# the macro and its pins must have arrived
set cell [file rootname [file tail $lef]]
set f [open $lef]; regexp -line {^\s*MACRO\s+(\S+)} [read $f] - cell; close $f
set master ""
catch { set master [[ord::get_db] findMaster $cell] }
set summary {}
if {$master eq "" || $master eq "NULL"} {
    lappend errors "\[ERROR\] macro $cell not found in the database after read_lef"
} else {
    set pins {}
    foreach m [$master getMTerms] { lappend pins [$m getName] }
    set site [$master getSite]
    set sname [expr {$site eq "NULL" || $site eq "" ? "none" : [$site getName]}]
    set summary [format "macro %s site %s size %.3f x %.3f pins %s" $cell $sname \
        [expr {[$master getWidth]/1000.0}] [expr {[$master getHeight]/1000.0}] [lsort $pins]]
}
set out {}
lappend out "# openroad_read: [file tail $tlef] + $lef"
if {$summary ne ""} { lappend out $summary }
foreach l $warnings { lappend out "warning: $l" }
foreach l $errors { lappend out "error: $l" }
lappend out "openroad_read: $lef [llength $warnings] warnings [llength $errors] errors"
set text [join $out \n]
puts $text
if {[info exists ::env(CEDAR_RPT)]} {
    set f [open $::env(CEDAR_RPT) w]; puts $f $text; close $f
}
exit [expr {[llength $warnings] + [llength $errors] > 0}]
