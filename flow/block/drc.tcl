# Magic DRC (style drc(full), which holds the tap-coverage rules LU.2/LU.3 the
# KLayout deck lacks) of the merged block GDS, flattened so that every shape,
# kit cell and cedar cell alike, is checked in its real surroundings.
# Env: BLOCK_GDS, BLOCK_TOP. Run with flow/magic.sh.
# Prints "drc: <top> <count>", then each rule with its count and first boxes (um).
set top $env(BLOCK_TOP)
drc off
gds read $env(BLOCK_GDS)
load $top
select top cell
flatten ${top}_flat
load ${top}_flat
select top cell
drc euclidean on
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "drc: $top $n"
foreach {why boxes} [drc listall why] {
    puts [format "  %-70s %d" [string range $why 0 69] [llength $boxes]]
    foreach b [lrange $boxes 0 4] {
        puts "    [lmap v $b {format %.3f [expr {$v * [cif scale out]}]}]"
    }
}
quit -noprompt
