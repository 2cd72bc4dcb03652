# The README's Dependencies table lists every line of .ci/deps (what .ci/run
# installs or checks) with its kind and version. The twin: .ci/deps with one
# version changed.
proc deps_listed {deps readme} {
    set t [slurp $readme]
    set why {}; set n 0
    foreach line [split [slurp $deps] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lassign $line kind name version
        incr n
        if {[string first "\n| `$name` | $kind | $version |" $t] < 0} {
            lappend why "$kind $name $version"
        }
    }
    if {!$n} { return [list 0 "no dependency in $deps"] }
    list [expr {![llength $why]}] [expr {[llength $why] ? "not in $readme: [join $why {; }]" : "$n dependencies"}]
}
check "README lists every dependency of .ci/deps, with its version" 1 deps_listed .ci/deps README.md
check "README lists every dependency, a version changed in .ci/deps" 0 deps_listed build/damage/deps/deps README.md
