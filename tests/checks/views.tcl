# LEF view: committed and current, well-formed for placement on unithd, and
# read by OpenROAD beside the kit's technology LEF without a warning.
# Sourced by tests/run.tcl (check, fault, slurp, current come from there).
# The planted cases, one per cell: the SITE renamed to one no technology LEF
# defines (tests/cases/lef_damage.tcl), and the data pin's li1 moved off the
# layout's shapes, the other pins intact.

# what a placer and router need from the cell's LEF
proc lef_sane {lef cell} {
    set t [slurp $lef]
    set bad {}
    if {![regexp "MACRO $cell\\M(.*?)\\nEND $cell\\M" $t - m]} { return [list 0 "no MACRO $cell in $lef"] }
    if {![regexp -line {^\s*CLASS CORE ;} $m]} { lappend bad "no CLASS CORE" }
    set sites [lmap {- s} [regexp -all -inline -line {^\s*SITE\s+(\S+)\s*;} $m] {set s}]
    if {$sites ne "unithd"} { lappend bad "SITE [expr {[llength $sites] ? [join $sites {, }] : {none}}], not unithd" }
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $m - w h]} {
        lappend bad "no SIZE"
    } else {
        set n [expr {$w / 0.46}]
        if {abs($n - round($n)) > 1e-6} { lappend bad "width $w is not a whole number of 0.46 um sites" }
        if {abs($h - 2.72) > 1e-6} { lappend bad "height $h is not 2.72" }
    }
    set pins [regexp -all -inline -line {^\s*PIN\s+\S+} $m]
    if {![llength $pins]} { lappend bad "no pins" }
    foreach p $pins {
        set p [lindex $p 1]
        if {![regexp "\\n\\s*PIN $p\\s*\\n(.*?)\\n\\s*END $p\\s*\\n" $m - body]} { lappend bad "pin $p not closed"; continue }
        if {![regexp -line {^\s*DIRECTION\s+(INPUT|OUTPUT|INOUT)} $body]} { lappend bad "$p has no DIRECTION" }
        if {![regexp -line {^\s*USE\s+(\S+)} $body - use]} { lappend bad "$p has no USE"; set use "" }
        set ports [regexp -all -line {^\s*PORT\s*$} $body]
        if {$ports != 1} { lappend bad "$p has $ports PORTs" }
        if {$p in {VPWR VGND} && ![regexp {LAYER met1 ;} $body]} { lappend bad "$p has no met1" }
        if {$p in {VPWR VGND} && $use ni {POWER GROUND}} { lappend bad "$p is USE $use" }
    }
    foreach p {VPWR VGND} { if {"PIN $p" ni [lmap x $pins {string trim $x}]} { lappend bad "no pin $p" } }
    list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "CLASS CORE, SITE unithd, $w x $h, [llength $pins] pins"}]
}
# OpenROAD's read of the LEF: zero warnings and zero errors, each one named
proc openroad_clean {rpt} {
    set t [slurp $rpt]
    if {![regexp -line {^openroad_read: \S+ (\d+) warnings (\d+) errors} $t line w e]} {
        return [list 0 "no verdict line in $rpt"]
    }
    set said [regexp -all -inline -line {^(?:warning|error): .*$} $t]
    if {[llength $said] != $w + $e} { return [list 0 "$line, but [llength $said] listed"] }
    list [expr {$w == 0 && $e == 0}] [join [list $line {*}$said] "; "]
}

foreach cell [dict keys $::library] {
    set lef cells/$cell/$cell.lef
    check "$lef up to date" 1 current $lef
    check "$cell lef well-formed for unithd" 1 lef_sane $lef $cell
    fault "$cell lef well-formed, site renamed" {^SITE cedar_no_such_site, not unithd$} lef_sane build/damage/lef_site/$cell/$cell.lef $cell
    check "$cell lef read by openroad without warnings" 1 openroad_clean build/$cell/openroad_read.rpt
    fault "$cell lef read by openroad, site renamed" {; (warning|error): .*\mcedar_no_such_site\M} openroad_clean build/damage/lef_site/$cell/openroad_read.rpt
}

# LEF pins lie on the layout's pin shapes and labels (flow/lefcheck.tcl): the
# reason names every pin at fault
proc lefcheck_ok {rpt cell} {
    set t [string trim [slurp $rpt]]
    if {[regexp -line "^lefcheck: $cell ok \\((\\d+) signal pins\\)$" $t line n] && $n > 0} { return [list 1 $line] }
    set faults [lmap {- f} [regexp -all -inline -line "^lefcheck: $cell FAULT: (.*)$" $t] {set f}]
    if {![llength $faults]} { return [list 0 "no verdict for $cell in $rpt: [lindex [split $t \n] 0]"] }
    set pins [lsort -unique [lmap f $faults {expr {[regexp {^(\S+): } $f - p] ? $p : "(cell)"}}]]
    list 0 "$cell pins at fault: [join $pins {, }] ([join $faults {; }])"
}
foreach cell [dict keys $::library] {
    set data [lindex [dict get [cellinfo $cell] data] 0]
    check "$cell lef pins on the layout's shapes" 1 lefcheck_ok build/$cell/lefcheck.rpt $cell
    fault "$cell lef pins on the layout's shapes, data pin moved" "^$cell pins at fault: $data \\($data: LEF li1 rectangle \[-0-9. \]+ is off the layout's li1 shapes" \
        lefcheck_ok build/damage/lef_move/$cell/lefcheck.rpt $cell
}
