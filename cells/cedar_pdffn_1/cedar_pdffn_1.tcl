# cedar_pdffn_1 drawing: 16 unithd sites.
# Columns, left to right (p row over n row):
#   generator  P2/N2 | P1/- | -/N1 | NP2/NN1 CLK_N | NP1/NN2 Z | IP/IN P
#   latch      FP/FN Q (long) | TP2/TN2 PB/P | TP1/TN1 D | OP/ON X
# Layers: li1 carries the device straps, W, Z, P (generator side) and the pins;
# met1 carries N2's gate tie to VPWR, P from the NOR's p drain and on to the
# latch, PB to TP2 and Q (feedback).
namespace eval draw {}

proc draw::cedar_pdffn_1 {} {
    lay::frame cedar_pdffn_1 16

    # ---------------- devices
    lay::chain p 0.135 {
        {c W} {g P2 0.5 0.5} {t VPWR} {g P1 0.5 0.5} {c Z}
    }
    lay::chain n 0.135 {
        {c W} {g N2 0.42 0.15} {c CLK_N}
    }
    lay::chain n 1.675 {
        {c Z 1.8} {g N1 0.42 0.15 2.035} {t VGND {} lo} {g NN1 0.42 0.15 2.455} {c P}
        {g NN2 0.42 0.15 2.875} {t VGND {} lo} {g IN 0.42 0.15 3.38} {c PB 3.835}
    }
    lay::chain p 2.195 {
        {c P} {g NP2 1.0 0.15 2.455} {s} {g NP1 1.0 0.15 2.875} {t VPWR}
        {g IP 0.64 0.15 3.38} {c PB 3.835} {g FP 0.5 0.5 4.49} {c X 5.125}
        {g TP2 0.54 0.15 5.47} {s} {g TP1 0.54 0.15 6.165} {t VPWR}
        {g OP 1.0 0.15 6.645} {c Q}
    }
    lay::chain n 4.23 {
        {c P 4.355} {g FN 0.42 0.5 4.49} {c X 5.125}
        {g TN2 0.42 0.15 5.47} {s} {g TN1 0.42 0.15 6.165} {t VGND {} lo}
        {g ON 0.65 0.15 6.645} {c Q {} lo}
    }

    # shared gates: poly through the channel
    foreach {x1 x2 yn yp} {
        2.455 2.605 0.655 1.485
        2.875 3.025 0.655 1.485
        3.38  3.53  0.655 1.845
        4.49  4.99  0.655 1.985
        6.165 6.315 0.655 1.945
        6.645 6.795 0.885 1.485
    } { lay::rect poly $x1 $yn $x2 $yp }

    # ---------------- generator
    # W: left strap from N2 to P2, li at y 1.325 to P1's gate
    lay::li 0.26 0.38 0.26 2.22
    lay::li 0.26 1.325 1.38 1.325
    lay::pcon 1.38 1.325 h
    lay::rect poly 1.165 1.19 1.545 1.86

    # Z: strap from N1 to P1; li at y 1.665 to P2's gate, at y 1.165 to NP1/NN2
    lay::rect locali 1.715 0.28 1.885 2.40
    lay::pcon 0.68 1.665 h
    lay::rect poly 0.515 1.53 0.845 1.86
    lay::li 0.68 1.665 1.8 1.665
    lay::pcon 2.985 1.165 h
    lay::li 1.8 1.165 2.985 1.165

    # N2's gate tied high: pcon over the CLK_N contact, met1 up to the rail
    lay::rect poly 0.395 0.7 0.545 1.0
    lay::pcon 0.68 0.93 h
    lay::rect poly 0.395 0.795 0.845 1.065
    lay::mcon 0.68 0.93
    lay::m1 0.68 0.93 0.68 2.6

    # CLK_N: N2's contact, li to a pcon in the gap of the n row; poly above
    # the n diffusion to N1 and NN1/NP2
    lay::li 0.68 0.45 1.34 0.45
    lay::pcon 1.34 0.6
    # pin strip on the met2 column x 1.15, over met1 tracks y 0.51 and 0.85
    lay::rect locali 1.065 0.365 1.425 0.765
    lay::rect locali 1.065 0.365 1.235 0.935
    lay::rect poly 1.205 0.73 2.605 0.88

    # P: li at y 0.8 from NN1/NN2's drain to IP/IN's gate; met1 up to NP2's drain
    # and on to the latch
    lay::li 2.32 0.8 3.495 0.8 3.495 1.0
    lay::li 2.74 0.45 2.74 0.8
    lay::pcon 3.495 1.0
    lay::mcon 2.32 0.8
    lay::mcon 2.32 1.7
    lay::m1 2.32 0.8 2.32 1.7
    lay::mcon 3.495 1.0
    lay::m1 3.495 1.0 4.355 1.0

    # PB: strap from IN to IP/FP
    lay::rect locali 3.75 0.28 3.92 2.40

    # ---------------- latch (cedar_pdff_1's, 0.43 um to the left)
    # P: FN's source strap, met1 to TN2's gate
    lay::rect locali 4.27 0.28 4.44 1.685
    lay::mcon 4.355 1.0
    lay::mcon 4.355 1.6
    lay::m1 4.355 1.0 4.355 1.6 5.11 1.6 5.11 1.255 5.545 1.255
    lay::pcon 5.545 1.14 h
    lay::rect poly 5.47 0.785 5.62 1.14
    lay::mcon 5.545 1.14 h

    # PB at FP's source (the strap) and TP2's gate
    lay::mcon 3.835 2.2 h
    lay::m1 3.835 2.2 5.545 2.2 5.545 1.62
    lay::pcon 5.545 1.62 h
    lay::rect poly 5.47 1.62 5.62 1.945
    lay::mcon 5.545 1.62

    # X: strap, then under the channel to OP/ON's gate
    lay::rect locali 5.04 0.38 5.21 2.42
    lay::li 5.125 0.8 6.58 0.8 6.58 1.165 6.72 1.165
    lay::pcon 6.72 1.165

    # Q: strap and pin; met1 at y 0.49 back to FP/FN's gate
    lay::rect locali 6.845 0.255 7.245 0.585
    lay::rect locali 6.975 0.255 7.245 2.30
    lay::rect locali 6.845 1.63 7.245 2.30
    lay::pcon 4.74 0.93
    lay::mcon 4.74 0.93
    lay::mcon 7.16 0.5 h
    lay::m1 7.16 0.5 4.74 0.5 4.74 0.93

    # D: pin in the channel over TP1/TN1's gate
    lay::pcon 6.15 1.22
    lay::rect locali 6.125 1.105 6.325 1.615

    # ---------------- internal net names
    lay::name W  locali 0.26 1.0
    lay::name Z  locali 1.8 1.0
    lay::name P  locali 2.74 0.6
    lay::name PB locali 3.835 1.5
    lay::name X  locali 5.125 1.5

    # ---------------- pins
    lay::pin CLK_N locali 1.065 0.365 1.235 0.935 input signal
    lay::pin D     locali 6.125 1.105 6.325 1.615 input signal
    lay::pin Q     locali 7.075 0.765 7.245 2.295 output signal
}
