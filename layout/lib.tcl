# cedar layout library: the shared geometry every cedar cell is painted from.
# Coordinates are um from the cell's lower-left corner; Magic works in 0.005 um
# internal units, so everything is rounded to the manufacturing grid here, once.
source [file join [file dirname [info script]] .. tech rules.tcl]

namespace eval lay {
    namespace path ::rules
    variable cell ""
    variable width 0
}

proc lay::iu {x} {
    set g $::rules::grid
    set n [expr {round($x / $g)}]
    if {abs($n * $g - $x) > 1e-6} { error "lay: $x um is off the $g um grid" }
    return $n
}

proc lay::setbox {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "lay: empty box $x1 $y1 $x2 $y2" }
    magic::box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

proc lay::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A new cell of `sites` unithd sites: abutment box, met1 and li1 rails with
# mcons on the track columns, nwell and pwell, and the power/bulk ports.
proc lay::frame {name sites} {
    variable cell $name
    variable width [expr {$sites * $::rules::site_w}]
    set w $width
    set h $::rules::row_h
    # standard-cell device types (scnfet, scpfethvt, scpfet) are locked by default
    foreach t {scnfet scpfet scpfethvt} { magic::tech unlock $t }
    magic::units internal
    magic::snap internal
    magic::cellname rename (UNNAMED) $name
    magic::load $name
    magic::property FIXED_BBOX "0 0 [iu $w] [iu $h]"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
    # mask hints, layer -> rectangles {x1 y1 x2 y2 ...} in um: implants and
    # HVTP span the cell's width, as hd cells draw them, so that they merge
    # with the neighbours' on every side
    variable hints {}
    foreach {layer ys} [list NSDM $::rules::nsdm_y PSDM $::rules::psdm_y HVTP $::rules::hvtp_y] {
        dict set hints $layer [list 0 [lindex $ys 0] $w [lindex $ys 1]]
    }
    set r [expr {$::rules::rail_w / 2}]
    set l [expr {$::rules::lirail_w / 2}]
    foreach {y net} [list 0 VGND $h VPWR] {
        rect metal1 0 [expr {$y - $r}] $w [expr {$y + $r}]
        rect locali 0 [expr {$y - $l}] $w [expr {$y + $l}]
        for {set x $::rules::trk_x0} {$x < $w} {set x [expr {$x + $::rules::trk_dx}]} {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    set e $::rules::nwell_ext
    rect nwell -$e $::rules::nwell_y0 [expr {$w + $e}] [expr {$h + $e}]
    rect pwell 0 0 $w $::rules::nwell_y0
    pin VGND metal1 0 [expr {-$r}] $w $r inout ground
    pin VPWR metal1 0 [expr {$h - $r}] $w [expr {$h + $r}] inout power
    pin VNB  pwell  0.145 0 0.315 0.085 inout ground
    pin VPB  nwell  0.145 [expr {$h - 0.085}] 0.315 $h inout power
}

# A labelled port. Ports are numbered in the order they are made.
proc lay::pin {name layer x1 y1 x2 y2 dir use} {
    setbox $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::select clear
    magic::port make
    magic::port class $dir
    magic::port use $use
    if {$use in {power ground}} { magic::port shape abutment }
}

# A label naming an internal net (not a port), so netlists and waveforms say
# what a node is.
proc lay::name {net layer x y} {
    magic::box values [iu $x] [iu $y] [iu $x] [iu $y]
    magic::label $net FreeSans 0.1um 0 0 0 c $layer
}

# Device type per kind: n = nfet_01v8, p = pfet_01v8_hvt. No pfet_01v8: its
# gate would need a cut in the cell's HVTP band, and such a cut meets the cut
# of a mirrored neighbour across the VPWR rail closer than hvtp.2 allows at
# some placements (see the cedar_pdff_1 CDL).
proc lay::fettype {kind} {
    switch -- $kind {
        n  { return scnfet }
        p  { return scpfethvt }
        default { error "lay: unknown device kind '$kind' (n or p)" }
    }
}
proc lay::difftype {kind} { expr {$kind eq "n" ? "ndiff" : "pdiff"} }

# Vertical extent of a device of width w in its row.
proc lay::yspan {kind w} {
    if {$kind eq "n"} { return [list $::rules::yn0 [expr {$::rules::yn0 + $w}]] }
    return [list [expr {$::rules::yp1 - $w}] $::rules::yp1]
}

# A gate of length l with its left edge at x: channel plus poly end caps.
proc lay::gate {kind x w l} {
    lassign [yspan $kind $w] y1 y2
    set x2 [expr {$x + $l}]
    set c $::rules::endcap
    rect poly $x [expr {$y1 - $c}] $x2 [expr {$y2 + $c}]
    rect [fettype $kind] $x $y1 $x2 $y2
    return $x2
}

# Diffusion from x1 to x2 at width w in the row of `kind`.
proc lay::diff {kind x1 x2 w} {
    lassign [yspan $kind $w] y1 y2
    rect [difftype $kind] $x1 $y1 $x2 $y2
}

# Source/drain diffusion between gate edges xl and xr, next to gates of widths
# wl and wr. Where they differ, the wider part stops a field-poly space short
# of the narrower gate so that neither gate's width changes.
proc lay::sd {kind xl xr wl wr} {
    set wmin [expr {min($wl, $wr)}]
    diff $kind $xl $xr $wmin
    if {$wl > $wr} { diff $kind $xl [expr {$xr - $::rules::poly_diff}] $wl }
    if {$wr > $wl} { diff $kind [expr {$xl + $::rules::poly_diff}] $xr $wr }
}

# A diffusion chain: one island of gates and source/drain nodes in a row.
# spec is a list of elements, left to right:
#   {g NAME W L ?XL? ?KIND?}  gate (KIND overrides the row's); XL pins
#                             its left edge, which may only be to the right of
#                             the closest legal place
#   {c NET ?X? ?ALIGN? ?N?}   contacted node, optionally at centre X, with its
#                             cuts at the lo or hi end of the diffusion, at most N
#   {t NET ?X? ?ALIGN? ?N?}   the same, tied to the row's rail
#   {s}                       series node without contact
# The island starts (its first contact's diffusion edge) at x0.
# Returns a dict: gate NAME -> {xl xr w}, contact NET -> x centre (a list if repeated).
proc lay::chain {kind x0 spec} {
    if {$kind ni {n p}} { error "lay::chain: row kind is n or p, not '$kind'" }
    set out [dict create]
    set c  $::rules::cont
    set cg $::rules::cont_gate
    set x  $x0          ;# left end of the free diffusion
    set prev {}         ;# previous gate {xr w}
    set pend {}         ;# pending node element
    foreach el $spec {
        switch -- [lindex $el 0] {
            g {
                lassign $el - name w l xl k
                if {$k eq ""} { set k $kind }
                if {$prev eq ""} {
                    if {[lindex $pend 0] ni {c t}} { error "lay::chain: $name: an island starts with a contact" }
                    set min [expr {$x + $::rules::end_ext}]
                } else {
                    lassign $prev pxr pw
                    switch -- [lindex $pend 0] {
                        s { if {$pw != $w} { error "lay::chain: series node beside $name joins widths $pw and $w" }
                            set min [expr {$pxr + $::rules::gap_ser}] }
                        c - t { set min [expr {$pxr + ($pw == $w ? $::rules::gap_cont
                                                   : $::rules::sd_ext + $::rules::poly_diff)}] }
                        default { error "lay::chain: two gates with no node between, at $name" }
                    }
                }
                if {$xl eq ""} { set xl $min }
                if {$xl < $min - 1e-6} { error "lay::chain: $name at $xl, closer than $min" }
                set xr [gate $k $xl $w $l]
                if {$prev eq ""} {
                    set cx [nodex $pend [expr {$xl - $cg - $c/2.0}]]
                    if {$cx < $x + $::rules::cont_enc + $c/2.0 - 1e-6} { error "lay::chain: contact [lindex $pend 1] left of its island" }
                    diff $k $x $xl $w
                    node $kind $pend $cx $w
                    dict lappend out [lindex $pend 1] $cx
                } else {
                    lassign $prev pxr pw
                    sd $k $pxr $xl $pw $w
                    if {[lindex $pend 0] ne "s"} {
                        set cx [nodex $pend [snapgrid [expr {($pxr + $xl)/2.0}]]]
                        if {$cx < $pxr + $cg + $c/2.0 - 1e-6 || $cx > $xl - $cg - $c/2.0 + 1e-6} {
                            error "lay::chain: contact [lindex $pend 1] at $cx is too close to a gate"
                        }
                        node $kind $pend $cx [expr {min($pw, $w)}]
                        dict lappend out [lindex $pend 1] $cx
                    }
                }
                dict set out $name [list $xl $xr $w]
                set prev [list $xr $w]
                set pend {}
            }
            c - t - s { set pend $el }
            default { error "lay::chain: unknown element '$el'" }
        }
    }
    if {[lindex $pend 0] ni {c t}} { error "lay::chain: an island ends with a contact" }
    lassign $prev pxr pw
    set cx [nodex $pend [expr {$pxr + $cg + $c/2.0}]]
    if {$cx < $pxr + $cg + $c/2.0 - 1e-6} { error "lay::chain: contact [lindex $pend 1] too close to a gate" }
    set xe [expr {$cx + $c/2.0 + $::rules::cont_enc}]
    diff $kind $pxr $xe $pw
    node $kind $pend $cx $pw
    dict lappend out [lindex $pend 1] $cx
    return $out
}
proc lay::snapgrid {x} { expr {round($x / $::rules::grid) * $::rules::grid} }
# the first met2 track column (a pin's on-grid access) at or right of x
proc lay::trackright {x} {
    snapgrid [expr {$::rules::trk_x0 + ceil(($x - $::rules::trk_x0) / $::rules::trk_dx) * $::rules::trk_dx}]
}
proc lay::nodex {el auto} {
    set x [lindex $el 2]
    expr {$x eq "" || $x eq "-" ? $auto : $x}
}
proc lay::node {kind el x w} {
    lassign $el type net - align maxn
    if {$align eq ""} { set align mid }
    if {$type eq "t"} { tie $kind $x $w $align $maxn } else { dcon $kind $x $w 0 $align $maxn }
}

# A column of diffusion contacts centred at x over a device of width w, with
# its li1 strip. Returns the strip's {y1 y2}.
proc lay::dcon {kind x w {tied 0} {align mid} {maxn {}}} {
    lassign [yspan $kind $w] y1 y2
    if {!$tied} {
        # the li strip ends li_enc1 past the contacts and must clear the li rail
        set clear [expr {$::rules::lirail_w/2 + $::rules::li_sp + $::rules::li_enc1}]
        if {$kind eq "n"} { set y1 [expr {max($y1, $clear - $::rules::cont_enc1)}] } \
        else { set y2 [expr {min($y2, $::rules::row_h - $clear + $::rules::cont_enc1)}] }
        set w [expr {$y2 - $y1}]
    }
    set c $::rules::cont
    set e $::rules::cont_enc1
    set pitch [expr {$c + $::rules::cont_sp}]
    set span [expr {$w - 2*$e}]
    set n [expr {int(($span + $::rules::cont_sp + 1e-6) / $pitch)}]
    if {$n < 1} { error "lay: device width $w too small for a contact" }
    if {$maxn ne "" && $n > $maxn} { set n $maxn }
    set used [expr {$n*$c + ($n-1)*$::rules::cont_sp}]
    switch -- $align {
        lo  { set yc [expr {$y1 + $e}] }
        hi  { set yc [expr {$y2 - $e - $used}] }
        mid { set yc [expr {$y1 + $e + ($span - $used)/2.0}] }
        default { error "lay::dcon: align is lo, hi or mid, not '$align'" }
    }
    set yc [expr {round($yc / $::rules::grid) * $::rules::grid}]
    set ct [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set x1 [expr {$x - $c/2.0}]
    set x2 [expr {$x + $c/2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set ya [expr {$yc + $i*$pitch}]
        rect $ct $x1 $ya $x2 [expr {$ya + $c}]
    }
    set ly1 [expr {$yc - $::rules::li_enc1}]
    set ly2 [expr {$yc + $used + $::rules::li_enc1}]
    rect locali $x1 $ly1 $x2 $ly2
    return [list $ly1 $ly2]
}

# A diffusion contact column tied to its row's rail (VGND for n, VPWR for p).
proc lay::tie {kind x w {align mid} {maxn {}}} {
    lassign [dcon $kind $x $w 1 $align $maxn] y1 y2
    set x1 [expr {$x - 0.085}]
    set x2 [expr {$x + 0.085}]
    if {$kind eq "n"} { rect locali $x1 0 $x2 $y2 } else { rect locali $x1 $y1 $x2 $::rules::row_h }
}

# Poly contact centred at (x, y); `dir` h or v is the axis of the 0.08 poly
# and li overhang. The poly pad is left for the caller to join to a gate.
proc lay::pcon {x y {dir v}} {
    set h [expr {$::rules::cont / 2.0}]
    if {$dir eq "v"} {
        set ex $::rules::pc_enc;  set ey $::rules::pc_enc1
        set lx 0;                 set ly $::rules::li_enc1
    } else {
        set ex $::rules::pc_enc1; set ey $::rules::pc_enc
        set lx $::rules::li_enc1; set ly 0
    }
    rect poly [expr {$x-$h-$ex}] [expr {$y-$h-$ey}] [expr {$x+$h+$ex}] [expr {$y+$h+$ey}]
    rect locali [expr {$x-$h-$lx}] [expr {$y-$h-$ly}] [expr {$x+$h+$lx}] [expr {$y+$h+$ly}]
    rect pc [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# li1 to met1 contact centred at (x, y) with its met1 pad; `dir` as in pcon.
proc lay::mcon {x y {dir v}} {
    set h [expr {$::rules::cont / 2.0}]
    if {$dir eq "v"} { set ex $::rules::m1_enc; set ey $::rules::m1_enc1 } \
    else             { set ex $::rules::m1_enc1; set ey $::rules::m1_enc }
    rect metal1 [expr {$x-$h-$ex}] [expr {$y-$h-$ey}] [expr {$x+$h+$ex}] [expr {$y+$h+$ey}]
    rect locali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Wires: a path of points drawn as rectangles of width w along each leg.
proc lay::path {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        set x1 [expr {min($xa,$xb) - $h}]; set x2 [expr {max($xa,$xb) + $h}]
        set y1 [expr {min($ya,$yb) - $h}]; set y2 [expr {max($ya,$yb) + $h}]
        rect $layer $x1 $y1 $x2 $y2
    }
}
proc lay::li {args} { path locali $::rules::li_w {*}$args }
proc lay::m1 {args} { path metal1 0.14 {*}$args }
proc lay::poly {args} { path poly $::rules::poly_w {*}$args }

# An output stage of parallel fingers for two diffusion chains (n over p),
# from gate edge x on at the contacted pitch: gates {pname nname ...} of
# widths wn and wp, their shared contacts alternating between the output net
# and the rails. Returns {nspec pspec cols x}: the chain elements to append,
# the columns {x wn wp} (for lay::channelpoly), the next free gate edge.
proc lay::comb {x names wn wp net} {
    set n {}; set p {}; set cols {}
    set k 0
    foreach {pg ng} $names {
        lappend n [list g $ng $wn 0.15 $x]
        lappend p [list g $pg $wp 0.15 $x]
        lappend cols [list $x $wn $wp]
        if {$k % 2 == 0} {
            lappend n [list c $net {} lo 1]
            lappend p [list c $net {} hi 1]
        } else {
            lappend n [list t VGND {} lo 1]
            lappend p [list t VPWR {} hi 1]
        }
        set x [expr {$x + $::rules::poly_w + $::rules::gap_cont}]
        incr k
    }
    list $n $p $cols $x
}

# Poly joining each column's n gate to its p gate across the channel:
# cols is a list of {x wn wp} (gate left edge, n and p widths).
proc lay::channelpoly {cols} {
    foreach c $cols {
        lassign $c cx wn wp
        rect poly $cx [expr {$::rules::yn0 + $wn}] [expr {$cx + $::rules::poly_w}] [expr {$::rules::yp1 - $wp}]
    }
}

# The pulse generator's fixed part, as every rising-edge cedar flop draws it:
# N2/N1 (W, Z) and P2 (W, CLK) at the left edge, P1, the NAND's and the
# inverter's p devices (P's contact at px), the poly of the NAND and inverter
# columns (NP2/NN1 at x 2.955, NP1/NN2 at 3.375, IP/IN at 3.85), the CLK pin,
# and the wiring of W, P2's gate tie, Z, CLK and the inverter's input (PB,
# from mcons at (2.82, 0.575) and (3.24, 2.2) and its trunk height y 2.2). The
# cell draws the n chain of the NAND and inverter, whose diffusion goes on
# into its latch, and carries PB and P on to the latch.
proc lay::pulsegen {{px 4.265}} {
    chain n 0.135 {
        {c W} {g N2 0.42 1.0} {t VGND} {g N1 0.42 0.5} {c Z}
    }
    chain p 0.135 {
        {c W} {g P2 1.0 0.15} {c CLK}
    }
    chain p 2.175 [list \
        {c Z} {g P1 0.42 0.15 2.435} {t VPWR} {g NP2 0.42 0.15 2.955} {c PB} \
        {g NP1 0.42 0.15 3.375} {t VPWR {} mid 1} {g IP 0.84 0.15 3.85} [list c P $px]]
    foreach {x1 x2 yn yp} {
        2.955 3.105 0.875 2.065
        3.375 3.525 0.875 2.065
        3.85  4.0   0.875 1.645
    } { rect poly $x1 $yn $x2 $yp }

    # W: left strap; to N1's gate on met1 over the P2 tie and the Z wire
    li 0.26 0.38 0.26 2.22
    pcon 1.915 1.37
    rect poly 1.665 0.785 2.165 1.3
    mcon 0.26 1.37 h
    mcon 1.915 1.37 h
    m1 0.26 1.37 1.915 1.37

    # P2's gate tied low, straight down over N2 to the VGND rail
    pcon 0.63 1.16
    rect poly 0.395 0.995 0.545 1.485
    rect locali 0.545 0 0.715 1.245

    # Z: strap, N2's gate (pad on its end cap) and NP1/NN2's gate
    rect locali 2.215 0.38 2.385 2.42
    pcon 1.25 0.95
    li 1.25 0.95 2.3 0.95
    pcon 3.45 1.15
    li 2.3 1.15 3.45 1.15

    # CLK: P2's drain is the pin; poly carries it to P1 and NP2/NN1
    rect locali 0.595 1.63 0.775 2.30
    pcon 1.13 1.9 h
    li 0.68 1.9 1.13 1.9
    rect poly 1.13 1.825 3.105 1.975
    rect poly 2.435 1.825 2.585 2.065

    # PB: the NAND's n drain and p drain to the trunk at y 2.2, which the
    # inverter's gate joins
    mcon 2.82 0.575 h
    mcon 3.24 2.2 h
    pcon 3.93 1.15
    mcon 3.93 1.15
    m1 3.93 1.15 3.93 2.2

    name W  locali 0.26 1.0
    name Z  locali 2.3 1.0
    name PB metal1 2.82 1.5
    name P  locali 4.27 1.0
    # (a pin takes the paint under it when it is made: after the CLK strap)
    pin CLK locali 0.595 1.785 0.775 2.295 input signal
}

# cedar_pdff_1's latch after lay::pulsegen: the n chain of the NAND and the
# inverter going on into FN, TN2 and TN1, the p chain of FP, TP2 and TP1, then
# the cell's own devices (ntail, ptail) from the column at x 7.075 on, whose
# gates X drives (its route ends on a poly contact at (7.15, 1.165)). Draws
# the PB trunk and P strap out of the generator, the tristate's clocked gates,
# X, the D pin, and the keeper's gate pad at (5.17, 0.93), to which the cell
# wires the keeper's input on met1. Returns {n p}, lay::chain's dicts.
proc lay::pulselatch {ntail ptail} {
    set n [chain n 2.695 [concat {
        {c PB} {g NN1 0.64 0.15 2.955} {s} {g NN2 0.64 0.15 3.375} {t VGND {} lo 1}
        {g IN 0.64 0.15 3.85} {c P 4.265} {g FN 0.42 0.5 4.92} {c X 5.555}
        {g TN2 0.42 0.15 5.9} {s} {g TN1 0.42 0.15 6.595} {t VGND {} lo}
    } $ntail]]
    set p [chain p 4.66 [concat {
        {c PB} {g FP 0.5 0.5 4.92} {c X 5.555}
        {g TP2 0.54 0.15 5.9} {s} {g TP1 0.54 0.15 6.595} {t VPWR}
    } $ptail]]
    # the keeper's and D's gates through the channel
    rect poly 4.92 0.655 5.42 1.985
    rect poly 6.595 0.655 6.745 1.945

    # PB: n drain to p drain, trunk at y 2.2 to IP/IN, FP's source and TP2
    m1 2.82 0.575 2.82 2.2 5.975 2.2
    # P: strap from IN/IP to FN's source, met1 at y 1.255 to TN2
    rect locali 4.185 0.41 4.355 2.38
    mcon 4.27 1.6
    m1 4.27 1.6 5.3 1.6 5.3 1.255 5.975 1.255

    # PB at FP's source and TP2's gate
    mcon 4.785 2.2 h
    pcon 5.975 1.62 h
    rect poly 5.9 1.62 6.05 1.945
    mcon 5.975 1.62
    m1 5.975 2.2 5.975 1.62
    # P at TN2's gate
    pcon 5.975 1.14 h
    rect poly 5.9 0.785 6.05 1.14
    mcon 5.975 1.14 h

    # X: strap, then under the channel to the gate of the column at 7.075
    rect locali 5.47 0.38 5.64 2.42
    li 5.555 0.8 7.01 0.8 7.01 1.165 7.15 1.165
    pcon 7.15 1.165
    name X locali 5.555 1.5

    # the keeper's gate pad
    pcon 5.17 0.93
    mcon 5.17 0.93 h

    # D: pin in the channel over TP1/TN1's gate
    pcon 6.58 1.22
    rect locali 6.585 1.105 6.755 1.615
    pin D locali 6.585 1.105 6.755 1.615 input signal
    list $n $p
}

# Magic 8.3.629 saves a MASKHINTS_ property set by `property` without its
# value, so a reloaded cell loses its implants: write the values in ourselves,
# in the file's own units (lambda unless the header says magscale 1 2).
proc lay::savehints {mag} {
    variable hints
    set f [open $mag]; set txt [read $f]; close $f
    set div [expr {[regexp -line {^magscale 1 2$} $txt] ? 1 : 2}]
    dict for {layer rects} $hints {
        set v [lmap u $rects {expr {[iu $u] / $div}}]
        set n [regsub -line "^string MASKHINTS_$layer.*\$" $txt "string MASKHINTS_$layer [join $v]" txt]
        if {$n != 1} { error "lay: $mag has no MASKHINTS_$layer line to fill" }
    }
    set f [open $mag w]; puts -nonewline $f $txt; close $f
}

# Write the cell: .mag into dir, GDS beside it.
proc lay::finish {dir} {
    variable cell
    variable hints
    dict for {layer rects} $hints { magic::property MASKHINTS_$layer [lmap u $rects {iu $u}] }
    magic::select top cell
    magic::box values 0 0 [iu $lay::width] [iu $::rules::row_h]
    set here [pwd]
    cd $dir
    magic::save $cell
    cd $here
    savehints [file join $dir $cell.mag]
}
