# Paint one cell from its Magic Tcl proc and write build/<cell>/<cell>.{mag,gds}.
# Run with CEDAR_CELL and CEDAR_OUT set (flow/magic.sh passes them).
set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CEDAR_CELL); set outdir $env(CEDAR_OUT)
source $root/layout/lib.tcl
set src $root/cells/$cell/$cell.tcl
if {![file exists $src]} { puts stderr "build: no drawing $src for cell '$cell'"; exit 2 }
source $src
file mkdir $outdir
if {[catch {draw::$cell} err]} { puts stderr "build: $cell: $err\n$::errorInfo"; exit 1 }
# a planted fault for the damage suite, never in a library build
if {[info exists env(CEDAR_DAMAGE)]} {
    source $root/tests/cases/damage.tcl
    if {[catch {damage::$env(CEDAR_DAMAGE) $cell} err]} { puts stderr "build: $cell: $err"; exit 1 }
}
lay::finish $outdir
magic::gds write [file join $outdir $cell.gds]
puts "build: wrote $outdir/$cell.mag and .gds"
quit -noprompt
