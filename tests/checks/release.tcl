# `make release` (mk/unmet.mk, flow/release.tcl): refused, naming every row,
# while docs/unmet.md holds one; from a list without rows it packs every view.
# flow/release.tcl also runs on lists of tests/cases: one row (refused, naming
# it) and none (packs). The planted cases: the packing run judged as a
# refusal (no refusal said), the one-row refusal judged against a list of two
# rows (the second not named, alone), the refusal judged as a package, and a
# package made without the first cell's LEF (that view missing, alone).
proc release_refuses {rpt list tarball} {
    set t [slurp $rpt]
    if {![regexp -line {^release: (?:make )?exit (\d+)$} $t - code]} { return [list 0 "no exit code in $rpt"] }
    set rows [goals::rows $list]
    if {![llength $rows]} { return [list [expr {$code == 0}] "$list holds no row: release exited $code"] }
    set why {}
    if {$code == 0} { lappend why "release exited 0" }
    if {![regexp -line {^release: refused: } $t]} { lappend why "no refusal said" }
    foreach r $rows {
        lassign $r cell figure
        if {![regexp -line "^\\s+[regsub -all {\W} "$cell: $figure" {\\&}] \\(goal " $t]} { lappend why "the refusal does not name $cell: $figure" }
    }
    if {[file exists $tarball]} { lappend why "$tarball was written" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "refused, naming [llength $rows] rows"}]
}
# the package holds every cell's LEF, GDS, Verilog and datasheet, each corner's
# merged Liberty and a README; each one missing is named
proc release_packs {rpt tarball} {
    set t [slurp $rpt]
    if {![regexp -line {^release: (?:make )?exit (\d+)$} $t - code] || $code != 0} { return [list 0 "release did not succeed: [lindex [split [string trim $t] \n] 0]"] }
    set have [split [exec tar -tzf [built $tarball]] \n]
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
set first [lindex [dict keys $::library] 0]
set made build/release/cedar-$version.tar.gz
set r build/checks/release
set norows $r/norows/cedar-$version.tar.gz
check "make release refuses while docs/unmet.md holds rows, naming each" 1 release_refuses $r/make.rpt docs/unmet.md $made
check "release from a list without rows packs every view" 1 release_packs $r/norows.rpt $norows
check "release from a list of one row refuses, naming it" 1 release_refuses $r/onerow.rpt tests/cases/unmet_onerow.md $r/onerow/cedar-$version.tar.gz
fault "release refusal, judged on a run that packed though the list held a row" {^release exited 0; no refusal said; } \
    release_refuses $r/norows.rpt tests/cases/unmet_onerow.md $norows
fault "release refusal of one row, judged against a list of two" {^the refusal does not name cedar_pdffn_1: area$} \
    release_refuses $r/onerow.rpt tests/cases/unmet_tworows.md $r/onerow/cedar-$version.tar.gz
fault "release packs every view, judged on a refusal" {^release did not succeed: release: refused: } release_packs $r/onerow.rpt $r/onerow/cedar-$version.tar.gz
fault "release packs every view, $first's LEF left out" "^missing cedar-\[^/\]+/lef/$first\\.lef$" \
    release_packs build/damage/release/noview.rpt build/damage/release/noview/cedar-$version.tar.gz
