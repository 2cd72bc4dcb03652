# Made-up measurements of one pulse (at ss_100C_1v60) just inside and just
# past each limit of the judgement margins::pulsefail (char/margins.tcl): the
# peak at the band's edge and one ulp below it, the complement's trough at
# its edge and one ulp above, the end at the bound and one ulp after it, the
# peak at 50% and one ulp below (collapsed), no end at all. Each case: its
# name, the failure it must be ({} where the pulse must count) and the
# arguments {v peak trough end endmax}. Then made-up margins of a cell whose
# write-1 pulse counts and whose write-0 pulse is a runt: the cell's pulses
# must fail, naming q0 alone.
# the double next to x, up (dir 1) or down (-1); x > 0
proc ulp {x dir} {
    binary scan [binary format d $x] w i
    binary scan [binary format w [expr {$i + $dir}]] d y
    return $y
}
set v [dict get [corner ss_100C_1v60] vdd]
set endmax [margins::endbound ss_100C_1v60]
set peak [margins::peakmin $v]
set trough [margins::troughmax $v]
set end [expr {$endmax/2}]
set ::pulse_cases [list \
    "peak at the band's edge"               {}          [list $v $peak 0 $end $endmax] \
    "peak one ulp below the band's edge"    runt        [list $v [ulp $peak -1] 0 $end $endmax] \
    "trough at the band's edge"             {}          [list $v $v $trough $end $endmax] \
    "trough one ulp above the band's edge"  runt        [list $v $v [ulp $trough 1] $end $endmax] \
    "end at the bound"                      {}          [list $v $v 0 $endmax $endmax] \
    "end one ulp after the bound"           "not ended" [list $v $v 0 [ulp $endmax 1] $endmax] \
    "no end in the window"                  "not ended" [list $v $v 0 {} $endmax] \
    "peak at 50%"                           runt        [list $v [expr {$v/2}] 0 $end $endmax] \
    "peak one ulp below 50%"                collapsed   [list $v [ulp [expr {$v/2}] -1] 0 {} $endmax] \
]
# a cell's margins as char/margins.tcl writes them, the figures only
set ::pulse_margins [dict create cell cedar_pdff_1 corner ss_100C_1v60 \
    pulse_peaks [dict create q1 $v q0 [ulp $peak -1]] pulse_troughs {q1 0 q0 0} \
    pulse_ends [dict create q1 $end q0 $end] pulse_fail {q1 {} q0 runt} pulse_endmax $endmax]
unset v endmax peak trough end
