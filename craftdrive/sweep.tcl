namespace eval craftdrive::sweep {
    variable placements {
        after_fall_0 after_fall_100 after_fall_200 after_fall_400
        before_rise_200 before_rise_50 mid_high in_gap before_close before_first_close
        en_with_mode
    }

    # A cycle's window opens 1 ns after its CLK rise, while the plate is low at
    # ss and at ff, so that it holds the whole pulse that CLK rise started. The
    # switching bench's 0.3 ns lead would split each pulse over two windows at ss.
    variable lead 1e-9

    variable close_margin 20e-12

    # Carrier cycles run past the switching bench's last one, so that a code
    # the second latch takes one cycle late still reaches a counted window
    variable extra_cycles 1
}

# Cycles counted: those of the switching bench and the extra ones
proc craftdrive::sweep::cycles {} {
    variable extra_cycles
    return [expr {[llength $craftdrive::benches::switching_modes] + $extra_cycles}]
}

# End of a sweep run: the switching bench's stop and the extra cycles
proc craftdrive::sweep::stop {period} {
    variable extra_cycles
    return [expr {[craftdrive::benches::switching_stop $period] + $extra_cycles * $period}]
}

# Files and request of one sweep, checked before anything runs
proc craftdrive::sweep::setup {record_path cells header corner} {
    set record [craftdrive::record::read $record_path]
    set source [craftdrive::benches::source_name $record_path]
    craftdrive::benches::load_of $record $source
    set corners [dict get $record request corners]
    if {$corner ni $corners} {
        error "$source: corner \"$corner\" is not one of the request's corners ([join $corners {, }])"
    }
    foreach {path what} [list $header "corner header" $cells netlist] {
        if {![file isfile $path] || ![file readable $path]} {
            error "$path: cannot read the $what"
        }
    }

    set text [craftdrive::util::read_file $cells]
    set defined [lmap {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        string tolower $name
    }]
    foreach name [list [dict get $record cell] [dict get $record load]] {
        if {[string tolower $name] ni $defined} {
            error "$cells: no subcircuit $name"
        }
    }

    return [dict create record $record source $source corner $corner \
        cells [file normalize $cells] header [file normalize $header]]
}

# Kind and offset of a placement, or an error for a name we do not know
proc craftdrive::sweep::anchor {placement} {
    if {[regexp {^(after_fall|before_rise)_([0-9]+)$} $placement -> kind picoseconds]} {
        return [list $kind [expr {$picoseconds * 1e-12}]]
    }
    if {$placement in {reference mid_high in_gap before_close before_first_close en_with_mode}} {
        return [list $placement 0]
    }
    error "unknown placement \"$placement\", expected after_fall_PS, before_rise_PS,\
        mid_high, in_gap, before_close, before_first_close or en_with_mode"
}

# Start of the MODE ramp in one cycle. A placement names the time at which
# MODE crosses its midpoint, so against a CLK edge it is the offset between
# the two ramps, and against a measured crossing the ramp starts half a ramp early.
proc craftdrive::sweep::mode_start {placement cycle period reference} {
    set input_delay $craftdrive::benches::input_delay
    variable close_margin
    set ramp $craftdrive::benches::ramp
    set begin [expr {$cycle * $period}]
    lassign [anchor $placement] kind offset

    switch -- $kind {
        reference {return [expr {$begin + $input_delay}]}
        after_fall {return [expr {$begin + $period / 2 + $offset}]}
        before_rise {return [expr {$begin + $period - $offset}]}
        mid_high - en_with_mode {return [expr {$begin + $period / 4}]}
    }

    set key [dict get {in_gap gap before_close latch_close before_first_close latch1_close} $kind]_$cycle
    if {![dict exists $reference $key]} {
        error "placement $placement needs the reference run's $key"
    }
    set at [dict get $reference $key]
    if {$kind in {before_close before_first_close}} {
        set at [expr {$at - $close_margin}]
    }
    return [expr {$at - $ramp / 2}]
}

# Cycles in which the switching stimulus moves MODE
proc craftdrive::sweep::mode_cycles {} {
    return [dict keys [dict get $craftdrive::benches::switching_inputs MODE]]
}

# Ramps of EN and MODE, as a dict of input and a list of start times and levels
proc craftdrive::sweep::inputs {placement period reference} {
    set input_delay $craftdrive::benches::input_delay
    set changes [dict create]
    foreach {input steps} $craftdrive::benches::switching_inputs {
        set ramps {}
        foreach {cycle value} $steps {
            if {$input eq "MODE"} {
                set at [mode_start $placement $cycle $period $reference]
            } else {
                set at [expr {$cycle * $period + $input_delay}]
            }
            lappend ramps $at [expr {$value ? "vdd" : 0}]
        }
        dict set changes $input $ramps
    }

    # EN stays low until it rises with MODE, in the cycle before the first
    # VDD2 one, and falls as in the switching bench
    if {$placement eq "en_with_mode"} {
        set cycle [expr {[lsearch $craftdrive::benches::switching_modes vdd2] - 1}]
        dict set changes EN [concat [list [mode_start $placement $cycle $period $reference] vdd] \
            [lrange [dict get $changes EN] 2 end]]
    }
    return $changes
}

# Deck of one placement: the switching stimulus of the unit cell with the code
# inputs moved, at the sweep's corner
proc craftdrive::sweep::deck {setup placement {reference {}}} {
    set record [dict get $setup record]
    set request [dict get $record request]
    set period [expr {1e-6 / [dict get $request carrier_MHz]}]
    set edge $craftdrive::benches::ramp
    set picoseconds craftdrive::benches::picoseconds
    set changes [inputs $placement $period $reference]

    # The corner's header comes after the defaults so that its vdd and vdd2 replace them
    set lines [list \
        "[dict get $record cell] MODE and EN timing sweep, $placement at [dict get $setup corner]" \
        "* Written by craftdrive sweep from [dict get $setup source]." \
        "" \
        ".param vdd=[dict get $request vdd] vdd2=[dict get $request vdd2]" \
        ".include [dict get $setup header]" \
        ".include [dict get $setup cells]" \
        ".options klu method=gear" \
        "" \
        {*}[craftdrive::benches::supplies] \
        "" \
        "xunit [join $craftdrive::drive::ports] [dict get $record cell]" \
        "xcap VSS PLATE [dict get $record load]" \
        "cwire PLATE VSS [craftdrive::benches::number [dict get $request wiring_fF]]f" \
        "" \
        "* Carrier and code inputs, ideal with [$picoseconds $edge] ps edges" \
        [craftdrive::benches::clock_source $period]]
    dict for {input ramps} $changes {
        lappend lines [craftdrive::benches::pwl v[string tolower $input] $input 0 $ramps]
    }

    set stop [stop $period]
    set text [cycle_measures $period]
    if {$placement eq "reference"} {
        append text [reference_measures $period]
    }
    lappend lines "" ".control" "tran 20p [craftdrive::benches::seconds $stop] 0 ${craftdrive::benches::unit_step}p"
    lappend lines [string trimright $text \n] ".endc" "" ".end"
    return [join $lines \n]\n
}

# Crossings of the plate and charge into VDD in every cycle, each counted over
# one period from the cycle's window lead
proc craftdrive::sweep::cycle_measures {period} {
    variable lead
    set measure craftdrive::measure
    set stop [stop $period]

    set text "\n* Supplies\n"
    foreach {name node} {vdd_level VDD dvdd_level DVDD vdd2_level VDD2} {
        append text [${measure}::level $name $node 0 $stop]
    }

    # Every cycle is counted against half of VDD, which the pulses of both
    # modes cross, because the cycle in which a code takes effect moves with
    # the placement.
    append text "\n* Plate crossings and charge into VDD, cycle by cycle\n"
    set cycles [cycles]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set from [expr {$cycle * $period + $lead}]
        set to [expr {$from + $period}]
        append text [${measure}::crossings crossings_$cycle PLATE 0.5*vdd_level $from $to]
        append text [${measure}::backflow backflow_$cycle vvdd $from $to]
    }
    return $text
}

# Times the placements in_gap, before_close and before_first_close are taken
# from, in each cycle where MODE moves: the gap of that cycle's rising plate
# edge, the fall of the second latch's enable after its CLK rise, and the fall
# of the first latch's enable after its CLK fall
proc craftdrive::sweep::reference_measures {period} {
    set input_delay $craftdrive::benches::input_delay
    set measure craftdrive::measure
    set half [expr {$period / 2}]

    set text "\n* Gap and the closing of both latches in the cycles where MODE moves\n"
    foreach cycle [mode_cycles] {
        set begin [expr {$cycle * $period}]
        set from [expr {$begin + $input_delay}]
        set to [expr {$from + $period}]
        if {[lindex $craftdrive::benches::switching_modes $cycle] eq "vdd2"} {
            lassign {xunit.GP1 0.5*vdd2_level} pull_up level
        } else {
            lassign {xunit.GP3 0.5*dvdd_level} pull_up level
        }
        # meas prints these times itself. An echo of its own would print them at
        # another precision, which the figure reader refuses as a second value.
        append text [${measure}::crossing gn1_fall_$cycle xunit.GN1 0.5*vdd2_level fall $from $to]
        append text [${measure}::crossing pull_up_fall_$cycle $pull_up $level fall $from $to]
        append text [${measure}::crossing latch_close_$cycle xunit.E2 0.5*dvdd_level fall $begin [expr {$begin + $half}]]
        append text [${measure}::crossing latch1_close_$cycle xunit.E1 0.5*dvdd_level fall [expr {$begin + $half}] [expr {$begin + $period}]]
    }
    return $text
}

proc craftdrive::sweep::figure_names {placement} {
    set names {}
    set cycles [cycles]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend names crossings_$cycle backflow_$cycle
    }
    if {$placement eq "reference"} {
        foreach cycle [mode_cycles] {
            lappend names gn1_fall_$cycle pull_up_fall_$cycle latch_close_$cycle latch1_close_$cycle
        }
    }
    return $names
}

# Gap middles and latch closings of the reference run, in s from time 0
proc craftdrive::sweep::reference_times {figures period folder} {
    set times [dict create]
    foreach cycle [mode_cycles] {
        set end [expr {($cycle + 1) * $period}]
        set off [dict get $figures gn1_fall_$cycle]
        set on [dict get $figures pull_up_fall_$cycle]
        if {$on <= $off} {
            error "$folder: the pull-up gate falls before GN1 in cycle $cycle, so there is no gap to place MODE in"
        }
        set gap [expr {($off + $on) / 2}]
        if {$gap >= $end} {
            error "$folder: the gap after the MODE change in cycle $cycle lies in the next cycle"
        }
        dict set times gap_$cycle $gap
        dict set times latch_close_$cycle [dict get $figures latch_close_$cycle]
        dict set times latch1_close_$cycle [dict get $figures latch1_close_$cycle]
    }
    return $times
}

# One deck in its own folder: the figures it printed and its wall time in s
proc craftdrive::sweep::simulate {setup placement reference out} {
    set folder [file join $out $placement]
    set started [clock milliseconds]
    set figures [craftdrive::spice::run [deck $setup $placement $reference] $folder \
        -expect [figure_names $placement]]
    return [list $figures [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# craftdrive sweep RECORD -netlist CELLS -corner CORNER -header HEADER
# [-out DIR] [-placements NAMES]
proc craftdrive::sweep::run {record_path words} {
    variable placements
    set options [craftdrive::spice::take_options $words {-netlist -corner -header -out -placements}]
    foreach {name what} {-netlist CELLS -corner CORNER -header HEADER} {
        if {[dict get $options $name] eq ""} {
            error "sweep needs $name $what"
        }
    }

    # The reference always runs first, so it is dropped from a chosen list
    set chosen $placements
    if {[dict get $options -placements] ne ""} {
        set chosen [regexp -all -inline {[^,\s]+} [dict get $options -placements]]
        set chosen [lsearch -all -inline -not -exact $chosen reference]
    }
    foreach placement $chosen {
        anchor $placement
    }
    set corner [dict get $options -corner]
    set setup [setup $record_path [dict get $options -netlist] [dict get $options -header] $corner]
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join build sweep $corner]
    }
    set period [expr {1e-6 / [dict get $setup record request carrier_MHz]}]

    lassign [simulate $setup reference {} $out] figures seconds
    set reference [reference_times $figures $period [file join $out reference]]
    report "[dict get $setup record cell] MODE and EN timing sweep at $corner, times in ns after the CLK rise of the cycle"
    foreach cycle [mode_cycles] {
        set begin [expr {$cycle * $period}]
        set pull_up [expr {[lindex $craftdrive::benches::switching_modes $cycle] eq "vdd2" ? "GP1" : "GP3"}]
        report [format "reference cycle %d: GN1 falls at %.3f, %s at %.3f, gap middle %.3f, E2 falls at %.3f, E1 at %.3f" \
            $cycle [nanoseconds [dict get $figures gn1_fall_$cycle] $begin] \
            $pull_up [nanoseconds [dict get $figures pull_up_fall_$cycle] $begin] \
            [nanoseconds [dict get $reference gap_$cycle] $begin] \
            [nanoseconds [dict get $figures latch_close_$cycle] $begin] \
            [nanoseconds [dict get $figures latch1_close_$cycle] $begin]]
    }
    heading

    set worst {-1 {} {}}
    set largest {-Inf {} {}}
    foreach placement [concat reference $chosen] {
        if {$placement ne "reference"} {
            lassign [simulate $setup $placement $reference $out] figures seconds
        }
        report [row $placement $figures $seconds $period $reference]
        for {set cycle 0} {$cycle < [cycles]} {incr cycle} {
            set count [expr {round([dict get $figures crossings_$cycle])}]
            set charge [dict get $figures backflow_$cycle]
            if {$count > [lindex $worst 0]} {
                set worst [list $count $placement $cycle]
            }
            if {$charge > [lindex $largest 0]} {
                set largest [list $charge $placement $cycle]
            }
        }
    }
    report [format "worst cycle %d crossings (%s cycle %d), largest backflow %.2f fC (%s cycle %d)" \
        {*}$worst {*}$largest]
}

# Widths of the crossing and backflow columns, each at least its title's
proc craftdrive::sweep::widths {} {
    set cycles [cycles]
    return [list [expr {max(2 * $cycles - 1, 18)}] [expr {max(7 * $cycles - 1, 22)}]]
}

proc craftdrive::sweep::heading {} {
    lassign [widths] counts_width charges_width
    set cycles {}
    set numbers {}
    for {set cycle 0} {$cycle < [cycles]} {incr cycle} {
        lappend cycles $cycle
        lappend numbers [format %6d $cycle]
    }

    set first [format %-18s ""]
    set second [format %-18s placement]
    foreach cycle [mode_cycles] {
        append first [format " %7s" MODE]
        append second [format " %7s" "cycle $cycle"]
    }
    append first [format "  %-*s  %-*s  %7s" $counts_width "crossings by cycle" \
        $charges_width "backflow by cycle (fC)" run]
    append second [format "  %-*s  %-*s  %7s" $counts_width [join $cycles] $charges_width [join $numbers] (s)]
    report [string trimright $first]
    report [string trimright $second]
}

# One placement: its MODE times, then the crossings and backflow of every cycle
proc craftdrive::sweep::row {placement figures seconds period reference} {
    lassign [widths] counts_width charges_width
    set line [format %-18s $placement]
    foreach cycle [mode_cycles] {
        set at [mode_start $placement $cycle $period $reference]
        append line [format " %7.3f" [nanoseconds $at [expr {$cycle * $period}]]]
    }
    set counts {}
    set charges {}
    for {set cycle 0} {$cycle < [cycles]} {incr cycle} {
        lappend counts [expr {round([dict get $figures crossings_$cycle])}]
        lappend charges [format %6.2f [dict get $figures backflow_$cycle]]
    }
    return [format "%s  %-*s  %-*s  %7.1f" $line $counts_width [join $counts] $charges_width [join $charges] $seconds]
}

proc craftdrive::sweep::nanoseconds {time begin} {
    return [expr {($time - $begin) * 1e9}]
}

# Results go out line by line, since a sweep at one thread takes minutes
proc craftdrive::sweep::report {line} {
    puts $line
    flush stdout
}
