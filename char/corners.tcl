# The corner table: every view and bench reads its corners from here.
#   name            model section  VDD (V)  temperature (C)
set ::corners {
    tt_025C_1v80    tt             1.80     25
    ss_100C_1v60    ss             1.60     100
    ff_n40C_1v95    ff             1.95     -40
}
proc corner {name} {
    foreach {n sec v t} $::corners {
        if {$n eq $name} { return [dict create name $n section $sec vdd $v temp $t] }
    }
    error "no corner '$name' (corners: [join [dict keys $::corners] {, }])"
}
