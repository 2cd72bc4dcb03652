# Planted layout fault on a copy of the routed block (OpenROAD Tcl): the first
# instance of the first cedar cell (cells/library.tcl) is moved onto the first
# kit logic cell, same origin and orientation, so two cells' layouts overlap.
# Routing DRC, Magic and KLayout must each see it on that cedar cell.
# Env: BLOCK_ODB (in), BLOCK_OUT (folder for <top>.odb and <top>.def).
# Run: openroad -exit -no_init tests/cases/block/overlap.tcl
source [file join [file dirname [file normalize [info script]]] .. .. .. cells library.tcl]
set cell [lindex [dict keys $::library] 0]
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set moved ""; set onto ""
foreach i [$block getInsts] {
    set m [[$i getMaster] getName]
    if {$moved eq "" && $m eq $cell} { set moved $i }
    if {$onto eq "" && [regexp {^sky130_fd_sc_hd__(nand|nor|xnor|xor|fa|ha|mux|a2|o2)} $m]} { set onto $i }
}
if {$moved eq "" || $onto eq ""} { puts stderr "overlap: no $cell or no kit logic cell in the block"; exit 1 }
$moved setPlacementStatus PLACED
$moved setOrient [$onto getOrient]
$moved setLocation {*}[$onto getLocation]
$moved setPlacementStatus FIRM
set top [$block getName]
file mkdir $::env(BLOCK_OUT)
write_db $::env(BLOCK_OUT)/$top.odb
write_def $::env(BLOCK_OUT)/$top.def
puts "overlap: [$moved getName] ($cell) placed onto [$onto getName] ([[$onto getMaster] getName]) at [$onto getLocation]"
