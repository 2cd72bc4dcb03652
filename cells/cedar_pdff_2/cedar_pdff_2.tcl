# cedar_pdff_2 drawing: 18 unithd sites (dfxtp_2: 17).
# The keeper's feedback inverter FP/FN is long-channel (L=0.5): 0.35 um more
# than the minimum-length keeper the 17-site drawing held. The p row is the
# binding one: it breaks between IP's drain (P) and FP's source (PB), 0.79 um
# where the n row shares P between IN and FN in 0.325 um, and the free p space
# above N2/N1 can take no device whose gate must cross the CLK poly under it.
# With the generator as in cedar_pdff_1 the latch would have to fit with no
# room for its channel pads (TN2/TP2, D, X): one more site than dfxtp_2.
# Columns, left to right (p row over n row):
#   generator  P2/N2 | -/N1 | P1/- | NP2/NN1 CLK | NP1/NN2 Z | IP/IN PB
#   latch      FP/FN Y | TP2/TN2 PB/P | TP1/TN1 D
#   output     OP1/ON1 X | OP2/ON2 X | YP/YN X (keeper's own inverter)
# The generator is drawn as in cedar_pdff_1. Layers: li1 carries the device
# straps, X (a track over the p row), the CLK, D and Q pins; met1 carries W,
# PB, P and Y (a track over the n row).
namespace eval draw {}

proc draw::cedar_pdff_2 {} {
    lay::frame cedar_pdff_2 18
    # output fingers, gate names p over n, and the first one's left edge (room
    # for X's pad after TN1/TP1)
    set out {OP1 ON1 OP2 ON2}
    set xon1 6.78
    # the keeper's own inverter X -> Y, n and p widths (minimum: less load on
    # X, a slower Y and a smaller X bump; the diffusion step fits)
    set wyn 0.42
    set wyp 0.42

    # the generator's fixed columns and wiring (layout/lib.tcl)
    lay::pulsegen 4.135

    # PB: n drain up to the trunk at y 2.2
    lay::m1 2.82 0.575 2.82 2.2

    # P: n drain (4.27) and p drain (4.135) joined by a jogged strap
    lay::li 4.27 0.41 4.27 1.6 4.135 1.6 4.135 2.3
    lay::rect locali 4.05 1.515 4.355 1.685

    # ---- devices
    set n [list {c P 4.27} {g FN 0.42 0.5 4.79} {c X 5.425} {g TN2 0.45 0.15 5.69} {s} \
               {g TN1 0.45 0.15 6.11} {t VGND}]
    set p [list {c PB} {g FP 0.5 0.5 4.79} {c X 5.425} {g TP2 0.6 0.15 5.69} {s} \
               {g TP1 0.6 0.15 6.11} {t VPWR {} hi 1}]
    lassign [lay::comb $xon1 $out 0.65 1.0 Q] nc pc cols x
    lappend n {*}$nc
    lappend p {*}$pc
    # the keeper's own inverter
    set xy [expr {$wyn == 0.65 && $wyp == 1.0 ? $x : $x + 0.055}]
    lappend n [list g YN $wyn 0.15 $xy] {c Y}
    lappend p [list g YP $wyp 0.15 $xy] {c Y}
    lappend cols [list $xy $wyn $wyp]
    # n chain: the NAND and inverter of the generator, then the latch
    set n [concat {{c PB} {g NN1 0.64 0.15 2.955} {s} {g NN2 0.64 0.15 3.375} {t VGND {} lo 1}
                   {g IN 0.64 0.15 3.85}} $n]
    set nd [lay::chain n 2.695 $n]
    set pd [lay::chain p 4.53 $p]
    set yx [lindex [dict get $nd Y] 0]
    set qx [dict get $nd Q]

    # ---- keeper FN/FP: gate Y, pad left of the column at n level
    lay::rect poly 4.79 0.655 5.29 1.985
    lay::pcon 4.735 1.15
    lay::mcon 4.735 1.15

    # ---- TN2 (P) and TP2 (PB): poly cut between the rows, a pad each
    lay::rect poly 5.69 0.685 5.84 1.125
    lay::pcon 5.765 0.96
    lay::mcon 5.765 0.96
    lay::rect poly 5.69 1.335 5.84 1.885
    lay::pcon 5.765 1.5
    lay::mcon 5.765 1.5

    # ---- D: TN1/TP1, pin in the channel, its pad right of the column
    # (clear of TN2's and TP2's)
    lay::rect poly 6.11 0.685 6.26 1.885
    lay::pcon 6.245 1.165
    lay::rect locali 6.16 1.0 6.33 1.33

    # ---- X: strap, a track over the p row, down to the output comb
    lay::li 5.425 0.38 5.425 2.33
    lay::li 5.425 1.92 6.725 1.92 6.725 1.16
    lay::channelpoly $cols
    set x1 [expr {[lindex $cols end 0] + 0.15}]
    lay::rect poly 6.59 1.09 $x1 1.24
    lay::pcon 6.725 1.16

    # ---- Q: straps n to p at each Q contact, joined on li
    foreach q $qx { lay::li $q 0.38 $q 2.33 }
    if {[llength $qx] > 1} { lay::li [lindex $qx 0] 1.7 [lindex $qx end] 1.7 }

    # ---- Y: strap, met1 track over the n row back to the keeper's pad
    lay::li $yx 0.38 $yx 2.33
    lay::mcon $yx 0.5 h
    lay::m1 $yx 0.5 4.735 0.5 4.735 1.15

    # ---- PB: trunk along y 2.2 to FP's source and TP2's pad
    lay::mcon 4.655 2.2 h
    lay::m1 2.82 2.2 5.765 2.2 5.765 1.5

    # ---- P: from the strap over the keeper's pad, down to TN2's pad
    lay::mcon 4.27 1.6
    lay::m1 4.27 1.6 5.44 1.6 5.44 0.96 5.765 0.96

    lay::name X locali 5.425 1.0
    lay::name Y locali $yx 1.0

    # ---- pins
    # D: a strip on the met2 column at 6.21 covering the met1 tracks at y
    # 1.19 and 1.53 (two on-grid access points), over the pad's li
    lay::rect locali 6.125 1.105 6.295 1.615
    lay::pin D   locali 6.125 1.105 6.295 1.615 input signal
    # Q: the strap at the first Q contact widened onto the met2 column right of it,
    # covering the met1 tracks from y 0.85 to 2.21 (0.51 is under Y's met1)
    set q [lindex $qx 0]
    set qc [lay::trackright $q]
    lay::rect locali [expr {$q - 0.085}] 0.425 [expr {$qc + 0.085}] 2.295
    lay::pin Q   locali [expr {$q - 0.085}] 0.425 [expr {$qc + 0.085}] 2.295 output signal
}
