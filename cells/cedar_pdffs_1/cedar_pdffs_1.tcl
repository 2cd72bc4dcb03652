# cedar_pdffs_1 drawing: 21 unithd sites. cedar_pdff_1's generator and latch,
# then the set logic. Columns, left to right (p row over n row):
#   generator  P2/N2 | -/N1 | P1/- | NP2/NN1 CLK | NP1/NN2 Z | IP/IN PB
#   latch      FP/FN Y (long) | TP2/TN2 PB/P | TP1/TN1 D
#   set        YP1/ON X | YP2/SN SET_B | SPA/- SET_B | SPB/YN2 SET_B | OP/YN1 X
# p row: VPWR YP1 Y YP2 VPWR SPA Q SPB VPWR OP Q; n row: VGND ON s1 SN Q, a
# break under SPA, then Y YN2 y1 YN1 VGND. X crosses the set columns on li,
# SET_B joins its three gates with poly in the channel, Y and Q go on met1.
namespace eval draw {}

proc draw::cedar_pdffs_1 {} {
    lay::frame cedar_pdffs_1 21

    # the generator and cedar_pdff_1's latch (layout/lib.tcl), then the
    # keeper's inverter and the output NAND
    lay::pulsegen
    lay::pulselatch {
        {g ON 0.65 0.15 7.075} {s} {g SN 0.65 0.15 7.55} {c Q}
    } {
        {g YP1 0.42 0.15 7.075} {c Y} {g YP2 1.0 0.15 7.55} {t VPWR - hi 2}
        {g SPA 1.0 0.15 7.99} {c Q - hi 2} {g SPB 1.0 0.15 8.49} {t VPWR - hi 2}
        {g OP 1.0 0.15 8.91} {c Q - hi 2}
    }
    lay::chain n 8.23 {
        {c Y} {g YN2 0.42 0.15 8.49} {s} {g YN1 0.42 0.15 8.91} {t VGND}
    }

    # shared gates: poly through the channel
    foreach {x1 x2 yn yp} {
        7.075 7.225 0.885 2.065
        7.55 7.7 0.885 1.485
        8.49 8.64 0.655 1.485
        8.91 9.06 0.655 1.485
    } { lay::rect poly $x1 $yn $x2 $yp }

    # Y (keeper input): n contact of YN2, p contact between YP1 and YP2, and
    # FP/FN's gate, all on met1 (y 0.5 under the latch, as pdff_1's Q)
    lay::mcon 8.355 0.495 h
    lay::mcon 7.39 2.2 h
    lay::m1 8.355 0.495 5.17 0.495 5.17 0.93
    lay::m1 7.39 0.495 7.39 2.2

    # X on li: up from YP1/ON's gate to y 1.53, over the set columns (above
    # the SET_B pin), down to OP/YN1's gate (the riser at x 8.92 keeps its
    # corner clear of Q's strap)
    lay::pcon 8.985 1.165
    lay::li 7.15 1.165 7.15 1.53 8.92 1.53 8.92 1.165

    # SET_B: the gates of YP2/SN, SPA and SPB/YN2 joined by a poly bar in the
    # channel; the pin on the contact over YN2
    lay::rect poly 7.55 1.0 8.64 1.165
    lay::rect poly 7.99 1.0 8.14 1.485
    lay::pcon 8.505 1.0
    # pin strip along met1 track y 1.19 over met2 columns x 8.05 and 8.51
    lay::rect locali 8.42 0.835 8.595 1.275
    lay::rect locali 7.965 1.105 8.595 1.275

    # Q: n contact after SN, p contact between SPA and SPB, and the strap at
    # the right edge (the p contact after OP), joined on met1: the n contact
    # along y 0.82 under the SET_B pin to the strap's foot, the p contact at
    # y 1.9 to its head (no met1 riser left of the pin, so its pads are clear)
    lay::rect locali 9.11 1.75 9.575 2.30
    lay::rect locali 9.405 0.8 9.575 2.30
    lay::mcon 7.835 0.82 h
    lay::mcon 9.49 0.885
    lay::m1 7.835 0.82 9.49 0.82 9.49 0.885
    lay::mcon 8.315 1.9
    lay::mcon 9.475 1.9
    lay::m1 8.315 1.9 9.475 1.9

    # ---------------- internal net names
    lay::name Y  metal1 7.39 1.5

    # ---------------- pins
    lay::pin SET_B locali 7.965 1.105 8.595 1.275 input signal
    lay::pin Q   locali 9.405 0.8 9.575 2.295 output signal
}
