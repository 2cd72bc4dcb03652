# Made-up measurements (char/measure.tcl's keys) for goals::figures, each
# edge the worst in one case and the other in the next, with the figures
# they must give: the worst of the two edges (the larger clock-to-Q, setup
# and hold), Tsu+Tcq per data edge (a rising D gives a rising Q), Dmin as the
# hold less the shorter clock-to-Q, the idle energy as the mean of D at 0
# and at 1. Times in ns-sized round numbers so that sums are exact.
#   name  measurements  {figure value ...}
set ::figure_cases {
    "the falling edge worst" {
        tcq_rise 1.0 tcq_fall 2.0 setup_rise -0.5 setup_fall -0.25 hold_rise 3.0 hold_fall 4.0
        energy_idle0 1.0 energy_idle1 3.0 energy_toggle 5.0 leakage 1.0 area 10.0
    } {tcq 2.0 setup -0.25 hold 4.0 sum 1.75 dmin 3.0 eidle 2.0}
    "the rising edge worst" {
        tcq_rise 2.0 tcq_fall 1.0 setup_rise -0.25 setup_fall -0.5 hold_rise 4.0 hold_fall 3.0
        energy_idle0 3.0 energy_idle1 1.0 energy_toggle 5.0 leakage 1.0 area 10.0
    } {tcq 2.0 setup -0.25 hold 4.0 sum 1.75 dmin 3.0 eidle 2.0}
    "Tsu+Tcq worst on the edge with the shorter clock-to-Q" {
        tcq_rise 1.0 tcq_fall 1.5 setup_rise 1.0 setup_fall -0.25 hold_rise 0.5 hold_fall 0.25
        energy_idle0 2.0 energy_idle1 2.0 energy_toggle 5.0 leakage 1.0 area 10.0
    } {tcq 1.5 setup 1.0 hold 0.5 sum 2.0 dmin -0.5 eidle 2.0}
}
