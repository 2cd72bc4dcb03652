# Liberty views, from what this run characterised (build/<cell>/, merged in
# build/lib/): the committed copies current; OpenSTA reads each merged library
# without warnings and, cell by cell, meets every check of its pair with the
# hold and removal delays the Liberty asks for inserted (flow/sta_check.tcl);
# the setup at tt negative for every cell and data edge, in the Liberty and as
# OpenSTA uses it; one arc per cell re-simulated within the limit.
source char/nldm.tcl
source tests/cases/libarcs.tcl

# ---- OpenSTA (flow/sta_check.tcl), read one cell's lines at a time
# a cell's check lines: {kind pin edge} -> what follows
proc stalines {t cell} {
    set out {}
    foreach {- kind pin edge rest} [regexp -all -inline -line "^sta: $cell (setup|hold|recovery|removal) (\\S+) (rise|fall) (.*)$" $t] {
        dict set out [list $kind $pin $edge] $rest
    }
    return $out
}
# one check: "" when it is met, else why not
proc staitem {lines cell kind pin edge} {
    set at "$cell $kind $pin $edge"
    if {![dict exists $lines [list $kind $pin $edge]]} { return "$at: not in the report" }
    set r [dict get $lines [list $kind $pin $edge]]
    if {$r eq "none"} { return "$at: no $kind check" }
    if {![regexp {^slack (\S+) (MET|VIOLATED) library time (\S+)$} $r - s v]} { return "$at: unreadable ($r)" }
    if {$v ne "MET" || $s < 0} { return "$at: slack $s $v" }
    return ""
}
# the delay inserted for a hold or removal check: "" when it is what the
# Liberty asks for or more (or the check is missing: its line says so)
proc stadelay {t cell kind pin edge} {
    set at "$cell $kind delay $pin $edge"
    if {![regexp -line "^sta: $at (.*)$" $t - r]} { return "$at: not in the report" }
    if {$r eq "asked none"} { return "" }
    if {![regexp {^asked (\S+) ns inserted (\d+) x (\S+) (\S+) ns$} $r - asked n dcell got]} { return "$at: unreadable ($r)" }
    if {$got < $asked} { return "$at: $n x $dcell inserted $got ns, less than the $asked ns asked" }
    return ""
}
# the delay judge on a made-up line: asked and inserted (ns, as printed)
proc delay_judged {asked got} {
    set w [stadelay "sta: c hold delay D rise asked $asked ns inserted 1 x k $got ns" c hold D rise]
    list [expr {$w eq ""}] [expr {$w eq "" ? "inserted $got ns for $asked ns asked: enough" : $w}]
}
proc stajudge {rpt cells kinds} {
    set t [slurp $rpt]
    set why [lmap l [regexp -all -inline -line {^(?:Warning|Error).*$} $t] {string cat "OpenSTA: $l"}]
    if {![regexp -line {^sta: done$} $t]} { lappend why "the run did not end (no 'sta: done')" }
    foreach c $cells {
        set lines [stalines $t $c]
        set info [cellinfo $c]
        foreach kind $kinds {
            set pin [expr {$kind in {setup hold} ? [dict get $info data] : [lindex [asyncpin $info] 0]}]
            foreach e [expr {$kind in {setup hold} ? {rise fall} : {rise}}] {
                lappend why [staitem $lines $c $kind $pin $e]
                if {$kind in {hold removal}} { lappend why [stadelay $t $c $kind $pin $e] }
            }
        }
    }
    set why [lmap w $why {expr {$w eq "" ? [continue] : $w}}]
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "[join $kinds {, }] met: [join $cells {, }]"}]
}
# every cell's setup and hold met, each in its own lines
proc sta_clean {rpt cells} { stajudge $rpt $cells {setup hold} }
# a cell's recovery and removal met
proc sta_async {rpt cell} { stajudge $rpt [list $cell] {recovery removal} }
# the setup OpenSTA used for each cell and data edge is negative (at the
# path's transitions)
proc sta_negative_setup {rpt cells} {
    set t [slurp $rpt]
    set why {}; set seen {}
    foreach c $cells {
        set lines [stalines $t $c]
        set d [dict get [cellinfo $c] data]
        foreach e {rise fall} {
            set r [expr {[dict exists $lines [list setup $d $e]] ? [dict get $lines [list setup $d $e]] : ""}]
            if {![regexp {library time (\S+)$} $r - s]} { lappend why "$c setup $d $e: no setup check"; continue }
            if {$s >= 0} { lappend why "$c setup $d $e: library setup time $s ns, not negative" } else { lappend seen "$c $e $s" }
        }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "setup (ns): [join $seen {, }]"}]
}

# ---- the Liberty
# The negative setup is claimed at the characterisation point: clock and data
# transitions both the first of char/nldm.tcl's (the comparison bench's),
# where the datasheet states it and char/goals.tcl judges it. It is not
# claimed at every value: with a data ramp slower than the clock's (the 1.5 ns
# column) the 50% point of D must come earlier for the ramp's tail to be
# captured, and the table is positive there, as it is for any flop.
proc lib_negative_setup {lib cells} {
    set t [slurp $lib]
    set s0 [lindex $nldm::cslews 0]
    set why {}; set seen {}
    foreach c $cells {
        set at [string first "    cell (\"$c\")" $t]
        if {$at < 0} { lappend why "$c: not in $lib"; continue }
        set end [string first "\n    cell (" $t $at+1]
        set ct [string range $t $at [expr {$end < 0 ? "end" : $end}]]
        set arcs [regexp -all -inline -indices {timing_type : "setup_(?:rising|falling)"} $ct]
        if {[llength $arcs] != 1} { lappend why "$c: [llength $arcs] setup arcs"; continue }
        set a [lindex $arcs 0 0]
        set aend [string first "timing ()" $ct $a]
        set arc [string range $ct $a [expr {$aend < 0 ? "end" : $aend}]]
        foreach e {rise fall} {
            set re [format {%s_constraint \([^)]*\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^;]*)\);} $e]
            if {![regexp $re $arc - i1 i2 vals]} {
                lappend why "$c setup $e: no ${e}_constraint table"; continue
            }
            set i [lsearch -exact -real [lmap x [split $i1 ,] {string trim $x}] $s0]
            set j [lsearch -exact -real [lmap x [split $i2 ,] {string trim $x}] $s0]
            set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] {lmap x [split [string trim $r \"] ,] {string trim $x}}]
            set v [lindex $rows $i $j]
            if {$i < 0 || $j < 0 || ![string is double -strict $v]} { lappend why "$c setup $e: no value at $s0 ns transitions"; continue }
            set v [format %.6g $v]
            if {$v >= 0} { lappend why "$c setup $e: $v ns at $s0 ns transitions, not negative" } else { lappend seen "$c $e $v" }
        }
    }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "setup at $s0 ns transitions (ns): [join $seen {, }]"}]
}
proc resim_ok {rpt} {
    set t [string trim [slurp $rpt]]
    list [string match "resim: * ok (limit *" $t] $t
}
# a number as a regular expression that matches it alone
proc renum {x} { string map {. \\. + \\+} $x }

set cells [dict keys $::library]
set ld build/damage/liberty
foreach {k - - -} $::corners {
    check "OpenSTA at $k: every cell's pair meets setup and hold, with the hold delay its Liberty asks for" 1 sta_clean build/sta/$k.rpt $cells
    foreach cell $cells {
        if {[llength [asyncpin [cellinfo $cell]]]} {
            check "OpenSTA at $k: $cell meets recovery and removal, with the removal delay its Liberty asks for" 1 sta_async build/sta/$k.rpt $cell
        }
    }
    foreach cell $cells { check "cells/$cell/${cell}__$k.lib up to date" 1 current cells/$cell/${cell}__$k.lib }
}
check "tt Liberty: setup negative for every cell and data edge at the characterisation point" 1 lib_negative_setup build/lib/cedar__tt_025C_1v80.lib $cells
check "OpenSTA at tt: setup negative for every cell and data edge" 1 sta_negative_setup build/sta/tt_025C_1v80.rpt $cells
foreach cell $cells {
    set arc "[dict get [cellinfo $cell] clock]->[dict get [cellinfo $cell] output]"
    check "$cell arc re-simulated within 10% of the tt table" 1 resim_ok build/$cell/resim_tt_025C_1v80.rpt
    # the table halved: both arcs, each about +100% (80% to 120%)
    set off {\(\+(8|9|10|11)\d\.\d\d%\)}
    fault "$cell re-simulation, the Liberty's delays halved" \
        "^resim: $cell tt_025C_1v80 MISMATCH $arc rise, $arc fall \\(limit 10%\\): $arc rise at \[^;\]*$off; $arc fall at \[^;\]*$off$" \
        resim_ok $ld/halved/${cell}_resim.rpt
}
# the re-simulation's limit, on its first cell (mk/liberty.mk)
set cell [lindex [lsort $cells] 0]
set arc "[dict get [cellinfo $cell] clock]->[dict get [cellinfo $cell] output]"
fault "$cell re-simulation, the rise table 0.1 point past the limit" \
    "^resim: $cell tt_025C_1v80 MISMATCH $arc rise \\(limit 10%\\): $arc rise at \[^;\]*\\(\[-+\]10\\.10%\\); " resim_ok $ld/rescaled/past/resim.rpt
check "$cell re-simulation, the rise table 0.1 point inside the limit" 1 resim_ok $ld/rescaled/inside/resim.rpt

# the constraint arcs removed from every cell: each cell's checks named missing
foreach cell $cells {
    set i [cellinfo $cell]
    set d [dict get $i data]
    fault "OpenSTA times $cell, constraint arcs removed" \
        "^$cell setup $d rise: no setup check; $cell setup $d fall: no setup check; $cell hold $d rise: no hold check; $cell hold $d fall: no hold check$" \
        sta_clean $ld/unconstrained/sta.rpt [list $cell]
    lassign [asyncpin $i] apin
    if {$apin ne ""} {
        fault "OpenSTA times $cell's recovery and removal, constraint arcs removed" \
            "^$cell recovery $apin rise: no recovery check; $cell removal $apin rise: no removal check$" \
            sta_async $ld/unconstrained/sta.rpt $cell
    }
}
# the inserted delay against the one asked, at the report's last digit
check "OpenSTA delay judge: inserted as much as asked" 1 delay_judged 0.200000 0.200000
fault "OpenSTA delay judge: inserted 1 fs less than asked" {^c hold delay D rise: 1 x k inserted 0\.199999 ns, less than the 0\.200000 ns asked$} delay_judged 0.200000 0.199999
# one cell's one check just past and just inside OpenSTA's limit (slack 0),
# the other cells as they are: it alone fails, naming it, the rest met
foreach {case expect} {sta_past 0 sta_inside 1} {
    dict with ::libarcs $case {}
    set d [dict get [cellinfo $cell] data]
    set name "OpenSTA per cell, $cell's $kind $edge table set for a slack of [format %g [expr {1000*$slack}]] ps"
    if {$expect} {
        check $name 1 sta_clean $ld/$case/sta.rpt $cells
    } else {
        fault $name "^$cell $kind $d $edge: slack -0\\.00\\d+ VIOLATED$" sta_clean $ld/$case/sta.rpt $cells
    }
}
# one cell's one data edge with a setup of +1 ps, 0 and -1 ps: at the
# characterisation point in the Liberty, at every value for OpenSTA
foreach {case pred file} {setup_pt_1ps lib_negative_setup cedar__tt_025C_1v80.lib setup_pt_0 lib_negative_setup cedar__tt_025C_1v80.lib
                          setup_pt_in lib_negative_setup cedar__tt_025C_1v80.lib setup_tb_1ps sta_negative_setup sta.rpt
                          setup_tb_0 sta_negative_setup sta.rpt setup_tb_in sta_negative_setup sta.rpt} {
    dict with ::libarcs $case {}
    set d [dict get [cellinfo $cell] data]
    set name "[expr {$pred eq "lib_negative_setup" ? "tt Liberty" : "OpenSTA at tt"}]: setup negative, $cell's $edge setup [expr {$at eq "point" ? "at the characterisation point" : "table"}] set to [format %g [expr {1000*$value}]] ps"
    if {$value < 0} {
        check $name 1 $pred $ld/$case/$file $cells
    } elseif {$pred eq "lib_negative_setup"} {
        fault $name "^$cell setup $edge: [renum [format %.6g $value]] ns at \[0-9.\]+ ns transitions, not negative$" $pred $ld/$case/$file $cells
    } else {
        fault $name "^$cell setup $d $edge: library setup time [renum [format %.6f $value]] ns, not negative$" $pred $ld/$case/$file $cells
    }
}
