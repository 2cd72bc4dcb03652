#!/usr/bin/env tclsh
# Pack the library for a user: every cell's LEF, GDS, Verilog and datasheet,
# the merged Liberty of each corner and a README of the package, as
# cedar-<version>.tar.gz. Refused, naming the rows, while the list of figures
# not yet met holds a row: nothing is written then.
# usage: tclsh flow/release.tcl <version> <unmet.md> <out.tar.gz> <file>...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char goals.tcl]
set files [lassign $argv version list out]
if {[llength $argv] < 4} { puts stderr "usage: release.tcl version unmet.md out.tar.gz file..."; exit 2 }
foreach f [list $list {*}$files] { if {![file exists $f]} { puts stderr "release: no file $f"; exit 2 } }
set rows [goals::rows $list]
if {[llength $rows]} {
    # a package of an earlier state would pass for this one
    file delete -force $out
    puts stderr "release: refused: $list holds [llength $rows] figures not yet met:"
    foreach r $rows {
        lassign $r cell figure goal measured
        puts stderr "  $cell: $figure (goal $goal; measured $measured)"
    }
    exit 1
}
# where each view goes in the package
set name cedar-$version
set stage [file rootname [file rootname $out]].stage
file delete -force $stage $out
set cells {}
foreach f $files {
    switch -glob -- [file tail $f] {
        *.lef          { set d lef }
        *.gds          { set d gds }
        *.v            { set d verilog }
        *.md           { set d doc }
        cedar__*.lib   { set d lib }
        default        { puts stderr "release: no place for $f"; exit 2 }
    }
    if {$d eq "lef"} { lappend cells [file rootname [file tail $f]] }
    file mkdir $stage/$name/$d
    file copy $f $stage/$name/$d/
}
set libs [cornernames $::corners]
set readme "# cedar $version\n\nExplicit-pulsed flip-flops for SKY130, drop-in beside sky130_fd_sc_hd\n"
append readme "(unithd site, 2.72 um rows, pins on li1, met1 rails).\n\n"
append readme "| folder | what |\n|---|---|\n"
append readme "| lef/ | one LEF per cell (read after the kit's technology LEF) |\n"
append readme "| gds/ | one GDS per cell |\n| verilog/ | one model per cell, with specify |\n"
append readme "| lib/ | merged Liberty per corner: [join [lmap k $libs {string cat cedar__ $k .lib}] {, }] |\n"
append readme "| doc/ | one datasheet per cell, measured beside its kit reference |\n\n"
append readme "Cells: [join $cells {, }].\n\n"
append readme "With OpenROAD-flow-scripts (sky130hd): ADDITIONAL_LEFS = lef/*.lef,\n"
append readme "ADDITIONAL_LIBS = lib/cedar__tt_025C_1v80.lib, ADDITIONAL_GDS = gds/*.gds.\n"
set h [open $stage/$name/README.md w]; puts -nonewline $h $readme; close $h
# the same bytes for the same views: sorted, no owners, no times
file mkdir [file dirname $out]
exec tar -C $stage --sort=name --mtime=@0 --owner=0 --group=0 --numeric-owner \
    -cf - $name | gzip -n > $out.tmp
file rename -force $out.tmp $out
file delete -force $stage
puts "release: wrote $out ([llength $cells] cells, [llength $libs] corners)"
