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
        ext2spice -o ../$cell.lvs.spice $cell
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
        ext2spice -o ../$cell.pex.spice $cell
    }
    default { puts stderr "extract: CEDAR_MODE is lvs or pex, not '$mode'"; exit 2 }
}
puts "extract: wrote $out/$cell.$mode.spice"
quit -noprompt
