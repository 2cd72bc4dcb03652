# LEF of one cell from its Magic layout. Env: CEDAR_CELL, CEDAR_OUT; writes <cell>.lef there.
set cell $env(CEDAR_CELL)
set out $env(CEDAR_OUT)
if {![file exists $out/$cell.mag]} { puts stderr "lef: no layout $out/$cell.mag"; exit 2 }
addpath $out
load $cell
select top cell
cd $out
lef write $cell.lef
puts "lef: wrote $out/$cell.lef"
quit -noprompt
