# Pin access on the sky130hd grid (flow/pinaccess.tcl, `make pinaccess`):
# every cedar signal pin has at least two on-grid li1-met1 access points,
# judged pin by pin from the report's lines against the minimum it states.
# The planted cases (mk/pinaccess.mk) damage the first cell's data pin alone,
# the other cells intact: its li1 shrunk (no point), cut to one point (one
# short: must fail naming that pin alone) and to exactly two (must pass).
proc pinaccess_ok {rpt cells} {
    set t [slurp $rpt]
    if {![regexp -line {^# pinaccess: .* at least (\d+) per pin$} $t - min]} { return [list 0 "no minimum stated in $rpt"] }
    if {![regexp -line {^pinaccess: (PASS|FAIL)} $t - verdict]} { return [list 0 "no verdict in $rpt"] }
    set why {}; set few {}; set n 0
    foreach {- c p points} [regexp -all -inline -line {^pinaccess: (\S+) (\S+) (\d+) points$} $t] {
        if {$c ni $cells} continue
        incr n
        if {$points < $min} { lappend few "$c $p ($points)" }
    }
    # every signal pin the library table gives a cell is reported
    foreach c $cells {
        set info [cellinfo $c]
        foreach k {clock data output reset set} {
            if {![dict exists $info $k]} continue
            foreach p [dict get $info $k] {
                if {![regexp -line "^pinaccess: $c $p \\d+ points$" $t]} { lappend why "$c $p not reported" }
            }
        }
    }
    if {[llength $few]} { lappend why "fewer than $min access points: [join $few {, }]" }
    if {($verdict eq "PASS") != ![llength $few]} { lappend why "the report's verdict is $verdict" }
    list [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "$n pins, each with at least $min access points"}]
}
set cells [dict keys $::library]
set pacell [lindex $cells 0]
set papin [lindex [dict get [cellinfo $pacell] data] 0]
check "pin access: two on-grid points per signal pin" 1 pinaccess_ok build/pinaccess.rpt $cells
fault "pin access, $pacell's data pin li1 shrunk" "^fewer than \\d+ access points: $pacell $papin \\(0\\)$" pinaccess_ok build/damage/pinaccess/shrink/pinaccess.rpt $cells
fault "pin access, $pacell's data pin cut to one point" "^fewer than \\d+ access points: $pacell $papin \\(1\\)$" pinaccess_ok build/damage/pinaccess/points_1/pinaccess.rpt $cells
check "pin access, $pacell's data pin cut to two points" 1 pinaccess_ok build/damage/pinaccess/points_2/pinaccess.rpt $cells
