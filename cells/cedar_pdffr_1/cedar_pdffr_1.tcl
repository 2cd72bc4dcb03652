# cedar_pdffr_1 drawing: 20 unithd sites.
# Columns, left to right (p row over n row):
#   generator  P2/N2 | -/N1 | P1/- | NP2/NN1 CLK | NP1/NN2 Z | IP/IN PB
#   latch      FP/FN Q (long) | RP/RN RESET_B | OPa/ONa X | Q contact |
#              OPb/ONb X | TP1/TN1 D | TP2/TN2 PB/P
# The keeper, the reset pair and the two-finger output inverter share one
# island per row; the write stack is an island of its own. X has two p
# contacts (FP/RP and TP2) and one n contact (RN); y, the node below RN, two n
# contacts (FN and TN2).
# Layers: li1 carries the device straps, X (with the output gate's poly
# between its two contacts) and the CLK, D, RESET_B and Q pins; met1 carries
# W, PB (top track), Q's feedback (y 1.87), P (y 0.825) and y (y 0.5), so that
# rows y 1.19 and 1.53 stay free over the pins for the router's access.
namespace eval draw {}

proc draw::cedar_pdffr_1 {} {
    lay::frame cedar_pdffr_1 20

    # ---------------- devices
    # the generator's fixed columns and wiring (layout/lib.tcl)
    lay::pulsegen
    lay::chain n 2.695 {
        {c PB} {g NN1 0.64 0.15 2.955} {s} {g NN2 0.64 0.15 3.375} {t VGND {} lo 1}
        {g IN 0.64 0.15 3.85} {c P 4.265} {g FN 0.42 0.5 4.92} {c y 5.58 lo}
        {g RN 0.5 0.15 5.745} {c X 6.03 lo}
    }
    lay::chain p 4.66 {
        {c PB} {g FP 0.5 0.5 4.92} {c X 5.58}
        {g RP 0.84 0.15 5.745} {t VPWR} {g OPa 0.6 0.15 6.685} {c Q 6.97}
        {g OPb 0.6 0.15} {t VPWR {} hi}
    }
    lay::chain n 6.425 {
        {t VGND {} lo 1} {g ONa 0.65 0.15 6.685} {c Q 6.97 lo} {g ONb 0.65 0.15} {t VGND {} lo}
    }
    lay::chain p 7.785 {
        {c X 7.91} {g TP1 0.54 0.15 8.045} {s} {g TP2 0.54 0.15 8.525} {t VPWR}
    }
    lay::chain n 7.785 {
        {c y 7.91 lo} {g TN1 0.5 0.15 8.045} {s} {g TN2 0.5 0.15 8.525} {t VGND {} lo}
    }

    # shared gates: poly through the channel
    foreach {x1 x2 yn yp} {
        4.92  5.42  0.655 1.985
        5.745 5.895 0.735 1.645
        6.685 6.835 0.735 1.885
        7.105 7.255 0.735 1.885
        8.045 8.195 0.735 1.945
    } { lay::rect poly $x1 $yn $x2 $yp }
    # OPa/ONa and OPb/ONb: one gate, joined across the Q contact and on under
    # the VPWR/VGND tie to X's contact right of them
    lay::rect poly 6.835 1.2 7.105 1.35
    lay::rect poly 7.255 1.45 7.6 1.6

    # ---------------- generator (as cedar_pdff_1)

    # PB: n drain to p drain, top track to IP/IN, FP's source and TP2's gate
    lay::m1 2.82 0.575 2.82 2.2 8.6 2.2 8.6 1.6
    lay::mcon 4.785 2.2 h
    lay::pcon 8.6 1.6
    lay::rect poly 8.525 1.6 8.675 1.945
    lay::mcon 8.6 1.6

    # P: strap from IN/IP (FN's source), met1 at y 0.75 to TN2's gate
    lay::rect locali 4.185 0.41 4.355 2.38
    lay::mcon 4.27 0.6
    lay::m1 4.27 0.6 4.9 0.6 4.9 0.825 8.6 0.825 8.6 1.01
    lay::pcon 8.6 1.01
    lay::rect poly 8.525 0.735 8.675 1.01
    lay::mcon 8.6 1.01

    # ---------------- latch
    # X, without met1: FP/RP's drain strap, under the RESET_B contact to RN's
    # drain and on to the output gate's contact left of OPa/ONa; the output
    # gate's poly carries it to a contact right of OPb/ONb, and li1 from there
    # over the D pin to TP1's drain
    lay::rect locali 5.495 0.765 5.665 2.36
    lay::li 5.58 0.85 6.58 0.85 6.58 1.2
    lay::rect locali 5.945 0.5 6.115 0.85
    lay::pcon 6.58 1.2
    lay::pcon 7.65 1.55
    lay::li 7.65 1.55 7.65 1.9 7.91 1.9
    lay::rect locali 7.825 1.815 7.995 2.36

    # y: FN/RN's node to TN1's drain on met1 at y 0.5
    lay::mcon 5.58 0.5 h
    lay::mcon 7.91 0.5 h
    lay::m1 5.58 0.5 7.91 0.5

    # RESET_B: contact on RP/RN's gate between the X strap and RN's drain;
    # the pin reaches the routing column at x 6.21
    lay::pcon 5.92 1.3
    lay::rect locali 5.835 1.105 6.295 1.615

    # Q: strap between the two output fingers, the pin reaching the routing
    # column at x 7.13; met1 at y 1.87 back to FP/FN's gate
    lay::rect locali 6.885 0.255 7.055 2.33
    lay::rect locali 6.885 1.105 7.215 1.615
    lay::pcon 5.17 1.6
    lay::mcon 5.17 1.6
    lay::mcon 6.97 1.87 h
    lay::m1 5.17 1.6 5.17 1.87 6.97 1.87
    lay::rect metal1 5.055 1.6 5.285 1.94

    # D: contact on TP1/TN1's gate, below X's li1; the pin reaches the
    # routing column at x 8.05
    lay::pcon 8.12 1.13
    lay::rect locali 7.965 0.965 8.205 1.615

    # ---------------- internal net names
    lay::name X  locali 5.58 1.5
    lay::name y  metal1 6.5 0.5

    # ---------------- pins
    lay::pin D       locali 7.965 0.965 8.205 1.615 input signal
    lay::pin RESET_B locali 5.835 1.105 6.295 1.615 input signal
    lay::pin Q       locali 6.885 1.105 7.215 1.615 output signal
}
