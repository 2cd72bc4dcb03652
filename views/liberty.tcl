#!/usr/bin/env tclsh
# Liberty writer: turns the characterisation of char/nldm.tcl into NLDM
# Liberty with the kit's units, thresholds and conventions.
#   tclsh views/liberty.tcl cell <cell> <corner> <char.tcl> <out.lib>
#   tclsh views/liberty.tcl merge <corner> <out.lib> <cell.lib> ...
set here [file dirname [info script]]
source [file join $here .. cells library.tcl]
source [file join $here .. char corners.tcl]

# Six significant digits: past them a figure is the solver's rounding, which
# would make the committed Liberty differ from a rebuild on another host.
proc num {x} { format %.10f [format %.6g $x] }
proc nums {l} { join [lmap x $l {num $x}] ", " }
proc quoted {row} { return "\"[nums $row]\"" }
# The rest of a table group after its template name: indexes and values.
proc table {tmpl indent idx1 {idx2 {}} vals} {
    set p [string repeat " " $indent]
    set s "$tmpl) \{\n"
    append s "$p    index_1([quoted $idx1]);\n"
    if {[llength $idx2]} {
        append s "$p    index_2([quoted $idx2]);\n"
        set rows {}
        foreach row $vals { lappend rows [quoted $row] }
        append s "$p    values([join $rows ", \\\n$p           "]);\n"
    } else {
        append s "$p    values([quoted $vals]);\n"
    }
    append s "$p\}\n"
    return $s
}

proc header {cornername} {
    set c [corner $cornername]
    dict with c {}
    return "library (\"cedar__$cornername\") \{
    technology(\"cmos\");
    delay_model : \"table_lookup\";
    time_unit : \"1ns\";
    voltage_unit : \"1V\";
    leakage_power_unit : \"1nW\";
    current_unit : \"1mA\";
    pulling_resistance_unit : \"1kohm\";
    capacitive_load_unit(1.0000000000, \"pf\");
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : \"$cornername\";
    in_place_swap_mode : \"match_footprint\";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : [num $temp];
    nom_voltage : [num $vdd];
    voltage_map(\"VPWR\", [num $vdd]);
    voltage_map(\"VPB\", [num $vdd]);
    voltage_map(\"VGND\", 0.0000000000);
    voltage_map(\"VNB\", 0.0000000000);
    operating_conditions (\"$cornername\") {
        voltage : [num $vdd];
        process : 1.0000000000;
        temperature : [num $temp];
        tree_type : \"balanced_tree\";
    }
    lu_table_template (\"del_1_5_5\") {
        variable_1 : \"input_net_transition\";
        variable_2 : \"total_output_net_capacitance\";
        index_1(\"1, 2, 3, 4, 5\");
        index_2(\"1, 2, 3, 4, 5\");
    }
    lu_table_template (\"vio_3_3_1\") {
        variable_1 : \"related_pin_transition\";
        variable_2 : \"constrained_pin_transition\";
        index_1(\"1, 2, 3\");
        index_2(\"1, 2, 3\");
    }
    lu_table_template (\"constraint_3_0_1\") {
        variable_1 : \"related_pin_transition\";
        index_1(\"1, 2, 3\");
    }
    power_lut_template (\"power_inputs_1\") {
        variable_1 : \"input_transition_time\";
        index_1(\"1, 2, 3, 4, 5\");
    }
    power_lut_template (\"power_outputs_1\") {
        variable_1 : \"input_transition_time\";
        variable_2 : \"total_output_net_capacitance\";
        index_1(\"1, 2, 3, 4, 5\");
        index_2(\"1, 2, 3, 4, 5\");
    }
"
}

proc mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }

proc cellgroup {cell ch} {
    set info [cellinfo $cell]
    dict with info {}
    if {$kind ne "ff"} { error "no Liberty model for kind '$kind'" }
    dict with ch {}
    set rise [expr {$edge eq "rise"}]
    set on [expr {$rise ? $clock : "!$clock"}]
    set ttype [expr {$rise ? "rising_edge" : "falling_edge"}]
    set cedge [expr {$rise ? "rising" : "falling"}]
    # an active-low asynchronous clear (reset) or preset (set) pin
    lassign [asyncpin [dict get $::library $cell]] apin aval
    set agroup [expr {$aval eq 1 ? "preset" : "clear"}]
    # the states leakage was measured in: Q and D equal, the clock active or
    # idle, the asynchronous pin inactive
    set act [expr {$rise ? $clock : "!$clock"}]
    set idl [expr {$rise ? "!$clock" : $clock}]
    if {$apin ne ""} { append act "&$apin"; append idl "&$apin" }
    set s "    cell (\"$cell\") {\n"
    append s "        area : [num $area];\n"
    append s "        cell_footprint : \"[regsub {_[0-9]+$} $cell {}]\";\n"
    append s "        cell_leakage_power : [num [expr {$leakage*1e9}]];\n"
    foreach {key when} [list q0_active "$act&!$data&!$output" q0_inactive "$idl&!$data&!$output" \
                             q1_active "$act&$data&$output" q1_inactive "$idl&$data&$output"] {
        append s "        leakage_power () {\n            value : [num [expr {[dict get $ch leakage_$key]*1e9}]];\n            when : \"$when\";\n        }\n"
    }
    append s "        ff (\"IQ\",\"IQ_N\") {\n"
    if {$apin ne ""} { append s "            $agroup : \"!$apin\";\n" }
    append s "            clocked_on : \"$on\";\n            next_state : \"$data\";\n        }\n"
    append s "        pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n            related_bias_pin : \"VNB\";\n            voltage_name : \"VGND\";\n        }\n"
    append s "        pg_pin (\"VNB\") {\n            pg_type : \"pwell\";\n            physical_connection : \"device_layer\";\n            voltage_name : \"VNB\";\n        }\n"
    append s "        pg_pin (\"VPB\") {\n            pg_type : \"nwell\";\n            physical_connection : \"device_layer\";\n            voltage_name : \"VPB\";\n        }\n"
    append s "        pg_pin (\"VPWR\") {\n            pg_type : \"primary_power\";\n            related_bias_pin : \"VPB\";\n            voltage_name : \"VPWR\";\n        }\n"
    # clock pin
    set cr [expr {[mean $clk_cap_rise]*1e12}]; set cf [expr {[mean $clk_cap_fall]*1e12}]
    append s "        pin (\"$clock\") {\n            clock : \"true\";\n            direction : \"input\";\n"
    append s "            capacitance : [num [expr {($cr+$cf)/2}]];\n            rise_capacitance : [num $cr];\n            fall_capacitance : [num $cf];\n"
    append s "            max_transition : 1.5000000000;\n            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append s "            internal_power () {\n"
    append s "                rise_power (\"power_inputs_1\"[table {} 16 $slews {} $clk_power_rise]"
    append s "                fall_power (\"power_inputs_1\"[table {} 16 $slews {} $clk_power_fall]"
    append s "            }\n"
    append s "            timing () {\n                related_pin : \"$clock\";\n                timing_type : \"min_pulse_width\";\n"
    append s "                rise_constraint (\"constraint_3_0_1\"[table {} 16 $cslews {} [expr {$rise ? $mpw_high : $mpw_low}]]"
    append s "                fall_constraint (\"constraint_3_0_1\"[table {} 16 $cslews {} [expr {$rise ? $mpw_low : $mpw_high}]]"
    append s "            }\n        }\n"
    # data pin
    set dr [expr {[mean $d_cap_rise]*1e12}]; set df [expr {[mean $d_cap_fall]*1e12}]
    append s "        pin (\"$data\") {\n            clock : \"false\";\n            direction : \"input\";\n"
    append s "            capacitance : [num [expr {($dr+$df)/2}]];\n            rise_capacitance : [num $dr];\n            fall_capacitance : [num $df];\n"
    append s "            max_transition : 1.5000000000;\n            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append s "            internal_power () {\n"
    append s "                rise_power (\"power_inputs_1\"[table {} 16 $slews {} $d_power_rise]"
    append s "                fall_power (\"power_inputs_1\"[table {} 16 $slews {} $d_power_fall]"
    append s "            }\n"
    foreach kind {setup hold} {
        append s "            timing () {\n                related_pin : \"$clock\";\n                timing_type : \"${kind}_$cedge\";\n"
        append s "                rise_constraint (\"vio_3_3_1\"[table {} 16 $cslews $cslews [dict get $ch ${kind}_rise]]"
        append s "                fall_constraint (\"vio_3_3_1\"[table {} 16 $cslews $cslews [dict get $ch ${kind}_fall]]"
        append s "            }\n"
    }
    append s "        }\n"
    # asynchronous pin: recovery and removal against the clock, its narrowest pulse
    if {$apin ne ""} {
        set ac [expr {$async_cap*1e12}]
        append s "        pin (\"$apin\") {\n            clock : \"false\";\n            direction : \"input\";\n"
        append s "            capacitance : [num $ac];\n"
        append s "            max_transition : 1.5000000000;\n            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        foreach kind {recovery removal} {
            append s "            timing () {\n                related_pin : \"$clock\";\n                timing_type : \"${kind}_$cedge\";\n"
            append s "                rise_constraint (\"vio_3_3_1\"[table {} 16 $cslews $cslews [dict get $ch ${kind}_rise]]"
            append s "            }\n"
        }
        append s "            timing () {\n                related_pin : \"$apin\";\n                timing_type : \"min_pulse_width\";\n"
        append s "                fall_constraint (\"constraint_3_0_1\"[table {} 16 $cslews {} $async_mpw]"
        append s "            }\n        }\n"
    }
    # output
    append s "        pin (\"$output\") {\n            direction : \"output\";\n            function : \"IQ\";\n"
    append s "            max_capacitance : [num $maxcap];\n            max_transition : 1.5000000000;\n"
    append s "            power_down_function : \"(!VPWR + VGND)\";\n            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append s "            internal_power () {\n                related_pin : \"$clock\";\n"
    append s "                rise_power (\"power_outputs_1\"[table {} 16 $slews $loads $q_power_rise]"
    append s "                fall_power (\"power_outputs_1\"[table {} 16 $slews $loads $q_power_fall]"
    append s "            }\n"
    append s "            timing () {\n                related_pin : \"$clock\";\n                timing_sense : \"non_unate\";\n                timing_type : \"$ttype\";\n"
    foreach {grp key} {cell_rise cell_rise cell_fall cell_fall rise_transition transition_rise fall_transition transition_fall} {
        append s "                $grp (\"del_1_5_5\"[table {} 16 $slews $loads [dict get $ch $key]]"
    }
    append s "            }\n"
    if {$apin ne ""} {
        # a clear makes Q fall as its pin falls, a preset makes it rise
        set qdir [expr {$agroup eq "clear" ? "fall" : "rise"}]
        append s "            timing () {\n                related_pin : \"$apin\";\n"
        append s "                timing_sense : \"[expr {$agroup eq "clear" ? "positive_unate" : "negative_unate"}]\";\n"
        append s "                timing_type : \"$agroup\";\n"
        append s "                cell_$qdir (\"del_1_5_5\"[table {} 16 $slews $loads $async_delay]"
        append s "                ${qdir}_transition (\"del_1_5_5\"[table {} 16 $slews $loads $async_transition]"
        append s "            }\n"
    }
    append s "        }\n    }\n"
    return $s
}

proc writefile {out text} {
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts -nonewline $f $text; close $f
    file rename -force $out.tmp $out
}

switch -- [lindex $argv 0] {
    cell {
        lassign $argv - cell cornername charfile out
        if {[llength $argv] != 5} { puts stderr "usage: liberty.tcl cell <cell> <corner> <char.tcl> <out.lib>"; exit 2 }
        if {![file exists $charfile]} { puts stderr "liberty: no characterisation $charfile"; exit 2 }
        set f [open $charfile]; set ch [read $f]; close $f
        if {[dict get $ch cell] ne $cell || [dict get $ch corner] ne $cornername} {
            puts stderr "liberty: $charfile is for [dict get $ch cell] at [dict get $ch corner]"; exit 2
        }
        if {[catch {corner $cornername} err] || [catch {cellgroup $cell $ch} body]} {
            puts stderr "liberty: $cell $cornername: [expr {[info exists body] ? $body : $err}]\n$::errorInfo"; exit 2
        }
        writefile $out "/* $cell at $cornername: generated by views/liberty.tcl from char/nldm.tcl\n   (extracted netlist with R and C); do not edit. */\n[header $cornername]$body\}\n"
        puts "liberty: wrote $out"
    }
    merge {
        lassign $argv - cornername out
        set body ""
        foreach lib [lrange $argv 3 end] {
            set f [open $lib]; set t [read $f]; close $f
            # the cell group of each single-cell library
            set i [string first "    cell (" $t]
            set j [string last "\}" $t]
            if {$i < 0} { puts stderr "liberty: no cell in $lib"; exit 2 }
            append body [string range $t $i [expr {$j - 1}]]
        }
        writefile $out "/* cedar at $cornername: every cell, merged by views/liberty.tcl. */\n[header $cornername]$body\}\n"
        puts "liberty: wrote $out"
    }
    default { puts stderr "usage: liberty.tcl cell|merge ..."; exit 2 }
}
