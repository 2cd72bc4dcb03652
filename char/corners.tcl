# The corner table: every view and bench reads its corners from here.
#   name            model section  VDD (V)  temperature (C)
set ::corners {
    tt_025C_1v80    tt             1.80     25
    ss_100C_1v60    ss             1.60     100
    ff_n40C_1v95    ff             1.95     -40
}
# Kit corners a sky130 user signs off at where cedar has no Liberty yet: each
# cell's capture is tried there (char/goals.tcl), a failure a row of
# docs/unmet.md.
set ::probe_corners {
    ss_n40C_1v60    ss             1.60     -40
}
proc corner {name} {
    foreach {n sec v t} [concat $::corners $::probe_corners] {
        if {$n eq $name} { return [dict create name $n section $sec vdd $v temp $t] }
    }
    error "no corner '$name' (corners: [join [cornernames [concat $::corners $::probe_corners]] {, }])"
}
proc cornernames {table} { lmap {n - - -} $table {set n} }
# for make: `tclsh char/corners.tcl library|probe` prints those corners' names
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $::argv 0] {
        library { puts [cornernames $::corners] }
        probe   { puts [cornernames $::probe_corners] }
        default { puts stderr "usage: tclsh char/corners.tcl library|probe"; exit 2 }
    }
}
