# cedar_pdff_1 drawing: 17 unithd sites.
# Columns, left to right (p row over n row):
#   generator  P2/N2 | -/N1 | P1/- | NP2/NN1 CLK | NP1/NN2 Z | IP/IN PB
#   latch      FP/FN Q (long) | TP2/TN2 PB/P | TP1/TN1 D | OP/ON X
# Layers: li1 carries the device straps and the CLK, D and Q pins; met1 carries
# the nets that must cross a strap: W, PB, P and Q (feedback).
namespace eval draw {}

proc draw::cedar_pdff_1 {} {
    lay::frame cedar_pdff_1 17

    # the generator and the latch (layout/lib.tcl), then the output inverter
    lay::pulsegen
    lay::pulselatch {{g ON 0.65 0.15 7.075} {c Q {} lo}} {{g OP 1.0 0.15 7.075} {c Q}}
    lay::rect poly 7.075 0.885 7.225 1.485

    # Q: strap and pin at the right edge; met1 at y 0.49 back to FP/FN's gate
    lay::rect locali 7.275 0.255 7.675 0.585
    lay::rect locali 7.405 0.255 7.675 2.30
    lay::rect locali 7.275 1.63 7.675 2.30
    lay::mcon 7.59 0.5 h
    lay::m1 7.59 0.5 5.17 0.5 5.17 0.93

    lay::pin Q   locali 7.505 0.765 7.675 2.295 output signal
}
