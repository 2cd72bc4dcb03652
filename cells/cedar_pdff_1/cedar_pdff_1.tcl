# cedar_pdff_1 drawing: 17 unithd sites.
# Columns, left to right (p row over n row):
#   generator  P2/N2 | -/N1 | P1/- | NP2/NN1 CLK | NP1/NN2 Z | IP/IN PB
#   latch      FP/FN Q (long) | TP2/TN2 PB/P | TP1/TN1 D | OP/ON X
# Layers: li1 carries the device straps and the CLK, D and Q pins; met1 carries
# the nets that must cross a strap: W, PB, P and Q (feedback).
namespace eval draw {}

proc draw::cedar_pdff_1 {} {
    lay::frame cedar_pdff_1 17

    # ---------------- devices
    lay::chain n 0.135 {
        {c W} {g N2 0.42 1.0} {t VGND} {g N1 0.42 0.5} {c Z}
    }
    lay::chain p 0.135 {
        {c W} {g P2 1.0 0.15} {c CLK}
    }
    lay::chain p 2.175 {
        {c Z} {g P1 0.42 0.15 2.435} {t VPWR} {g NP2 0.42 0.15 2.955} {c PB}
        {g NP1 0.42 0.15 3.375} {t VPWR {} mid 1} {g IP 0.84 0.15 3.85} {c P 4.265}
    }
    lay::chain n 2.695 {
        {c PB} {g NN1 0.64 0.15 2.955} {s} {g NN2 0.64 0.15 3.375} {t VGND {} lo 1}
        {g IN 0.64 0.15 3.85} {c P 4.265} {g FN 0.42 0.5 4.92} {c X 5.555}
        {g TN2 0.42 0.15 5.9} {s} {g TN1 0.42 0.15 6.595} {t VGND {} lo}
        {g ON 0.65 0.15 7.075} {c Q {} lo}
    }
    lay::chain p 4.66 {
        {c PB} {g FP 0.5 0.5 4.92} {c X 5.555}
        {g TP2 0.54 0.15 5.9} {s} {g TP1 0.54 0.15 6.595} {t VPWR}
        {g OP 1.0 0.15 7.075} {c Q}
    }

    # shared gates: poly through the channel
    foreach {x1 x2 yn yp} {
        2.955 3.105 0.875 2.065
        3.375 3.525 0.875 2.065
        3.85  4.0   0.875 1.645
        4.92  5.42  0.655 1.985
        6.595 6.745 0.655 1.945
        7.075 7.225 0.885 1.485
    } { lay::rect poly $x1 $yn $x2 $yp }

    # ---------------- generator
    # W: left strap; to N1's gate on met1 over the P2 tie and the Z wire
    lay::li 0.26 0.38 0.26 2.22
    lay::pcon 1.915 1.37
    lay::rect poly 1.665 0.785 2.165 1.3
    lay::mcon 0.26 1.37 h
    lay::mcon 1.915 1.37 h
    lay::m1 0.26 1.37 1.915 1.37

    # P2's gate tied low, straight down over N2 to the VGND rail
    lay::pcon 0.63 1.16
    lay::rect poly 0.395 0.995 0.545 1.485
    lay::rect locali 0.545 0 0.715 1.245

    # Z: strap, N2's gate (pad on its end cap) and NP1/NN2's gate
    lay::rect locali 2.215 0.38 2.385 2.42
    lay::pcon 1.25 0.95
    lay::li 1.25 0.95 2.3 0.95
    lay::pcon 3.45 1.15
    lay::li 2.3 1.15 3.45 1.15

    # CLK: P2's drain is the pin; poly carries it to P1 and NP2/NN1
    lay::rect locali 0.595 1.63 0.775 2.30
    lay::pcon 1.13 1.9 h
    lay::li 0.68 1.9 1.13 1.9
    lay::rect poly 1.13 1.825 3.105 1.975
    lay::rect poly 2.435 1.825 2.585 2.065

    # PB: n drain to p drain, trunk at y 2.2 to IP/IN, FP's source and TP2
    lay::mcon 2.82 0.575 h
    lay::mcon 3.24 2.2 h
    lay::m1 2.82 0.575 2.82 2.2 5.975 2.2
    lay::pcon 3.93 1.15
    lay::mcon 3.93 1.15
    lay::m1 3.93 1.15 3.93 2.2

    # P: strap from IN/IP to FN's source, met1 at y 1.255 to TN2
    lay::rect locali 4.185 0.41 4.355 2.38
    lay::mcon 4.27 1.6
    lay::m1 4.27 1.6 5.3 1.6 5.3 1.255 5.975 1.255

    # ---------------- latch
    # PB at FP's source and TP2's gate
    lay::mcon 4.785 2.2 h
    lay::pcon 5.975 1.62 h
    lay::rect poly 5.9 1.62 6.05 1.945
    lay::mcon 5.975 1.62
    lay::m1 5.975 2.2 5.975 1.62

    # P at TN2's gate
    lay::pcon 5.975 1.14 h
    lay::rect poly 5.9 0.785 6.05 1.14
    lay::mcon 5.975 1.14 h

    # X: strap, then under the channel to OP/ON's gate
    lay::rect locali 5.47 0.38 5.64 2.42
    lay::li 5.555 0.8 7.01 0.8 7.01 1.165 7.15 1.165
    lay::pcon 7.15 1.165

    # Q: strap and pin at the right edge; met1 at y 0.49 back to FP/FN's gate
    lay::rect locali 7.275 0.255 7.675 0.585
    lay::rect locali 7.405 0.255 7.675 2.30
    lay::rect locali 7.275 1.63 7.675 2.30
    lay::pcon 5.17 0.93
    lay::mcon 5.17 0.93 h
    lay::mcon 7.59 0.5 h
    lay::m1 7.59 0.5 5.17 0.5 5.17 0.93

    # D: pin in the channel over TP1/TN1's gate
    lay::pcon 6.58 1.22
    lay::rect locali 6.585 1.105 6.755 1.615

    # ---------------- internal net names
    lay::name W  locali 0.26 1.0
    lay::name Z  locali 2.3 1.0
    lay::name PB metal1 2.82 1.5
    lay::name P  locali 4.27 1.0
    lay::name X  locali 5.555 1.5

    # ---------------- pins
    lay::pin CLK locali 0.595 1.785 0.775 2.295 input signal
    lay::pin D   locali 6.585 1.105 6.755 1.615 input signal
    lay::pin Q   locali 7.505 0.765 7.675 2.295 output signal
}
