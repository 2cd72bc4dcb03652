# Pin access on the sky130hd grid (flow/pinaccess.tcl, `make pinaccess`):
# every cedar signal pin has at least two on-grid li1-met1 access points.
# The damaged copy shrinks the data pin's li1 (tests/cases/lef_damage.tcl).
proc pinaccess_ok {rpt cells} {
    set t [slurp $rpt]
    if {![regexp -line {^pinaccess: (PASS|FAIL)(.*)$} $t line verdict]} { return [list 0 "no verdict in $rpt"] }
    foreach c $cells {
        if {![regexp -line "^pinaccess: $c \\S+ \\d+ points" $t]} { return [list 0 "$c not reported in $rpt"] }
    }
    list [expr {$verdict eq "PASS"}] $line
}
set cells [dict keys $::library]
check "pin access: two on-grid points per signal pin" 1 pinaccess_ok build/pinaccess.rpt $cells
check "pin access, data pin li1 shrunk" 0 pinaccess_ok build/damage/pinaccess/pinaccess.rpt $cells
