# Each kind of goal of char/goals.tcl judged from made-up measurements just
# inside its limit (must be met) and just past it (must be missed).
#   name  cell  goal  measurements (as goals::judge reads them)  1: met, 0: missed
set ::goal_cases {
    "ratio at its limit"        cedar_pdff_1 area   {cell {area 20.00} ref {area 20.00}}          1
    "ratio 0.1% past its limit" cedar_pdff_1 area   {cell {area 20.02} ref {area 20.00}}          0
    "ratio 0.60 at its limit"   cedar_pdff_1 tsq_tt {cell {sum 0.600e-10} ref {sum 1e-10}}        1
    "ratio 0.1% past 0.60"      cedar_pdff_1 tsq_tt {cell {sum 0.6006e-10} ref {sum 1e-10}}       0
    "setup 1 fs below zero"     cedar_pdff_1 setup  {cell {setup -1e-15}}                         1
    "setup at zero"             cedar_pdff_1 setup  {cell {setup 0}}                              0
    "load at the kit's"         cedar_pdff_1 load   {maxcap 0.16 kitcap 0.16}                     1
    "load 1 aF short"           cedar_pdff_1 load   {maxcap 0.159999 kitcap 0.16}                 0
    "margin at its limit"       cedar_pdff_1 margin_ss100 {margin 0.30 pulse_width 390e-12 write_min 300e-12}      1
    "margin 0.1% past its limit" cedar_pdff_1 margin_ss100 {margin 0.299 pulse_width 389.7e-12 write_min 300e-12} 0
    "capture matched"           cedar_pdff_1 capture_ss_n40C {capture "capture: cedar_pdff_1 ss_n40C_1v60 40 bits, load 5 fF: match"}    1
    "capture mismatched"        cedar_pdff_1 capture_ss_n40C {capture "capture: cedar_pdff_1 ss_n40C_1v60 40 bits, load 5 fF: MISMATCH"} 0
}
