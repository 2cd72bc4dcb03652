# Test arrays for a cell: <cell>_taps (between two tapvpwrvgnd_1) and
# <cell>_array (abutted to itself and to inv_1 and dfxtp_1 on both sides, in a
# row and mirrored rows above and below sharing its rails, with taps).
# Both are checked with Magic's full DRC here and written as GDS for KLayout.
# Env: CEDAR_CELL, CEDAR_OUT. Prints "drc: <array> <count>" per array.
set cell $env(CEDAR_CELL)
set dir $env(CEDAR_OUT)
set kit sky130_fd_sc_hd
if {![file exists $dir/$cell.mag]} { puts stderr "arrays: no layout $dir/$cell.mag"; exit 2 }
# kit cells from the kit's GDS, kept as drawn (the arrays are written back
# with them unchanged)
source [file join [file dirname [info script]] .. tech kit.tcl]
if {[catch {kit::path libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds} kitgds]} { puts stderr "arrays: $kitgds"; exit 2 }
gds readonly true
gds rescale false
gds read $kitgds
addpath $dir
units internal
snap internal
set H 544   ;# row height in internal units

proc width {c} {
    load $c -silent
    set b [property FIXED_BBOX]
    expr {[lindex $b 2] - [lindex $b 0]}
}

# Place the cells of `row` left to right at height y; flip: mirror the row
# (MX, VPWR at its bottom). A trailing "!" mirrors one cell left-right.
proc place {top row y flip} {
    set x 0
    foreach c $row {
        set lr [string match *! $c]
        set c [string trimright $c !]
        set w [width $c]
        load $top -silent
        box values $x $y $x $y
        getcell $c
        if {$flip} { upsidedown }
        if {$lr} { sideways }
        # after flipping, move the instance's bounding box back onto its slot
        set b [box values]
        move by [expr {$x - [lindex $b 0]}] [expr {$y - [lindex $b 1]}]
        select clear
        incr x $w
    }
    return $x
}

proc check {top} {
    load $top -silent
    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "drc: $top $n"
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { puts [format "  %-60s %s" [string range $why 0 59] $b] }
    }
    return $n
}

set tap ${kit}__tapvpwrvgnd_1
set inv ${kit}__inv_1
set dff ${kit}__dfxtp_1

load ${cell}_taps -silent
place ${cell}_taps [list $tap $cell $tap] 0 0

# taps every few cells, as a row has them, so no diffusion is 15 um from one
set row [list $tap $inv $cell $dff $cell $tap $cell $cell $inv $tap $cell! $dff $cell! $tap]
load ${cell}_array -silent
place ${cell}_array $row 0 0
# the mirrored rows above (sharing VPWR) and below (sharing VGND) in other
# orders, so that the cell also faces kit cells and its mirror across a rail
place ${cell}_array [lreverse $row] $H 1
place ${cell}_array [concat [lrange $row 5 end] [lrange $row 1 4] $tap] -$H 1

# the GDS holds the cells as they are and nothing of Magic's own making where
# they meet (its hierarchical fix-ups): what a DEF-to-GDS merge of a block
# gives, so that KLayout judges the cells' own shapes side by side
cif *hier write disable
cif *array write disable
foreach top [list ${cell}_taps ${cell}_array] {
    check $top
    load $top -silent
    gds write $dir/$top.gds
}
quit -noprompt
