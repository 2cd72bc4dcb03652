# The README's Dependencies table lists every line of .ci/deps (what .ci/run
# installs or checks) with its kind and version. The planted case: .ci/deps
# with its first tool's version changed (mk/ci.mk), the other lines intact: the
# check must name that tool alone.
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
# the tool whose version the damaged copy changes
if {![regexp -line {^tool\s+(\S+)} [slurp .ci/deps] - firsttool]} { set firsttool "(no tool in .ci/deps)" }
fault "README lists every dependency, $firsttool's version changed in .ci/deps" "^not in README\\.md: tool $firsttool \\S+$" deps_listed build/damage/deps/deps README.md
