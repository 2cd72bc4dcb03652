# The verdict of a netgen LVS run, read from its JSON report rather than its
# summary line (which says "match uniquely" even with W/L property errors).
# Returns the reasons for a mismatch, none for a match.
package require json
proc lvs_judge {json} {
    set f [open $json]; set txt [read $f]; close $f
    set tree [json::json2dict $txt]
    set why {}
    set seen 0
    foreach circuit $tree {
        if {![dict exists $circuit name]} continue
        set name [lindex [dict get $circuit name] 0]
        incr seen
        # each bad group: the layout's nets or devices, then the reference's
        foreach key {badnets badelements} {
            if {[dict exists $circuit $key] && [llength [dict get $circuit $key]] > 0} {
                set groups [lmap g [dict get $circuit $key] {
                    lassign $g lay ref
                    format "layout {%s} / reference {%s}" [lvs_names $lay] [lvs_names $ref]
                }]
                lappend why "$name: [llength [dict get $circuit $key]] $key: [join $groups {, }]"
            }
        }
        # each property error: the layout's device and values, then the reference's
        if {[dict exists $circuit properties]} {
            set errs [lmap e [dict get $circuit properties] {
                lassign $e lay ref
                format "layout %s / reference %s" [lvs_props $lay] [lvs_props $ref]
            }]
            lappend why "$name: property errors: [join $errs {, }]"
        }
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
# the names in a side of a bad group: {name {connections}} each
proc lvs_names {side} { join [lmap n $side {lindex $n 0}] " " }
# a device and its differing properties: {device {{name value} ...}}
proc lvs_props {side} {
    lassign $side dev props
    return "$dev [join [lmap p $props {join $p =}] { }]"
}
proc lvs_flat {x} { string trim [regsub -all {\s+} [string map {\{ " " \} " " \" ""} $x] " "] }
