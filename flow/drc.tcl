# Magic full DRC of a cell placed between two sky130_fd_sc_hd__tapvpwrvgnd_1
# (a lone cell shows tap faults that a row never has).
# Env: CEDAR_CELL, CEDAR_OUT (folder with <cell>.mag). Prints "drc: <cell> <count>".
set cell $env(CEDAR_CELL)
set dir $env(CEDAR_OUT)
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
addpath $dir
load $cell
set w [lindex [property FIXED_BBOX] 2]
load ${cell}_taps -silent
units internal
snap internal
box values 0 0 0 0
getcell $tap
set tw [lindex [box values] 2]
box values $tw 0 $tw 0
getcell $cell
box values [expr {$tw + $w}] 0 [expr {$tw + $w}] 0
getcell $tap
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "drc: $cell $n"
# report each fault in um relative to the cell's origin
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        puts [format "  %-60s %.3f %.3f %.3f %.3f" [string range $why 0 59] \
            [expr {($x1-$tw)*0.005}] [expr {$y1*0.005}] [expr {($x2-$tw)*0.005}] [expr {$y2*0.005}]]
    }
}
quit -noprompt
