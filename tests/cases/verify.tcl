# Lines of a margins verify report (char/verify_margins.tcl) just inside and
# just past each tolerance and criterion of tests/checks/margins.tcl, at the
# report's printed resolution, on both sides: each with the term its reason
# must trip, {} where the line must agree. Then whole reports on made-up
# margins: complete, missing a line the margins call for, one line wrong
# among lines that agree.
set ::verify_cases {
    "write failed as expected"             "write q=1 221.9 ps expect fail stated fail looser fail stricter fail"  {}
    "write failed, the looser unresolved"  "write q=1 221.9 ps expect fail stated fail looser pass stricter fail"  {}
    "write passed as expected"             "write q=1 223.9 ps expect pass stated pass looser pass stricter pass"  {}
    "write passed, the stricter unsettled" "write q=1 223.9 ps expect pass stated pass looser pass stricter fail"  {}
    "write below the limit, stated passed" "write q=1 221.9 ps expect fail stated pass looser pass stricter fail"  {^write q=1 221.9 ps: expect fail, stated pass,}
    "write below the limit, stricter passed" "write q=1 221.9 ps expect fail stated fail looser fail stricter pass" {^write q=1 221.9 ps: expect fail, stated fail, looser fail, stricter pass$}
    "write at the limit, stated failed"    "write q=0 303.1 ps expect pass stated fail looser pass stricter fail"  {^write q=0 303.1 ps: expect pass, stated fail,}
    "write at the limit, looser failed"    "write q=0 303.1 ps expect pass stated pass looser fail stricter pass"  {^write q=0 303.1 ps: expect pass, stated pass, looser fail,}
    "noise flipped as expected"            "noise q=0 7.084 fC expect fail got fail"                   {}
    "noise held above the limit"           "noise q=0 7.084 fC expect fail got pass"                   {^noise q=0 7.084 fC: expect fail, got pass$}
    "noise flipped at the limit"           "noise q=1 6.945 fC expect pass got fail"                   {^noise q=1 6.945 fC: expect pass, got fail$}
    "pulse 5 ps wider"                     "pulse q=1 width reported 400.0 ps remeasured 405.0 ps"     {}
    "pulse 5.1 ps wider"                   "pulse q=1 width reported 400.0 ps remeasured 405.1 ps"     {^pulse q=1 width: reported 400.0 ps, remeasured 405.1 ps \(more than 5.0 ps apart\)$}
    "pulse 5 ps narrower"                  "pulse q=0 width reported 400.0 ps remeasured 395.0 ps"     {}
    "pulse 5.1 ps narrower"                "pulse q=0 width reported 400.0 ps remeasured 394.9 ps"     {^pulse q=0 width: reported 400.0 ps, remeasured 394.9 ps \(more than}
    "narrower pulse 5.1 ps wider"          "pulse q=either width reported 400.0 ps remeasured 405.1 ps" {^pulse q=either width: reported 400.0 ps}
    "end 5 ps later"                       "pulse q=1 end reported 520.0 ps remeasured 525.0 ps"       {}
    "end 5.1 ps later"                     "pulse q=1 end reported 520.0 ps remeasured 525.1 ps"       {^pulse q=1 end: reported 520.0 ps, remeasured 525.1 ps \(more than}
    "end 5 ps earlier"                     "pulse q=1 end reported 520.0 ps remeasured 515.0 ps"       {}
    "end 5.1 ps earlier"                   "pulse q=1 end reported 520.0 ps remeasured 514.9 ps"       {^pulse q=1 end: reported 520.0 ps, remeasured 514.9 ps \(more than}
    "no end in both"                       "pulse q=0 end reported - ps remeasured - ps"               {}
    "no end reported, one re-measured"     "pulse q=0 end reported - ps remeasured 520.0 ps"           {^pulse q=0 end: reported - ps, remeasured 520.0 ps$}
    "peak 1 point higher"                  "pulse q=1 peak reported 84.0% remeasured 85.0%"            {}
    "peak 1.1 points higher"               "pulse q=1 peak reported 84.0% remeasured 85.1%"            {^pulse q=1 peak: reported 84.0%, remeasured 85.1% \(more than 1.0 point}
    "peak 1 point lower"                   "pulse q=1 peak reported 84.0% remeasured 83.0%"            {}
    "peak 1.1 points lower"                "pulse q=1 peak reported 84.0% remeasured 82.9%"            {^pulse q=1 peak: reported 84.0%, remeasured 82.9% \(more than}
    "trough 1 point higher"                "pulse q=0 trough reported -1.0% remeasured 0.0%"           {}
    "trough 1.1 points higher"             "pulse q=0 trough reported -1.0% remeasured 0.1%"           {^pulse q=0 trough: reported -1.0%, remeasured 0.1% \(more than}
    "verdict the same"                     "pulse q=0 verdict reported not ended remeasured not ended" {}
    "verdict differs"                      "pulse q=0 verdict reported counts remeasured runt"         {^pulse q=0 verdict: reported counts, remeasured runt$}
    "fight 5% above"                       "fight q=0 reported 2.000 remeasured 2.100"                 {}
    "fight 5.1% above"                     "fight q=0 reported 2.000 remeasured 2.102"                 {^fight q=0: reported 2.000, remeasured 2.102 \(more than 5.0% apart\)$}
    "fight 5% below"                       "fight q=0 reported 2.000 remeasured 1.900"                 {}
    "fight 5.1% below"                     "fight q=0 reported 2.000 remeasured 1.898"                 {^fight q=0: reported 2.000, remeasured 1.898 \(more than}
    "keeper helps in both"                 "fight q=1 reported helps remeasured helps"                 {}
    "keeper helps, re-measured fighting"   "fight q=1 reported helps remeasured 2.000"                 {^fight q=1: reported helps, remeasured 2.000$}
    "keeper fighting, re-measured helping" "fight q=1 reported 2.000 remeasured helps"                 {^fight q=1: reported 2.000, remeasured helps$}
    "fight unmeasured in both"             "fight q=1 reported - remeasured -"                         {^fight q=1: reported -, remeasured -$}
    "a line of no known kind"              "pulse q=1 height reported 84.0% remeasured 84.0%"          {^unreadable line: pulse q=1 height}
}

# Made-up margins of cedar_pdff_1 at ss_100C_1v60 whose write-0 noise search
# found no charge that flips Q (qmax held), and a report on them whose every
# line agrees.
set m {cell cedar_pdff_1 corner ss_100C_1v60 wres 2e-12
    write {q1 {221.9e-12 223.9e-12} q0 {301.1e-12 303.1e-12}}
    noise {q1 {6.945e-15 7.084e-15} q0 {50e-15 {}}}}
set good {verify: cedar_pdff_1 ss_100C_1v60
pulse q=1 width reported 599.0 ps remeasured 599.4 ps
pulse q=1 end reported 823.0 ps remeasured 823.3 ps
pulse q=1 peak reported 101.9% remeasured 101.9%
pulse q=1 trough reported -1.2% remeasured -1.2%
pulse q=1 verdict reported counts remeasured counts
pulse q=0 width reported 640.2 ps remeasured 640.0 ps
pulse q=0 end reported 882.0 ps remeasured 882.1 ps
pulse q=0 peak reported 102.3% remeasured 102.3%
pulse q=0 trough reported -1.6% remeasured -1.6%
pulse q=0 verdict reported counts remeasured counts
pulse q=either width reported 599.0 ps remeasured 599.4 ps
fight q=1 reported helps remeasured helps
fight q=0 reported 1.980 remeasured 1.985
write q=1 219.9 ps expect fail stated fail looser fail stricter fail
write q=1 225.9 ps expect pass stated pass looser pass stricter pass
noise q=1 7.084 fC expect fail got fail
noise q=1 6.945 fC expect pass got pass
write q=0 299.1 ps expect fail stated fail looser fail stricter fail
write q=0 305.1 ps expect pass stated pass looser pass stricter pass
noise q=0 50.000 fC expect pass got pass}
# the report without the lines that match `re`
proc verify_without {text re} { join [lsearch -all -inline -not -regexp [split $text \n] $re] \n }
set ::verify_reports [list \
    "complete, limits"   $good $m limits {} \
    "complete, pulses"   $good $m pulse {} \
    "complete, fights"   $good $m fight {} \
    "no noise line at qmax held" [verify_without $good {^noise q=0 }] $m limits \
        {^no noise line for Q=0 at 50.000 fC \(expect pass\)$} \
    "no noise line above the charge held" [verify_without $good {^noise q=1 7.084 }] $m limits \
        {^no noise line for Q=1 at 7.084 fC \(expect fail\)$} \
    "no write lines of one value" [verify_without $good {^write q=1 }] $m limits \
        {^no write line for Q=1 at 219.9 ps \(expect fail\); no write line for Q=1 at 225.9 ps \(expect pass\)$} \
    "a write line at another width" [string map {"write q=0 305.1 ps" "write q=0 303.1 ps"} $good] $m limits \
        {^no write line for Q=0 at 305.1 ps \(expect pass\)$} \
    "no verdict line" [verify_without $good {^pulse q=1 verdict }] $m pulse {^no pulse q=1 verdict line$} \
    "no fight line" [verify_without $good {^fight q=0 }] $m fight {^no fight q=0 line$} \
    "one peak off among lines that agree" [string map {"remeasured 102.3%" "remeasured 104.3%"} $good] $m pulse \
        {^pulse q=0 peak: reported 102.3%, remeasured 104.3% \(more than [^;]*$} \
    "another cell's report" [string map {"verify: cedar_pdff_1" "verify: cedar_pdff_2"} $good] $m limits \
        {^not a verify report of cedar_pdff_1 at ss_100C_1v60} \
]
unset m good
