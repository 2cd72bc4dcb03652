# Lines of a margins verify report (char/margins.tcl) just inside and just
# past each tolerance and criterion of tests/checks/margins.tcl, on both
# sides: 1 must agree, 0 must not.
set ::verify_cases {
    "write as expected"            "write q=1 221.9 ps expect fail got fail"                1
    "write passed below the limit" "write q=1 221.9 ps expect fail got pass"                0
    "write failed at the limit"    "write q=0 303.1 ps expect pass got fail"                0
    "noise flipped as expected"    "noise q=0 7.084 fC expect fail got fail"                1
    "noise held above the limit"   "noise q=0 7.084 fC expect fail got pass"                0
    "pulse 5 ps longer"            "pulse q=1 reported 400.0 ps remeasured 405.0 ps"        1
    "pulse 5.1 ps longer"          "pulse q=1 reported 400.0 ps remeasured 405.1 ps"        0
    "pulse 5 ps shorter"           "pulse q=0 reported 400.0 ps remeasured 395.0 ps"        1
    "pulse 5.1 ps shorter"         "pulse q=0 reported 400.0 ps remeasured 394.9 ps"        0
    "fight 5% above"               "fight q=0 reported 2.000 remeasured 2.100"              1
    "fight 5.1% above"             "fight q=0 reported 2.000 remeasured 2.102"              0
    "fight 5% below"               "fight q=0 reported 2.000 remeasured 1.900"              1
    "fight 5.1% below"             "fight q=0 reported 2.000 remeasured 1.898"              0
    "keeper helps in both"         "fight q=1 reported helps remeasured helps"              1
    "keeper helps, re-measured fighting" "fight q=1 reported helps remeasured 2.000"        0
    "keeper fighting, re-measured helping" "fight q=1 reported 2.000 remeasured helps"      0
    "fight unmeasured in both"     "fight q=1 reported - remeasured -"                      0
}
