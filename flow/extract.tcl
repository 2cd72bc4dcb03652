# Magic extraction of one cell. Env: CEDAR_CELL, CEDAR_OUT, CEDAR_MODE.
#   lvs: devices and connectivity only  -> <cell>.lvs.spice
#   pex: with parasitic R and C         -> <cell>.pex.spice
# CEDAR_LAYOUT overrides the .mag folder (for the kit's reference cells).
set cell $env(CEDAR_CELL)
set out $env(CEDAR_OUT)
set mode $env(CEDAR_MODE)
set src [expr {[info exists env(CEDAR_LAYOUT)] ? $env(CEDAR_LAYOUT) : $out}]
if {![file exists $src/$cell.mag]} { puts stderr "extract: no layout $src/$cell.mag"; exit 2 }
addpath $src
load $cell
file mkdir $out/ext_$mode
cd $out/ext_$mode
select top cell
extract path .
switch -- $mode {
    lvs {
        extract no all
        extract do local
        extract all
        ext2spice lvs
        ext2spice -o ../$cell.lvs.spice.new $cell
    }
    pex {
        extract do local
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o ../$cell.pex.spice.new $cell
    }
    default { puts stderr "extract: CEDAR_MODE is lvs or pex, not '$mode'"; exit 2 }
}
cd ..
set new $cell.$mode.spice.new
set old $cell.$mode.spice
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# ext2spice writes parasitic R and C in hash order, with their two nodes either
# way round and the last printed digit varying (float sums in pointer-hash
# order), all from run to run; the simulator's last digits follow. Put each
# element's nodes in order, keep R to four digits and C to 1 aF (dropping those
# below), sort and number them, so the same layout gives the same netlist here
# and on another host.
set lines [split [string trimright [slurp $new] \n] \n]
set sorted {}; set rc {R {} C {}}
foreach l $lines {
    set k [string index $l 0]
    if {$k in {R C} && [regexp {^[RC]\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-zA-Z]*)$} $l - a b val unit]} {
        set nodes "[join [lsort [list $a $b]]] "
        if {$k eq "R"} {
            dict lappend rc R "$nodes[format %.4g $val]$unit"
        } elseif {$unit eq "f" && [set v [format %.3f $val]] != 0} {
            dict lappend rc C "$nodes${v}f"
        } elseif {$unit ne "f" && $val != 0} {
            error "extract: capacitance without fF unit: $l"
        }
        continue
    }
    if {[string match -nocase .ends* $l]} {
        foreach k {R C} {
            set i 0
            foreach rest [lsort [dict get $rc $k]] { lappend sorted "$k$i $rest"; incr i }
            dict set rc $k {}
        }
    }
    lappend sorted $l
}
set f [open $new w]; puts $f [join $sorted \n]; close $f

# the new netlist replaces the old one even when it is the same, so that make
# sees it made now (tests/run.tcl asks make what this run did not build)
set same [expr {[file exists $old] && [slurp $old] eq [slurp $new]}]
file rename -force $new $old
puts "extract: wrote $out/$old[expr {$same ? " (unchanged)" : ""}]"
quit -noprompt
