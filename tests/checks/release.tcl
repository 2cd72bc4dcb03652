# `make release` (mk/unmet.mk, flow/release.tcl): refused, naming every row,
# while docs/unmet.md holds one; from a list without rows it packs every view.
# Each predicate's twin is judged on the other run and must fail.
proc release_refuses {rpt list tarball} {
    set t [slurp $rpt]
    if {![regexp -line {exit (\d+)$} $t - code]} { return [list 0 "no exit code in $rpt"] }
    set rows [goals::rows $list]
    if {![llength $rows]} { return [list [expr {$code == 0}] "$list holds no row: release exited $code"] }
    set why {}
    if {$code == 0} { lappend why "release exited 0" }
    if {![regexp {release: refused} $t]} { lappend why "no refusal said" }
    foreach r $rows {
        lassign $r cell figure
        if {[string first "$cell: $figure" $t] < 0} { lappend why "the refusal does not name $cell: $figure" }
    }
    if {[file exists $tarball]} { lappend why "$tarball was written" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "refused, naming [llength $rows] rows"}]
}
proc release_packs {rpt tarball} {
    set t [slurp $rpt]
    if {![regexp -line {exit (\d+)$} $t - code] || $code != 0} { return [list 0 "release did not succeed: [lindex [split [string trim $t] \n] 0]"] }
    if {![file exists $tarball]} { return [list 0 "no $tarball"] }
    set have [split [exec tar -tzf $tarball] \n]
    set dir [lindex [split [lindex $have 0] /] 0]
    set want [list $dir/README.md]
    foreach c [dict keys $::library] {
        foreach f [list lef/$c.lef gds/$c.gds verilog/$c.v doc/$c.md] { lappend want $dir/$f }
    }
    foreach {k - - -} $::corners { lappend want $dir/lib/cedar__$k.lib }
    set missing [lmap f $want {expr {$f in $have ? [continue] : $f}}]
    list [expr {![llength $missing]}] [expr {[llength $missing] ? "missing [join $missing {, }]" : "[llength $want] files in $tarball"}]
}
set version [string trim [slurp VERSION]]
set made build/release/cedar-$version.tar.gz
set norows build/checks/release/norows/cedar-$version.tar.gz
check "make release refuses while docs/unmet.md holds rows, naming each" 1 release_refuses build/checks/release/make.rpt docs/unmet.md $made
check "release from a list without rows packs every view" 1 release_packs build/checks/release/norows.rpt $norows
check "release refusal, judged on a run that packed though the list held a row" 0 release_refuses build/checks/release/norows.rpt tests/cases/unmet_onerow.md $norows
check "release packs every view, judged on make release's refusal" 0 release_packs build/checks/release/make.rpt $made
