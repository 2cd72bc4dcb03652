# Sign-off timing of the routed block with OpenSTA at one corner: the kit's
# Liberty from $PDK_ROOT and cedar's own Liberty of that corner, the routed
# netlist, its SDC and the parasitics OpenRCX extracted after routing.
# Env: BLOCK_CORNER, BLOCK_LIBS (kit lib first, then cedar's), BLOCK_V,
#      BLOCK_SDC, BLOCK_SPEF, BLOCK_TOP, BLOCK_CELLS (the cedar cells).
# Run: sta -no_init -exit flow/block/sta.tcl. Prints, for the checks to read,
#   sta: <corner> libs <lib> ... (each with the file it came from)
#   sta: <corner> setup|hold wns <ns> tns <ns> violations <n> endpoints <n>
#   sta: <corner> cedar <cell> instances <n> setup|hold|recovery|removal worst <ns> at <pin> library <time> ns from <lib>
#   sta: <corner> cedar <cell> instances <n> setup|hold|recovery|removal none   (no such check)
# (recovery and removal for a cell with an asynchronous pin), then the worst
# path of each into a cedar flop in full, and "sta: <corner> done" last.
source [file join [file dirname [info script]] .. .. cells library.tcl]
set corner $env(BLOCK_CORNER)
foreach l $env(BLOCK_LIBS) { read_liberty $l }
read_verilog $env(BLOCK_V)
link_design $env(BLOCK_TOP)
read_sdc $env(BLOCK_SDC)
read_spef $env(BLOCK_SPEF)
set_propagated_clock [all_clocks]
foreach lib [get_libs *] { puts "sta: $corner lib [get_name $lib] [get_property $lib filename]" }

# totals over every timing endpoint
foreach {kind min_max} {setup max hold min} {
    set viol 0; set tns 0.0; set n 0; set wns 1e30
    foreach path [find_timing_paths -path_delay $min_max -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
        incr n
        set s [get_property $path slack]
        if {$s < $wns} { set wns $s }
        if {$s < 0} { incr viol; set tns [expr {$tns + $s}] }
    }
    puts [format "sta: %s %s wns %.3f tns %.3f violations %d endpoints %d" $corner $kind $wns $tns $viol $n]
}

# the worst check into each cedar cell, with the constraint OpenSTA took from
# the Liberty the cell was read from
set full {}
set datapins {}
foreach p [all_registers -data_pins] { dict set datapins [get_full_name $p] 1 }
foreach cell $env(BLOCK_CELLS) {
    set insts [get_cells -hierarchical -filter "ref_name == $cell" *]
    set lc [get_lib_cells */$cell]
    set from [expr {[llength $lc] ? [get_property [get_property [lindex $lc 0] library] filename] : "nowhere"}]
    if {![llength $insts]} { puts "sta: $corner cedar $cell instances 0"; continue }
    # its data pins (cells/library.tcl), whose checks are setup and hold, and
    # its asynchronous pin, whose checks are recovery and removal
    set info [cellinfo $cell]
    set dpin [dict get $info data]
    lassign [asyncpin $info] apin
    set ends {}; set aends {}
    foreach p [get_pins -of_objects $insts -filter "direction == input"] {
        if {[dict exists $datapins [get_full_name $p]] && [get_name $p] eq $dpin} { lappend ends $p }
        if {$apin ne "" && [get_name $p] eq $apin} { lappend aends $p }
    }
    set checks [list setup max $ends hold min $ends]
    if {$apin ne ""} { lappend checks recovery max $aends removal min $aends }
    foreach {kind min_max to} $checks {
        # (no path when the Liberty has no such check: OpenSTA refuses the
        # pins, or finds a path of another role, unconstrained)
        if {[catch {find_timing_paths -path_delay $min_max -to $to -group_path_count 1} paths]} { set paths {} }
        if {![llength $paths] || [[lindex $paths 0] check_role] ne $kind} {
            puts "sta: $corner cedar $cell instances [llength $insts] $kind none"; continue
        }
        set path [lindex $paths 0]
        set ep [get_full_name [get_property $path endpoint]]
        # (report_checks frees the path ends found before: read them first)
        set slack [get_property $path slack]
        # the constraint is the required time less the capture clock arrival
        # and uncertainty; read it from the report, as OpenSTA prints it
        sta::redirect_string_begin
        report_checks -path_delay $min_max -to $ep -digits 4
        set rep [sta::redirect_string_end]
        set lib none
        regexp -line "^\\s*(-?\[0-9.\]+)\\s+\[-0-9.\]+\\s+library $kind time" $rep - lib
        puts [format "sta: %s cedar %s instances %d %s worst %.3f at %s library %s ns from %s" \
            $corner $cell [llength $insts] $kind $slack $ep $lib $from]
        append full "\n$rep"
    }
}
puts $full
puts "sta: $corner done"
