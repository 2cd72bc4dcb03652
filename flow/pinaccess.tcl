#!/usr/bin/env tclsh
# Pin access of cedar cells on the sky130hd routing grid, read from LEF.
#
#   tclsh flow/pinaccess.tcl ?-tlef TLEF? ?-tracks make_tracks.tcl? ?-min N?
#         ?-kit KITLEF CELL,CELL,...? CEDAR.lef ...
#
# Every signal pin (USE other than POWER/GROUND) of every macro in the cedar
# LEFs must have at least N (default 2) access points. An access point is an
# mcon centred where a met1 track (y = y0 + k*py) crosses a met2 track
# (x = x0 + k*px), tracks read from the platform's make_tracks.tcl, such that
#   1. the mcon (the cut of VIA L1M1_PR in the technology LEF, 0.17 x 0.17)
#      lies fully inside the union of the pin's li1 RECTs, and
#   2. the met1 landing pad of L1M1_PR (0.29 x 0.23) or of L1M1_PR_R
#      (0.23 x 0.29) -- either orientation is enough -- neither overlaps nor
#      comes closer than the met1 spacing (0.14, SPACINGTABLE WIDTH 0) to a
#      met1 shape of another net: a met1 OBS rect or another pin's met1 port
#      (the rails VPWR/VGND included). The pin's own met1 never blocks.
# Deliberately left out (documented simplifications): li1 spacing of the
# mcon (it sits on the pin's own li1, which is already DRC clean), cut-to-cut
# spacing between two access points of one pin, and neighbouring cells.
# The 0.29 x 0.29 centred via (L1M1_PR_C) covers both pads, so it never fits
# where neither of them does, and is not tried.
#
# Prints "pinaccess: <cell> <pin> <n> points" per pin, then one verdict line;
# exits 1 naming cell and pin when a cedar pin has fewer than N points. Kit
# cells given with -kit are reported beside cedar for comparison and never
# fail the run.

proc die {msg} { puts stderr "pinaccess: $msg"; exit 2 }
proc slurp {file} {
    if {![file exists $file]} { die "no file $file" }
    set f [open $file]; set t [read $f]; close $f; return $t
}
# LEF microns to integer nanometres (the LEF grid is 0.005 um)
proc nm {v} { expr {int(round($v * 1000.0))} }

# ---- LEF reading: macros -> size, pins (use, rects per layer), obs rects
# Result: dict cell -> {size {w h} pins {NAME {use U layers {L {rects}}}} obs {L {rects}}}
proc read_lef {file {want {}}} {
    set macros {}
    set cell ""; set pin ""; set inobs 0; set layer ""
    foreach line [split [slurp $file] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        set k [lindex $w 0]
        if {$cell eq ""} {
            if {$k eq "MACRO"} {
                set cell [lindex $w 1]
                set keep [expr {![llength $want] || $cell in $want}]
                if {$keep} { dict set macros $cell [dict create size {0 0} pins {} obs {}] }
            }
            continue
        }
        if {!$keep} { if {$k eq "END" && [lindex $w 1] eq $cell} { set cell "" }; continue }
        if {$pin ne ""} {
            switch -- $k {
                USE { dict set macros $cell pins $pin use [string trimright [lindex $w 1] ";"] }
                LAYER { set layer [lindex $w 1] }
                RECT { addrect macros $cell [list pins $pin layers] $layer $w }
                POLYGON { die "$file: $cell $pin: POLYGON shapes are not supported" }
                END { if {[lindex $w 1] eq $pin} { set pin "" } }
            }
            continue
        }
        if {$inobs} {
            switch -- $k {
                LAYER { set layer [lindex $w 1] }
                RECT { addrect macros $cell obs $layer $w }
                POLYGON { die "$file: $cell OBS: POLYGON shapes are not supported" }
                END { set inobs 0 }
            }
            continue
        }
        switch -- $k {
            SIZE { dict set macros $cell size [list [nm [lindex $w 1]] [nm [lindex $w 3]]] }
            PIN {
                set pin [lindex $w 1]
                dict set macros $cell pins $pin [dict create use SIGNAL layers {}]
            }
            OBS { set inobs 1 }
            END { if {[lindex $w 1] eq $cell} { set cell "" } }
        }
    }
    return $macros
}
proc addrect {var cell path layer words} {
    upvar 1 $var macros
    set n [lsearch -regexp $words {^-?[0-9.]+$}]
    if {$n < 0} { die "bad RECT: $words" }
    lassign [lrange $words $n [expr {$n+3}]] x0 y0 x1 y1
    set r [list [nm [expr {min($x0,$x1)}]] [nm [expr {min($y0,$y1)}]] \
                [nm [expr {max($x0,$x1)}]] [nm [expr {max($y0,$y1)}]]]
    set key [list $cell {*}$path $layer]
    set old [expr {[dict exists $macros {*}$key] ? [dict get $macros {*}$key] : {}}]
    dict set macros {*}$key [linsert $old end $r]
}

# ---- geometry (integer nm, rects {x0 y0 x1 y1})
# is rect q fully covered by the union of rects?
proc covered {q rects} {
    lassign $q qx0 qy0 qx1 qy1
    set xs [list $qx0 $qx1]; set ys [list $qy0 $qy1]; set near {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {$x1 <= $qx0 || $x0 >= $qx1 || $y1 <= $qy0 || $y0 >= $qy1} continue
        lappend near $r
        foreach x [list $x0 $x1] { if {$x > $qx0 && $x < $qx1} { lappend xs $x } }
        foreach y [list $y0 $y1] { if {$y > $qy0 && $y < $qy1} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs]-1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys]-1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set in 0
            foreach r $near {
                lassign $r x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}
# Euclidean distance between two rects (0 when they touch or overlap)
proc dist {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    expr {hypot($dx, $dy)}
}
proc centred {x y hw hh} { list [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] }

# ---- technology: cut and met1 pads of the li1-met1 vias, met1 spacing
proc read_tech {file} {
    set t [slurp $file]
    set tech {}
    foreach v {L1M1_PR L1M1_PR_R} {
        if {![regexp "VIA $v DEFAULT(.*?)END $v" $t - body]} { die "$file: no VIA $v" }
        foreach l {mcon met1} {
            if {![regexp "LAYER $l ;\\s*RECT (\\S+) (\\S+) (\\S+) (\\S+) ;" $body - x0 y0 x1 y1]} {
                die "$file: VIA $v has no $l RECT"
            }
            dict set tech $v $l [list [nm [expr {($x1-$x0)/2.0}]] [nm [expr {($y1-$y0)/2.0}]]]
        }
    }
    if {![regexp {LAYER met1\M(.*?)END met1} $t - m1] ||
        ![regexp {SPACINGTABLE.*?WIDTH\s+0\s+([0-9.]+)\s} $m1 - sp]} {
        die "$file: no met1 SPACINGTABLE"
    }
    dict set tech met1space [nm $sp]
    return $tech
}
proc read_tracks {file} {
    set t [slurp $file]
    if {![regexp -line {make_tracks met1 .*-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)} $t - y0 py]} { die "$file: no met1 tracks" }
    if {![regexp -line {make_tracks met2 .*-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)} $t - x0 px]} { die "$file: no met2 tracks" }
    list [nm $x0] [nm $px] [nm $y0] [nm $py]
}

# ---- one pin: its access points, and how many were blocked
proc access {m pin tech tracks} {
    lassign [dict get $m size] w h
    lassign $tracks x0 px y0 py
    set li [expr {[dict exists $m pins $pin layers li1] ? [dict get $m pins $pin layers li1] : {}}]
    # met1 of other nets: OBS and every other pin's met1
    set others [expr {[dict exists $m obs met1] ? [dict get $m obs met1] : {}}]
    dict for {p info} [dict get $m pins] {
        if {$p ne $pin && [dict exists $info layers met1]} { lappend others {*}[dict get $info layers met1] }
    }
    lassign [dict get $tech L1M1_PR mcon] chw chh
    set sp [dict get $tech met1space]
    set points {}; set blocked {}
    for {set x $x0} {$x < $w} {incr x $px} {
        for {set y $y0} {$y < $h} {incr y $py} {
            if {![covered [centred $x $y $chw $chh] $li]} continue
            set ok 0
            foreach v {L1M1_PR L1M1_PR_R} {
                set pad [centred $x $y {*}[dict get $tech $v met1]]
                set clear 1
                foreach r $others { if {[dist $pad $r] < $sp} { set clear 0; break } }
                if {$clear} { set ok 1; break }
            }
            set at [format "(%.2f,%.2f)" [expr {$x/1000.0}] [expr {$y/1000.0}]]
            if {$ok} { lappend points $at } else { lappend blocked $at }
        }
    }
    list $points $blocked
}
proc signal_pins {m} {
    set out {}
    dict for {p info} [dict get $m pins] {
        if {[dict get $info use] ni {POWER GROUND}} { lappend out $p }
    }
    lsort $out
}

# ---- command line
set tlef ""; set tracksfile ""; set min 2; set kitlef ""; set kitcells {}; set lefs {}
source [file join [file dirname [info script]] .. tech kit.tcl]
catch {kit::path libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef} tlef
if {![file exists $tlef]} { set tlef "" }
if {[info exists env(FLOW_HOME)]} { set tracksfile $env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl }
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -tlef   { set tlef [lindex $argv [incr i]] }
        -tracks { set tracksfile [lindex $argv [incr i]] }
        -min    { set min [lindex $argv [incr i]] }
        -kit    { set kitlef [lindex $argv [incr i]]; set kitcells [split [lindex $argv [incr i]] ,] }
        default { lappend lefs $a }
    }
}
if {$tlef eq ""} { die "no technology LEF: set PDK_ROOT (and PDK) or give -tlef" }
if {$tracksfile eq ""} { die "no make_tracks.tcl: set FLOW_HOME or give -tracks" }
if {![llength $lefs]} { die "usage: pinaccess.tcl ?-tlef F? ?-tracks F? ?-min N? ?-kit LEF CELL,..? LEF..." }
set tech [read_tech $tlef]
set tracks [read_tracks $tracksfile]
lassign $tracks x0 px y0 py
puts [format "# pinaccess: mcon on met1 tracks y = %.3f + k*%.3f crossing met2 tracks x = %.3f + k*%.3f, inside the pin's li1, met1 pad clear of other nets by %.3f; at least %d per pin" \
    [expr {$y0/1000.0}] [expr {$py/1000.0}] [expr {$x0/1000.0}] [expr {$px/1000.0}] [expr {[dict get $tech met1space]/1000.0}] $min]

proc report {m cell tech tracks} {
    set res {}
    foreach pin [signal_pins $m] {
        lassign [access $m $pin $tech $tracks] points blocked
        puts "pinaccess: $cell $pin [llength $points] points"
        puts "#   at [expr {[llength $points] ? [join $points { }] : {-}}]; blocked by met1 of other nets: [expr {[llength $blocked] ? [join $blocked { }] : {-}}]"
        lappend res $pin [llength $points]
    }
    return $res
}
set fails {}
foreach lef $lefs {
    set macros [read_lef $lef]
    if {![dict size $macros]} { die "$lef: no MACRO" }
    dict for {cell m} $macros {
        foreach {pin n} [report $m $cell $tech $tracks] {
            if {$n < $min} { lappend fails "$cell $pin ($n points)" }
        }
    }
}
if {$kitlef ne ""} {
    puts "# kit cells, for comparison (they do not fail the run)"
    set want {}
    foreach c $kitcells { lappend want [expr {[string match sky130_* $c] ? $c : "sky130_fd_sc_hd__$c"}] }
    set macros [read_lef $kitlef $want]
    foreach c $want {
        if {![dict exists $macros $c]} { die "$kitlef: no MACRO $c" }
        report [dict get $macros $c] $c $tech $tracks
    }
}
if {[llength $fails]} {
    puts "pinaccess: FAIL fewer than $min access points: [join $fails {, }]"
    exit 1
}
puts "pinaccess: PASS every cedar signal pin has at least $min access points"
