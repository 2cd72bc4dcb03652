# The goals each cell is judged by: the figure, its goal, how it is measured
# and, for a miss, why. The datasheet's targets (char/report.tcl) and the one
# list of figures not yet met (docs/unmet.md, char/unmet.tcl) are both made
# here from the measurements in build/, so a figure that becomes met leaves
# the list by itself.
source [file join [file dirname [info script]] flop.tcl]
source [file join [file dirname [info script]] .. tech kit.tcl]

namespace eval goals {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # one entry per goal, in the datasheet's order:
    #   figure   its name, as the datasheet and the list print it
    #   kind     ratio:    key of the derived figures (goals::figures) at corner,
    #                      over the kit reference's, at most `limit`
    #            negative: key at corner below zero
    #            atmost:   key at corner at most `limit` (in the key's unit, s)
    #            load:     the cell's max_capacitance at least the kit
    #                      reference's (its Liberty at corner)
    #            capture:  the capture bench after extraction matches at corner
    #            margin:   the write margin (char/margins.tcl) at corner at
    #                      least `limit`
    #   why      the reason of a miss; `cells` overrides it per cell
    variable table {
        tsq_tt {
            figure "Tsu+Tcq at tt_025C_1v80" kind ratio key sum corner tt_025C_1v80 limit 0.60 unit ps scale 1e12 fmt %.0f
            why "the pulse opens the latch later than the kit's master passes D"
        }
        tsq_ss {
            figure "Tsu+Tcq at ss_100C_1v60" kind ratio key sum corner ss_100C_1v60 limit 0.60 unit ps scale 1e12 fmt %.0f
            why "the pulse opens the latch later than the kit's master passes D"
        }
        area {
            figure "area" kind ratio key area corner tt_025C_1v80 limit 1.00 unit um2 scale 1 fmt %.2f
            why "each flop carries its own pulse generator (P1, P2, N1, N2, the NAND and its inverter): one site more than the kit flop; the shared generator of use case 2 spreads it over a bank"
        }
        energy {
            figure "energy per cycle, D idle, at tt_025C_1v80" kind ratio key eidle corner tt_025C_1v80 limit 1.00 unit fJ scale 1e15 fmt %.1f
            why "the generator switches at every clock edge whatever D does, and at every active edge its pass device (P2; N2 in the falling-edge cell) fights the device that holds W"
        }
        setup {
            figure "setup at tt_025C_1v80" kind negative key setup corner tt_025C_1v80 unit ps scale 1e12 fmt %.0f
            why "the pulse closes the latch before D has passed"
        }
        dmin {
            figure "Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80" kind atmost key dmin corner tt_025C_1v80 limit 0 unit ps scale 1e12 fmt %.0f
            why "the pulse keeps the latch open after the active edge, so D must hold past it longer than Q takes to change: a flop fed straight by another one needs a hold delay of Dmin between them (the block's hold buffers)"
        }
        load {
            figure "largest load on the output" kind load corner tt_025C_1v80
            why "the keeper's feedback reads Q: a slow Q under a heavy load pulls the kept node back after the pulse (the cell's CDL says at which load captures fail); a keeper fed by its own inverter costs two devices and about two sites"
            cells {
                cedar_pdff_2 "Q must reach 90% of the rail within 0.9 periods at ff: captures hold to 155 fF at ff, and dfxtp_2 itself holds 187 fF on the same bench, not its Liberty's figure"
                cedar_pdff_4 "Q must reach 90% of the rail within 0.9 periods at ff: captures hold to 290 fF at ff, and dfxtp_4 itself holds 362 fF on the same bench, not its Liberty's figure"
            }
        }
        margin_tt {
            figure "write margin at tt_025C_1v80" kind margin corner tt_025C_1v80 limit 0.0
            why "the generator's pulse does not write the latch at the typical corner: it falls short of the rail (a runt) or the clock ends it"
        }
        margin_ff {
            figure "write margin at ff_n40C_1v95" kind margin corner ff_n40C_1v95 limit 0.0
            why "the generator's pulse does not write the latch at the fast corner: it falls short of the rail (a runt) or the clock ends it"
        }
        margin_ss100 {
            figure "write margin at ss_100C_1v60" kind margin corner ss_100C_1v60 limit 0.30
            why "the pulse is too narrow for the latch to be written with room to spare at the slow corner"
        }
        margin_ssn40 {
            figure "write margin at ss_n40C_1v60" kind margin corner ss_n40C_1v60 limit 0.30
            why "the pulse is too narrow for the latch to be written with room to spare at the slow corner"
        }
        capture_ss_n40C {
            figure "capture at ss_n40C_1v60" kind capture corner ss_n40C_1v60
            why "at ss, -40 C, 1.60 V P2 (hvt, its gate at VGND) raises W to only about 0.72 V against N2, N1 never pulls Z down, and the pulse lasts until CLK falls: the latch is open while D changes (extracted, every rising-edge cell)"
        }
    }
}

proc goals::slurp {file} {
    variable root
    set f [file join $root $file]
    if {![file exists $f]} { error "no measurement $file (made by make)" }
    # read by the checks (tests/run.tcl): a measurement this run did not make fails
    if {[info commands ::built] ne ""} { ::built $f }
    set h [open $f]; set t [read $h]; close $h
    return $t
}

# Derived figures of one measurement (char/measure.tcl's dict): worst cases
# over the two data and output edges.
proc goals::figures {m} {
    set tcq [expr {max([dict get $m tcq_rise], [dict get $m tcq_fall])}]
    set tcqmin [expr {min([dict get $m tcq_rise], [dict get $m tcq_fall])}]
    set su [expr {max([dict get $m setup_rise], [dict get $m setup_fall])}]
    set h [expr {max([dict get $m hold_rise], [dict get $m hold_fall])}]
    # Tsu + Tcq per data edge: a rising D gives a rising Q
    set sum [expr {max([dict get $m setup_rise] + [dict get $m tcq_rise], [dict get $m setup_fall] + [dict get $m tcq_fall])}]
    set idle [expr {([dict get $m energy_idle0] + [dict get $m energy_idle1]) / 2}]
    set f [dict create tcq $tcq setup $su hold $h sum $sum dmin [expr {$h - $tcqmin}] \
        etog [dict get $m energy_toggle] eidle $idle leak [dict get $m leakage] area [dict get $m area]]
    foreach k {recovery removal async_delay} { if {[dict exists $m $k]} { dict set f $k [dict get $m $k] } }
    return $f
}
proc goals::measured {cell corner} { figures [slurp build/$cell/meas_$corner.tcl] }
# The margins of a cell at a corner (char/margins.tcl's dict).
proc goals::margins {cell corner} { slurp build/$cell/margins_$corner.tcl }

# The rows of a list of figures not yet met (char/unmet.tcl writes it): each
# line of its table after the header and the rule, as {cell figure goal
# measured why}.
proc goals::rows {md} {
    set h [open $md]; set t [read $h]; close $h
    lmap line [lrange [regexp -all -inline -line {^\|.*\|$} $t] 2 end] {
        lmap x [split [string trim $line |] |] {string trim $x}
    }
}

# The max_capacitance of a kit cell's output in the kit's Liberty at a corner
# (pF). The Liberty (13 MB) is read once per corner.
proc goals::kitmaxcap {ref pin corner} {
    variable kitlib
    set lib [kit::path libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib]
    if {![info exists kitlib($corner)]} { set h [open $lib]; set kitlib($corner) [read $h]; close $h }
    set t $kitlib($corner)
    set at [string first "cell (\"sky130_fd_sc_hd__$ref\")" $t]
    if {$at < 0} { error "no cell $ref in $lib" }
    set at [string first "pin (\"$pin\")" $t $at]
    set end [string first "cell (" $t [expr {$at + 1}]]
    if {$at < 0 || ![regexp {max_capacitance : ([0-9.eE+-]+)} [string range $t $at $end] - c]} {
        error "no max_capacitance of $ref's $pin in $lib"
    }
    return $c
}

# One goal of one cell from `m`, a dict of what it reads (see evaluate):
# {figure goal measured value met why}, `value` the number judged.
proc goals::judge {cell id m} {
    variable table
    set g [dict get $table $id]
    set info [cellinfo $cell]
    set ref [dict get $info ref]
    dict with g {}
    switch $kind {
        ratio {
            set a [dict get $m cell $key]; set b [dict get $m ref $key]
            set value [expr {$a / $b}]
            set goal [format "<= %.2f x %s's" $limit $ref]
            set measured [format "%.2f x (%s against %s %s)" $value \
                [format $fmt [expr {$a*$scale}]] [format $fmt [expr {$b*$scale}]] $unit]
            set met [expr {$value <= $limit}]
        }
        negative {
            set value [dict get $m cell $key]
            set goal "< 0 $unit"
            set measured "[format $fmt [expr {$value*$scale}]] $unit"
            set met [expr {$value < 0}]
        }
        atmost {
            set value [dict get $m cell $key]; set b [dict get $m ref $key]
            set goal "<= [format $fmt [expr {$limit*$scale}]] $unit (a flop feeds another with no delay between, as $ref does)"
            set measured "[format $fmt [expr {$value*$scale}]] $unit ($ref: [format $fmt [expr {$b*$scale}]] $unit)"
            set met [expr {$value <= $limit}]
        }
        load {
            set value [dict get $m maxcap]; set kitcap [dict get $m kitcap]
            set goal [format ">= %.0f fF (%s's max_capacitance, kit Liberty %s)" [expr {$kitcap*1e3}] $ref $corner]
            set measured [format "%.0f fF (max_capacitance, captures held at every corner)" [expr {$value*1e3}]]
            set met [expr {$value >= $kitcap}]
        }
        margin {
            set value [dict get $m margin]
            set goal [format ">= %+.0f%% (pulse width / minimum write width - 1)" [expr {$limit*100}]]
            # a failed pulse (char/margins.tcl) says why
            set fails [lmap q {q1 q0} {expr {[dict exists $m pulse_fail $q] && [dict get $m pulse_fail $q] ne "" ? "$q [dict get $m pulse_fail $q]" : [continue]}}]
            set measured [format "%+.0f%% (pulse %.0f ps%s, minimum write width %.0f ps)" [expr {$value*100}] \
                [expr {[dict get $m pulse_width]*1e12}] [expr {[llength $fails] ? ": [join $fails {, }]" : ""}] [expr {[dict get $m write_min]*1e12}]]
            set met [expr {$value >= $limit}]
        }
        capture {
            set line [dict get $m capture]
            if {![regexp {^capture: \S+ \S+ (\d+) bits.*: (match|MISMATCH)$} $line - n verdict]} {
                error "$cell: no capture verdict at $corner: $line"
            }
            set value [expr {$verdict eq "match"}]
            set goal "$n random bits captured after extraction"
            set measured [expr {$value ? "captured" : "not captured (Q differs from the Verilog model)"}]
            set met $value
        }
    }
    if {[dict exists $g cells] && [dict exists [dict get $g cells] $cell]} { set why [dict get $g cells $cell] }
    dict create figure $figure goal $goal measured $measured value $value met $met why $why
}

# Every goal of a cell, measured from build/: a list of judge's dicts.
proc goals::evaluate {cell} {
    variable table
    set info [cellinfo $cell]
    set ref [dict get $info ref]
    set out {}
    dict for {id g} $table {
        # a cell without a pulse has no write margin
        if {[dict get $g kind] eq "margin" && ![dict exists $info pulse]} continue
        set k [dict get $g corner]
        set m {}
        switch [dict get $g kind] {
            ratio - atmost { set m [dict create cell [measured $cell $k] ref [measured kit/$ref $k]] }
            negative { set m [dict create cell [measured $cell $k]] }
            load     { set m [dict create maxcap [dict get $info maxcap] kitcap [kitmaxcap $ref [dict get $info output] $k]] }
            capture  { set m [dict create capture [lindex [split [slurp build/$cell/capture_$k.rpt] \n] 0]] }
            margin   { set m [margins $cell $k] }
        }
        lappend out [judge $cell $id $m]
    }
    return $out
}
