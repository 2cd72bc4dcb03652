# The verdict of a netgen LVS run, read from its JSON report rather than its
# summary line (which says "match uniquely" even with W/L property errors).
# Returns the reasons for a mismatch, none for a match.
proc lvs_judge {json} {
    set f [open $json]; set txt [read $f]; close $f
    # netgen's JSON is lists and objects of strings and numbers: a Tcl list
    set tree [lindex [string map {\[ \{ \] \} , " " : " "} $txt] 0]
    set why {}
    set seen 0
    foreach circuit $tree {
        if {![dict exists $circuit name]} continue
        set name [lindex [dict get $circuit name] 0]
        incr seen
        foreach key {badnets badelements} {
            if {[dict exists $circuit $key] && [llength [dict get $circuit $key]] > 0} {
                lappend why "$name: [llength [dict get $circuit $key]] $key"
            }
        }
        if {[dict exists $circuit properties]} { lappend why "$name: property errors [lvs_flat [dict get $circuit properties]]" }
        foreach key {devices nets pins} {
            if {[dict exists $circuit $key]} {
                lassign [dict get $circuit $key] a b
                if {$key eq "pins"} { set a [lsort $a]; set b [lsort $b] }
                set a [lvs_flat $a]; set b [lvs_flat $b]
                if {$a ne $b} { lappend why "$name: $key differ: [string range $a 0 200] / [string range $b 0 200]" }
            }
        }
    }
    if {!$seen} { lappend why "no circuit in netgen's report" }
    return $why
}
proc lvs_flat {x} { string trim [regsub -all {\s+} [string map {\{ " " \} " " \" ""} $x] " "] }
