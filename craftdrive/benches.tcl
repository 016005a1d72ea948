namespace eval craftdrive::benches {
    # Gate stimulus of the bare switch, in seconds
    variable ramp 50e-12
    variable gap 75e-12
    variable well_delay 100e-12

    variable switch_ports {PLATE VDD VDD2 VSS GN1 GP1 GN3 GP3 GWV GWH DVDD}

    # Cycle 0 is idle, with the plate held low in VDD mode. Three cycles in each
    # mode leave a steady middle cycle for the energy, clear of the mode changes.
    variable bare_modes {idle vdd vdd vdd vdd2 vdd2 vdd2 vdd}

    variable bare_start {GN1 vdd2 GP1 vdd2 GN3 vdd2 GP3 vdd GWV 0 GWH vdd2}
}

proc craftdrive::benches::write_all {record_path outdir} {
    set record [craftdrive::record::read $record_path]
    set source [source_name $record_path]
    craftdrive::util::write_file [file join $outdir switching_unit.sp] [switching $record $source]
    craftdrive::util::write_file [file join $outdir energy_unit.sp] [energy $record $source]
    craftdrive::util::write_file [file join $outdir static_unit.sp] [static $record $source]
    craftdrive::util::write_file [file join $outdir switch_bare.sp] [switch_bare $record $source]
    craftdrive::util::write_file [file join $outdir caps.sp] [capacitors $record $source]
}

# Carrier cycles of the switching bench. Cycle 0 loads the latches with EN
# low, EN rises in the high phase of cycle 1, and a code takes effect one
# cycle after the high phase it arrives in. Three VDD2-mode cycles leave a
# steady middle one for energy_vdd2, and the first of the two VDD-mode cycles
# before them gives energy_vdd. Two VDD-mode cycles follow the VDD2-mode ones,
# the first of them right after the mode change, and EN falls in the high
# phase of the second, so that the last cycle must stay low.
namespace eval craftdrive::benches {
    variable switching_modes {idle idle vdd vdd vdd2 vdd2 vdd2 vdd vdd idle}
    variable switching_inputs {EN {1 1 8 0} MODE {3 1 6 0}}

    # EN and MODE move this long after CLK starts to rise
    variable input_delay 0.4e-9

    # Largest time step of the unit cell's decks, in ps. On the extracted
    # cell at ss, a 100 ps step read rise_vdd2 at 274 ps and a 50 ps step at
    # 265 ps, where 20 ps and 10 ps steps read 255 and 254 ps (review row
    # R5-9, doc/unit_cell.rst).
    variable unit_step 20
}

# Switching testbench of the unit cell: plate edges, skew, gaps, energy and
# backflow, every threshold from a supply level measured in the run
proc craftdrive::benches::switching {record source} {
    variable unit_step
    variable ramp
    set request [dict get $record request]
    set period [expr {1e-6 / [dict get $request carrier_MHz]}]
    set stop [switching_stop $period]

    set lines [header $record $source "switching testbench of the unit cell"]
    lappend lines \
        {*}[supplies] "" {*}[loaded_unit $record $source] "" \
        "* Carrier and code inputs, ideal with [picoseconds $ramp] ps edges" \
        [clock_source $period] {*}[code_sources $period]
    lappend lines "" ".control" "tran 20p [seconds $stop] 0 ${unit_step}p"
    lappend lines [switching_measures $period] ".endc" "" ".end"
    return [join $lines \n]\n
}

# Every search window opens 0.3 ns after its CLK edge and spans a whole
# period, because the cell's delay from CLK to the plate can exceed half a
# period; the measures take the first crossing in the window.
proc craftdrive::benches::switching_measures {period} {
    variable switching_modes
    set half [expr {$period / 2}]
    set stop [switching_stop $period]
    set lead 0.3e-9
    set measure craftdrive::measure

    set text "\n* Supplies\n"
    foreach {name node} {vdd_level VDD dvdd_level DVDD vdd2_level VDD2} {
        append text [${measure}::level $name $node 0 $stop]
    }

    set steady [dict create]
    foreach mode {vdd vdd2} {
        dict set steady $mode [lindex [mode_cycles $mode] 1]
    }

    # Every cycle that switches is measured, the first one after each mode
    # change too. Each edge row takes the slowest cycle of its mode, and each
    # skew the largest difference between a VDD-mode and a VDD2-mode cycle.
    append text "\n* Plate edges and delays from CLK at VDD/2 to the plate at half its supply, every switching cycle\n"
    set cycles [dict create]
    set index -1
    foreach mode $switching_modes {
        incr index
        if {$mode eq "idle"} continue
        set begin [expr {$index * $period}]
        set rise_at [expr {$begin + $lead}]
        set fall_at [expr {$rise_at + $half}]
        append text [${measure}::rise rise_${mode}_$index PLATE ${mode}_level $rise_at [expr {$rise_at + $period}]]
        append text [${measure}::fall fall_${mode}_$index PLATE ${mode}_level $fall_at [expr {$fall_at + $period}]]
        append text [${measure}::delay delay_rise_${mode}_$index CLK 0.5*vdd_level rise PLATE 0.5*${mode}_level rise \
            [expr {$begin - 0.1e-9}] [expr {$begin + $period + $lead}]]
        append text [${measure}::delay delay_fall_${mode}_$index CLK 0.5*vdd_level fall PLATE 0.5*${mode}_level fall \
            [expr {$begin + $half - 0.1e-9}] [expr {$begin + $half + $period + $lead}]]
        dict lappend cycles $mode $index
    }

    append text "\n* Slowest edge of each mode\n"
    foreach mode {vdd vdd2} {
        foreach edge {rise fall} {
            append text [${measure}::greatest ${edge}_$mode [lmap index [dict get $cycles $mode] {
                set index ${edge}_${mode}_$index
            }]]
        }
    }

    # The sizing's margins take the delays of the last cycle of each mode's
    # first run under the names without a cycle
    append text "\n* Delays of the last cycle of each mode's first run, and the mode skew over every pair of cycles\n"
    foreach mode {vdd vdd2} {
        set last [lindex [mode_cycles $mode] 0]
        foreach edge {rise fall} {
            append text [${measure}::figure_lines delay_${edge}_${mode}_$last]
            append text "let delay_${edge}_$mode = delay_${edge}_${mode}_$last\n[${measure}::show delay_${edge}_$mode]\n"
        }
    }
    foreach edge {rise fall} {
        append text [${measure}::spread skew_$edge \
            [lmap index [dict get $cycles vdd] {set index delay_${edge}_vdd_$index}] \
            [lmap index [dict get $cycles vdd2] {set index delay_${edge}_vdd2_$index}]]
    }

    # A cycle's pulse is sought from the middle of its high phase to a
    # quarter period into the next cycle's: the CLK-to-plate delay of 1.0 to
    # 2.2 ns puts the whole pulse of the cycle there and no other's
    append text "\n* The plate's level in every cycle after the first against its code\n"
    set counted {}
    for {set index 1} {$index < [llength $switching_modes]} {incr index} {
        set from [expr {$index * $period + $half}]
        append text [${measure}::coded code_miss_$index PLATE [lindex $switching_modes $index] \
            vdd_level vdd2_level $from [expr {$from + $half + $period / 4}]]
        lappend counted code_miss_$index
    }
    append text "let code_load = [join $counted { + }]\n[${measure}::show code_load]\n"

    append text "\n* Gap at every plate edge, from the off-going gate to the on-coming one\n"
    set index -1
    foreach mode $switching_modes {
        incr index
        set begin [expr {$index * $period}]
        if {$mode eq "idle"} continue
        if {$mode eq "vdd2"} {
            set pull_up xunit.GP1
            set pull_up_level 0.5*vdd2_level
        } else {
            set pull_up xunit.GP3
            set pull_up_level 0.5*dvdd_level
        }
        set rise_at [expr {$begin + $lead}]
        set fall_at [expr {$rise_at + $half}]
        append text [${measure}::gap gap_rise_$index xunit.GN1 0.5*vdd2_level fall $pull_up $pull_up_level fall \
            $rise_at [expr {$rise_at + $period}]]
        append text [${measure}::gap gap_fall_$index $pull_up $pull_up_level rise xunit.GN1 0.5*vdd2_level rise \
            $fall_at [expr {$fall_at + $period}]]
        append text "echo \"gap = \$&gap_rise_$index\"\necho \"gap = \$&gap_fall_$index\"\n"
    }

    append text "\n* Energy of a steady cycle in each mode, from one CLK rising edge to the next\n"
    foreach mode {vdd vdd2} {
        set begin [expr {[dict get $steady $mode] * $period}]
        append text [${measure}::energy energy_$mode {vvdd VDD vdvdd DVDD vvdd2 VDD2} $begin [expr {$begin + $period}]]
    }

    # Backflow is counted from the end of the last VDD-mode pulse before the
    # VDD2-mode cycles to the start of the first VDD-mode pulse after them, so
    # that both mode changes are inside, and the charge that every VDD-mode
    # pulse returns to VDD through MN3 is not.
    append text "\n* Charge into VDD over the VDD2-mode cycles and both mode changes\n"
    set first [lsearch $switching_modes vdd2]
    set after [lsearch -start $first $switching_modes vdd]
    append text [${measure}::crossing vdd2_mode_begin PLATE 0.1*vdd_level fall \
        [expr {($first - 1) * $period + $half + $lead}] [expr {$first * $period + $half + $lead}]]
    append text [${measure}::crossing vdd2_mode_end PLATE 0.1*vdd_level rise \
        [expr {$after * $period + $lead}] [expr {($after + 1) * $period + $lead}]]
    set edges [list vdd2_mode_begin]
    for {set cycle [expr {$first + 1}]} {$cycle < $after} {incr cycle} {
        lappend edges [expr {$cycle * $period}]
    }
    lappend edges vdd2_mode_end
    for {set index 1} {$index < [llength $edges]} {incr index} {
        append text [${measure}::backflow backflow_$index vvdd [lindex $edges $index-1] [lindex $edges $index]]
        append text "echo \"backflow = \$&backflow_$index\"\n"
    }
    return [string trimright $text \n]
}

# Last cycle of the first run of a mode, and a steady cycle of that run: the
# middle one, never the last, whose low phase takes the next mode change
proc craftdrive::benches::mode_cycles {mode} {
    variable switching_modes
    set cycles [lsearch -all $switching_modes $mode]
    set run [list [lindex $cycles 0]]
    foreach cycle [lrange $cycles 1 end] {
        if {$cycle != [lindex $run end] + 1} break
        lappend run $cycle
    }
    return [list [lindex $run end] [lindex $run [expr {([llength $run] - 1) / 2}]]]
}

# A deck of this package run at one corner of the specification on the
# schematic cells, in its own folder; returns the figures it printed
proc craftdrive::benches::schematic_run {record_path deck corner folder args} {
    set wiring {}
    set at [lsearch -exact $args -wiring]
    if {$at >= 0} {
        set wiring [lindex $args $at+1]
        set args [lreplace $args $at $at+1]
    }
    return [craftdrive::spice::run [schematic_deck $record_path $deck $corner $wiring] $folder {*}$args]
}

# The deck with the corner's models and the record's schematic cells
proc craftdrive::benches::schematic_deck {record_path deck corner {wiring {}}} {
    set record [craftdrive::record::read $record_path]
    set corners [craftdrive::spice::corners [file join $craftdrive::root signoff scpa_cells.limits.toml]]
    if {![dict exists $corners $corner]} {
        error "no corner $corner in the specification (corners: [join [dict keys $corners] {, }])"
    }
    set cells [wired [craftdrive::netlist::unit_cell $record] scpa_unit $wiring {}]
    append cells [wired [craftdrive::netlist::switch_cell $record] scpa_switch $wiring xsw_]
    dict for {name options} [dict get $record caps] {
        append cells [craftdrive::netlist::capacitor_cell $record $name [dict get $options side]]
    }
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]

    # The deck's own supply defaults would follow the corner's lines and win
    # over them, since ngspice keeps the last value of a parameter
    regsub -all -line {^\.param vdd=\S+ vdd2=\S+\s*$} $body {} body
    set header [craftdrive::spice::corner_header [dict get $record request kit] [dict get $corners $corner]]
    return "$title\n$header.options klu method=gear\n$cells\n$body"
}

# A cell's netlist with wiring capacitors to VSS on the nets of the wiring
# dict (net -> fF, extraction names: lower case, the switch's inner nets with
# the prefix xsw_). A net of the dict that the cell does not have is skipped
# here, because each prefix goes to one cell only.
proc craftdrive::benches::wired {text cell wiring prefix} {
    if {![dict size $wiring]} {
        return $text
    }
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^[XxCcRr]} $line]} {
            foreach word [lrange $line 1 end] {
                if {[string first = $word] >= 0} break
                lappend nets [string tolower $word]
            }
        }
    }
    set added {}
    dict for {net farads} $wiring {
        if {$net in {plate_width cell_width}} continue
        if {$prefix ne ""} {
            if {![string match ${prefix}* $net]} continue
            set name [string range $net [string length $prefix] end]
        } else {
            if {[string match xsw_* $net]} continue
            set name $net
        }
        if {$name ni $nets} continue
        lappend added "Cwire_$name $name VSS [number $farads]f"
    }
    set ends ".ends $cell"
    set at [string last $ends $text]
    if {$at < 0} {
        error "$cell: no $ends line"
    }
    return "[string range $text 0 [expr {$at - 1}]][join $added \n]\n[string range $text $at end]"
}

proc craftdrive::benches::energy_run {record_path corner outdir} {
    set record [craftdrive::record::read $record_path]
    return [schematic_run $record_path [energy $record [source_name $record_path]] $corner \
        [file join $outdir $corner] -expect {total_vdd total_vdd2 load_vdd2}]
}

# Load cell of a sizing record, or an error naming the record
proc craftdrive::benches::load_of {record source} {
    if {![dict exists $record load]} {
        error "$source: sizing record has no load"
    }
    return [dict get $record load]
}

# Supplies of every deck that holds the unit cell or its switch
proc craftdrive::benches::supplies {} {
    return [list "vvdd VDD 0 {vdd}" "vdvdd DVDD 0 {vdd}" "vvdd2 VDD2 0 {vdd2}" "vvss VSS 0 0"]
}

# The unit cell with its capacitor cell and wiring, top plate at VSS
proc craftdrive::benches::loaded_unit {record source} {
    set load [load_of $record $source]
    set wiring [number [dict get $record request wiring_fF]]
    return [list "xunit [join $craftdrive::drive::ports] scpa_unit" "xcap VSS PLATE $load" \
        "cwire PLATE VSS ${wiring}f"]
}

# EN and MODE of the switching stimulus, each a PWL source
proc craftdrive::benches::code_sources {period} {
    variable switching_inputs
    variable input_delay
    set lines {}
    foreach {input changes} $switching_inputs {
        set ramps {}
        foreach {cycle value} $changes {
            lappend ramps [expr {$cycle * $period + $input_delay}] [expr {$value ? "vdd" : 0}]
        }
        lappend lines [pwl v[string tolower $input] $input 0 $ramps]
    }
    return $lines
}

# CLK of the unit cell's decks: high from 0 for half a period, ideal ramps
proc craftdrive::benches::clock_source {period} {
    variable ramp
    set half [expr {$period / 2}]
    return "vclk CLK 0 pulse(0 {vdd} 0 [picoseconds $ramp]p [picoseconds $ramp]p [picoseconds [expr {$half - $ramp}]]p [picoseconds $period]p)"
}

proc craftdrive::benches::switching_stop {period} {
    variable switching_modes
    return [expr {([llength $switching_modes] + 0.5) * $period + 0.4e-9}]
}

# Energy deck: the switching stimulus on a schematic copy of the unit cell
# whose blocks draw DVDD and VDD2 from supplies of their own. It prints each
# supply's energy over the steady VDD2-mode and VDD-mode cycles, their sums,
# and the energy that charges the load in the VDD2-mode cycle.
proc craftdrive::benches::energy {record source} {
    variable unit_step
    set load [load_of $record $source]
    set request [dict get $record request]
    set period [expr {1e-6 / [dict get $request carrier_MHz]}]
    set stop [switching_stop $period]

    set lines [header $record $source "energy of the unit cell by block and supply (schematic)"]
    lappend lines "vvdd VDD 0 {vdd}" "vvss VSS 0 0"
    set sources {vvdd VDD}
    foreach supply [craftdrive::netlist::split_supplies] {
        set level [expr {[string match DVDD* $supply] ? "vdd" : "vdd2"}]
        set name v[string tolower $supply]
        lappend lines "$name $supply 0 {$level}"
        lappend sources $name $supply
    }
    lappend lines "" "xunit CLK EN MODE PLATE VDD VSS [join [craftdrive::netlist::split_supplies]] scpa_unit_split" \
        "vload PLATE LOAD 0" \
        "xcap VSS LOAD $load" \
        "cwire LOAD VSS [number [dict get $request wiring_fF]]f" "" \
        [clock_source $period]
    lappend lines {*}[code_sources $period]
    lappend lines "" [string trimright [craftdrive::netlist::unit_cell $record 1] \n] ""

    set text "\n* Supplies\n"
    append text [craftdrive::measure::level vdd2_level VDD2_SWITCH 0 $stop]
    foreach mode {vdd vdd2} {
        set begin [expr {[lindex [mode_cycles $mode] 1] * $period}]
        append text "\n* Shares over the steady $mode-mode cycle\n"
        set names {}
        foreach {name node} $sources {
            set figure share_[string tolower [string range $name 1 end]]_$mode
            append text [craftdrive::measure::energy $figure [list $name $node] $begin [expr {$begin + $period}]]
            lappend names $figure
        }
        append text "let total_$mode = [join $names { + }]\n[craftdrive::measure::show total_$mode]\n"
    }

    # The load's share is the charge into the load over the VDD2-mode rise,
    # divided by the plate's swing over the same window and scaled to a full
    # swing, so that the overshoot and the undershoot of the edges cancel
    set begin [expr {[lindex [mode_cycles vdd2] 1] * $period}]
    append text "\n* Load's share of the VDD2-mode cycle, C VDD2^2\n"
    append text [craftdrive::measure::crossing load_from PLATE 0.1*vdd2_level rise $begin [expr {$begin + $period}]]
    append text [craftdrive::measure::crossing load_to PLATE 0.9*vdd2_level fall $begin [expr {$begin + 1.5 * $period}]]
    append text "let load_start = load_from - 0.2e-9\nlet load_stop = load_to - 0.1e-9\n"
    append text "meas tran load_coulomb integ i(vload) from=\$&load_start to=\$&load_stop\n"
    append text "meas tran load_low find v(PLATE) at=\$&load_start\nmeas tran load_high find v(PLATE) at=\$&load_stop\n"
    append text "let load_vdd2 = load_coulomb/(load_high - load_low)*vdd2_level*vdd2_level*1e12\n"
    append text "[craftdrive::measure::show load_vdd2]\n"

    lappend lines ".control" "tran 20p [seconds $stop] 0 ${unit_step}p" [string trimright $text \n] ".endc" "" ".end"
    return [join $lines \n]\n
}

# Static testbench of the unit cell, on a carrier of its own: each code is
# presented during a high phase, which loads the first latch, and passed by the
# low phase after it. Times in ns, from 0.
namespace eval craftdrive::benches {
    variable static_clock {0 1 2 0 4 1 14 0 16 1 18 0 28 1 30 0}
    variable static_inputs {EN {0.5 1 16.5 0} MODE {0.5 1 28.5 0}}
    variable static_stop 40

    # Windows of each figure: the last 2 ns of the 10 ns high phase, and the
    # last 2 ns of each 10 ns idle low phase
    variable static_windows {ivdd_high {12 14} leakage_mode_high {26 28} leakage_mode_low {38 40}}
}

proc craftdrive::benches::static {record source} {
    variable static_clock
    variable static_inputs
    variable static_stop

    set lines [header $record $source "static testbench of the unit cell"]
    lappend lines \
        {*}[supplies] "" {*}[loaded_unit $record $source] "" \
        "* Carrier and code inputs, ideal with [picoseconds $craftdrive::benches::ramp] ps edges"
    set ramps {}
    foreach {at value} [lrange $static_clock 2 end] {
        lappend ramps [expr {$at * 1e-9}] [expr {$value ? "vdd" : 0}]
    }
    lappend lines [pwl vclk CLK [expr {[lindex $static_clock 1] ? "vdd" : 0}] $ramps]
    foreach {input changes} $static_inputs {
        set ramps {}
        foreach {at value} $changes {
            lappend ramps [expr {$at * 1e-9}] [expr {$value ? "vdd" : 0}]
        }
        lappend lines [pwl v[string tolower $input] $input 0 $ramps]
    }
    lappend lines "" ".control" "tran 100p [seconds [expr {$static_stop * 1e-9}]]" [static_measures] ".endc" "" ".end"
    return [join $lines \n]\n
}

proc craftdrive::benches::static_measures {} {
    variable static_stop
    variable static_windows
    set measure craftdrive::measure
    set stop [expr {$static_stop * 1e-9}]

    set text "\n* Supplies\n"
    append text [${measure}::level vdd2_level VDD2 0 $stop]

    lassign [lmap at [dict get $static_windows ivdd_high] {expr {$at * 1e-9}}] from to
    append text "\n* VDD and DVDD current with the plate at VDD2, and the plate's level\n"
    append text [${measure}::static_current ivdd_high {vvdd vdvdd} $from $to]
    append text [${measure}::low_share plate_static PLATE vdd2_level $from $to]

    append text "\n* Idle current from all supplies, EN and CLK low, each mode\n"
    foreach state {leakage_mode_high leakage_mode_low} {
        lassign [lmap at [dict get $static_windows $state] {expr {$at * 1e-9}}] from to
        append text [${measure}::static_current $state {vvdd vdvdd vvdd2} $from $to]
        append text "echo \"leakage = \$&$state\"\n"
    }
    return [string trimright $text \n]
}

# Title line, origin and default supplies of every deck
proc craftdrive::benches::header {record source title} {
    set request [dict get $record request]
    return [list \
        "[dict get $record cell] $title" \
        "* Generated by craftdrive from $source. Run craftdrive benches to change it." \
        "* The simulator adds the models, the temperature, the cells and the corner's" \
        "* vdd and vdd2, which replace the defaults below." \
        "" \
        ".param vdd=[dict get $request vdd] vdd2=[dict get $request vdd2]" \
        ""]
}

# Record path as the deck header names it, relative to the project when inside it
proc craftdrive::benches::source_name {path} {
    set full [file normalize $path]
    set root [file normalize $craftdrive::root]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc craftdrive::benches::switch_bare {record source} {
    variable ramp
    variable switch_ports
    variable bare_modes
    variable bare_start

    load_of $record $source
    set request [dict get $record request]
    set period [expr {1e-6 / [dict get $request carrier_MHz]}]
    set changes [bare_changes $period]

    set lines [header $record $source "bare switch characterisation"]
    lappend lines \
        {*}[supplies] "" \
        "xsw [join $switch_ports] scpa_switch" \
        "xcap VSS PLATE [dict get $record load]" \
        "cwire PLATE VSS [number [dict get $request wiring_fF]]f" \
        "" \
        "* Ideal gate ramps of [picoseconds $ramp] ps"
    foreach gate [dict keys $bare_start] {
        lappend lines [pwl v[string tolower $gate] $gate [dict get $bare_start $gate] [dict get $changes $gate]]
    }
    lappend lines "" ".control" "tran 5p [seconds [expr {[llength $bare_modes] * $period}]] 0 5p"
    lappend lines [bare_measures $period] ".endc" "" ".end"
    return [join $lines \n]\n
}

# Ramps of every gate, as a dict of gate and a list of start times and new levels
proc craftdrive::benches::bare_changes {period} {
    variable gap
    variable well_delay
    variable bare_modes
    variable bare_start

    set half [expr {$period / 2}]
    set changes [dict create]
    foreach gate [dict keys $bare_start] {
        dict set changes $gate {}
    }

    set previous vdd
    for {set cycle 1} {$cycle < [llength $bare_modes]} {incr cycle} {
        set mode [lindex $bare_modes $cycle]
        set begin [expr {$cycle * $period}]

        # Mode change in the middle of the low phase before, with the plate at
        # ground. The off-going well device is released before the other turns on.
        if {$mode ne $previous} {
            set at [expr {$begin - $period / 4}]
            set later [expr {$at + $well_delay}]
            if {$mode eq "vdd2"} {
                dict lappend changes GWV $at vdd2
                dict lappend changes GWH $later 0
                dict lappend changes GN3 $at vdd
                dict lappend changes GP3 $at vdd2
            } else {
                dict lappend changes GWH $at vdd2
                dict lappend changes GWV $later 0
                dict lappend changes GN3 $at vdd2
                dict lappend changes GP3 $at vdd
            }
        }
        set previous $mode

        if {$mode eq "vdd2"} {
            set pull_up GP1
        } else {
            set pull_up GP3
        }

        # Rising edge, MN1 released first
        dict lappend changes GN1 $begin 0
        dict lappend changes $pull_up [expr {$begin + $gap}] 0

        # Falling edge, pull-up released first to its mode's supply
        dict lappend changes $pull_up [expr {$begin + $half}] $mode
        dict lappend changes GN1 [expr {$begin + $half + $gap}] vdd2
    }
    return $changes
}

proc craftdrive::benches::bare_measures {period} {
    variable bare_modes
    set half [expr {$period / 2}]
    set stop [expr {[llength $bare_modes] * $period}]
    set last [dict create vdd [last_cycle vdd] vdd2 [last_cycle vdd2]]
    set steady [dict create vdd [expr {[last_cycle vdd] - 1}] vdd2 [expr {[last_cycle vdd2] - 1}]]

    set text "\n* Supplies\n"
    append text [craftdrive::measure::level vdd_level VDD 0 $stop]
    append text [craftdrive::measure::level vdd2_level VDD2 0 $stop]

    append text "\n* Edges on the last high phase of each mode\n"
    foreach mode {vdd vdd2} {
        set begin [expr {[dict get $last $mode] * $period}]
        set middle [expr {$begin + $half}]
        append text [craftdrive::measure::rise rise_$mode PLATE ${mode}_level $begin $middle]
        append text [craftdrive::measure::fall fall_$mode PLATE ${mode}_level $middle [expr {$begin + $period}]]
    }

    append text "\n* Energy of a steady cycle, from one CLK rising edge to the next\n"
    foreach mode {vdd vdd2} {
        set begin [expr {[dict get $steady $mode] * $period}]
        append text [craftdrive::measure::energy energy_$mode {vvdd VDD vdvdd DVDD vvdd2 VDD2} $begin [expr {$begin + $period}]]
    }

    append text "\n* Gate charge on the steady VDD2-mode falling edge\n"
    set edge [expr {[dict get $steady vdd2] * $period + $half}]
    append text [craftdrive::measure::charge qg_mn1 vgn1 $edge [expr {$edge + $half}]]
    append text [craftdrive::measure::charge qg_mp1 vgp1 $edge [expr {$edge + $half}]]

    append text "\n* Plate kicks\n"
    set first [lsearch $bare_modes vdd]
    append text [craftdrive::measure::peak_above plate_over_vdd PLATE vdd_level \
        [expr {$first * $period}] [expr {([dict get $last vdd] + 1) * $period}]]
    set first [lsearch $bare_modes vdd2]
    append text [craftdrive::measure::peak_above plate_over_vdd2 PLATE vdd2_level \
        [expr {$first * $period}] [expr {([dict get $last vdd2] + 1) * $period}]]
    append text [craftdrive::measure::peak_below plate_under_vss PLATE 0 $stop]
    return [string trimright $text \n]
}

# Last cycle of the first run of cycles in a mode
proc craftdrive::benches::last_cycle {mode} {
    variable bare_modes
    set cycle [lsearch $bare_modes $mode]
    while {[lindex $bare_modes $cycle+1] eq $mode} {
        incr cycle
    }
    return $cycle
}

# Capacitance of each capacitor cell seen from its bottom plate, top plate at
# VSS, as the plate switch sees it: the MIM and the bottom plate's wiring
proc craftdrive::benches::capacitors {record source} {
    set request [dict get $record request]
    set lines [header $record $source "capacitor cells seen from the bottom plate"]
    lappend lines "vvss VSS 0 0" ""
    set text ""
    foreach name [lsort [dict keys [dict get $record caps]]] {
        set figure [string map {scpa_ ""} $name]
        set node [string toupper $figure]
        lappend lines "x$figure VSS $node $name" \
            "v$figure $node 0 pwl(0 0 100p 0 600p {vdd2})"
        append text [craftdrive::measure::capacitance $figure v$figure $node 0 8e-10]
    }
    lappend lines "" ".control" "tran 1p 1n 0 5p" "" "* Charge over the step of each bottom plate"
    lappend lines [string trimright $text \n] ".endc" "" ".end"
    return [join $lines \n]\n
}

# One PWL source from its start level and its ramps
proc craftdrive::benches::pwl {name node start changes} {
    variable ramp
    set points [list 0 [level $start]]
    set level $start
    set free 0
    foreach {at next} $changes {
        if {$at < $free} {
            error "$name: a ramp at [picoseconds $at] ps starts before the one ahead of it ends"
        }
        lappend points "[picoseconds $at]p" [level $level] "[picoseconds [expr {$at + $ramp}]]p" [level $next]
        set level $next
        set free [expr {$at + $ramp}]
    }

    set lines {}
    set line "$name $node 0 pwl("
    set separator ""
    foreach {time value} $points {
        if {[string length $line] > 70} {
            lappend lines $line
            set line "+"
            set separator " "
        }
        append line "$separator$time $value"
        set separator " "
    }
    lappend lines "$line)"
    return [join $lines \n]
}

proc craftdrive::benches::level {name} {
    switch -- $name {
        0 {return 0}
        vdd {return "{vdd}"}
        vdd2 {return "{vdd2}"}
    }
    error "unknown gate level $name"
}

proc craftdrive::benches::picoseconds {time} {
    return [number [expr {$time * 1e12}]]
}

proc craftdrive::benches::seconds {time} {
    return [format %.12g $time]
}

proc craftdrive::benches::number {value} {
    return [format %.10g [expr {round($value * 1e6) / 1e6}]]
}
