# Read reference cells of sky130_fd_sc_hd from the kit's GDS (never its .mag
# or netlists) into build/, for extraction beside cedar's own cells.
# Env: CEDAR_KIT_CELLS (names without the library prefix), CEDAR_OUT.
set out $env(CEDAR_OUT)
source [file join [file dirname [info script]] .. tech kit.tcl]
if {[catch {kit::path libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds} gds]} { puts stderr "kit: $gds"; exit 2 }
file mkdir $out
cd $out
gds readonly true
gds read $gds
foreach c $env(CEDAR_KIT_CELLS) {
    set name sky130_fd_sc_hd__$c
    if {[lsearch -exact [cellname list allcells] $name] < 0} { puts stderr "kit: no cell $name in the kit"; exit 2 }
    load $name
    save $name
    puts "kit: wrote $out/$name.mag"
}
quit -noprompt
