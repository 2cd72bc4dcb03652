# LEF of one cell from its Magic layout. Env: CEDAR_CELL, CEDAR_OUT; writes <cell>.lef there.
# `lef write` without -hide: obstructions are the cell's real li1/met1 shapes,
# so a router can still reach the li1 pins between them.
# Magic's header carries NOWIREEXTENSIONATPIN, obsolete since LEF 5.6 (OpenROAD
# warns on it), so that one line is dropped; the rest is Magic's output as is.
set cell $env(CEDAR_CELL)
set out $env(CEDAR_OUT)
if {![file exists $out/$cell.mag]} { puts stderr "lef: no layout $out/$cell.mag"; exit 2 }
addpath $out
load $cell
select top cell
cd $out
lef write $cell.lef
set f [open $cell.lef]; set text [read $f]; close $f
set keep {}
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^\s*NOWIREEXTENSIONATPIN\s} $line]} continue
    lappend keep $line
}
set f [open $cell.lef w]; puts $f [join $keep \n]; close $f
puts "lef: wrote $out/$cell.lef"
quit -noprompt
