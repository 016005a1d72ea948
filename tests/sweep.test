# MODE and EN timing sweep
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests sweep]
file delete -force $scratch
file mkdir $scratch

set record [file join $root sizing scpa_unit.tcl]
set header [file join $cases sweep_header.spice]
set clean [file join $cases sweep_unit_clean.spice]
set setup [craftdrive::sweep::setup $record $clean $header ss]

# Reference times in s, as a run at 400 MHz might give them: the gap middles
# 1690 ps and the E2 falls 144 ps after the CLK rises of cycles 3 and 6
set reference [dict create gap_3 9.19e-9 gap_6 16.69e-9 latch_close_3 7.644e-9 latch_close_6 15.144e-9 \
    latch1_close_3 8.9e-9 latch1_close_6 16.4e-9]

# Points of one PWL source, continuation lines included
proc pwl_points {deck source} {
    if {![regexp -line "^$source \\S+ 0 pwl\\((\[^)\]*(?:\\n\\+\[^)\]*)*)\\)" $deck -> body]} {
        error "no PWL source $source"
    }
    return [regexp -all -inline {\S+} [string map {+ " " p ""} $body]]
}

# Start time and new level of every ramp of a PWL source
proc ramps {deck source} {
    set found {}
    set previous {}
    foreach {time level} [pwl_points $deck $source] {
        if {$previous ne "" && $level ne [lindex $previous 1]} {
            lappend found [lindex $previous 0] [string trim $level "{}"]
        }
        set previous [list $time $level]
    }
    return $found
}

proc lines_from {deck first last} {
    set lines [split $deck \n]
    set begin [lsearch -regexp $lines "^$first"]
    set end [lsearch -regexp $lines "^$last"]
    return [lrange $lines $begin $end]
}

proc sweep {netlist out args} {
    craftdrive::sweep::run $::record [list -netlist $netlist -corner ss -header $::header \
        -out [file join $::scratch $out] {*}$args]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Decks
test sweep-deck-1 {the reference deck has the switching bench's supplies, load and stimulus, and runs one period longer} -body {
    set bench [craftdrive::benches::switching [dict get $setup record] sizing/scpa_unit.tcl]
    set deck [craftdrive::sweep::deck $setup reference]
    list [expr {[lines_from $deck vvdd vmode] eq [lines_from $bench vvdd vmode]}] \
        [lines_from $bench tran tran] [lines_from $deck tran tran] \
        [regexp -all -line {^meas tran backflow_\d+_\S+ } $deck] [string match {*backflow_8 *} $deck]
} -result {1 {{tran 20p 2.665e-08 0 20p}} {{tran 20p 2.915e-08 0 20p}} 11 1}

test sweep-deck-2 {the corner header follows the default supplies, and the cells follow it} -body {
    set deck [craftdrive::sweep::deck $setup reference]
    lrange [split $deck \n] 3 6
} -result [list {.param vdd=1.65 vdd2=3.3} ".include $header" ".include $clean" {.options klu method=gear}]

# At 400 MHz, CLK rises at 7500 ps and falls at 8750 ps in cycle 3, and
# rises at 15000 ps and falls at 16250 ps in cycle 6
test sweep-deck-3 {MODE ramps of every placement, rise in cycle 3 and fall in cycle 6} -body {
    lmap placement $craftdrive::sweep::placements {
        list $placement [ramps [craftdrive::sweep::deck $setup $placement $reference] vmode]
    }
} -result {{after_fall_0 {8750 vdd 16250 0}} {after_fall_100 {8850 vdd 16350 0}} {after_fall_200 {8950 vdd 16450 0}} {after_fall_400 {9150 vdd 16650 0}} {before_rise_200 {9800 vdd 17300 0}} {before_rise_50 {9950 vdd 17450 0}} {mid_high {8125 vdd 15625 0}} {in_gap {9165 vdd 16665 0}} {before_close {7599 vdd 15099 0}} {before_first_close {8855 vdd 16355 0}} {en_with_mode {8125 vdd 15625 0}}}

test sweep-deck-4 {MODE crosses its midpoint 50 ps before CLK rises and 100 ps after CLK falls} -body {
    set offsets {}
    foreach {placement edge} {before_rise_50 rise after_fall_100 fall} {
        set deck [craftdrive::sweep::deck $setup $placement $reference]
        regexp -line {^vclk CLK 0 pulse\(0 \{vdd\} 0 (\d+)p (\d+)p (\d+)p (\d+)p\)} $deck -> up down width period
        foreach {start level} [ramps $deck vmode] {
            set middle [expr {$start + 25}]
            set cycle [expr {round(floor($middle / double($period)))}]
            set clock_rise [expr {($cycle + 1) * $period + $up / 2}]
            set clock_fall [expr {$cycle * $period + $up + $width + $down / 2}]
            lappend offsets [expr {$middle - ($edge eq "rise" ? $clock_rise : $clock_fall)}]
        }
    }
    set offsets
} -result {-50 -50 100 100}

test sweep-deck-5 {en_with_mode moves EN's rise from cycle 1 to rise with MODE in cycle 3, and keeps its fall} -body {
    list [ramps [craftdrive::sweep::deck $setup mid_high $reference] ven] \
        [ramps [craftdrive::sweep::deck $setup en_with_mode $reference] ven] \
        [ramps [craftdrive::sweep::deck $setup en_with_mode $reference] vmode]
} -result {{2900 vdd 20400 0} {8125 vdd 20400 0} {8125 vdd 15625 0}}

test sweep-deck-6 {only the reference deck measures the gap and the latch closing} -body {
    list [regexp {gn1_fall_3|latch_close_6} [craftdrive::sweep::deck $setup reference]] \
        [regexp {gn1_fall_3|latch_close_6} [craftdrive::sweep::deck $setup mid_high]]
} -result {1 0}

test sweep-deck-7 {cycle 4 is counted from 1 ns after its CLK rise over one period} -body {
    set deck [craftdrive::sweep::deck $setup mid_high]
    list [regexp {crossings_4_when ge 1.1e-08\)\*\(crossings_4_when lt 1.35e-08\)} $deck] \
        [regexp {integ backflow_4_inflow from=1.1e-08 to=1.35e-08} $deck]
} -result {1 1}

test sweep-deck-9 {every net inside the cell that the switching and sweep decks probe is on the probed-net list} -body {
    set decks [list [craftdrive::benches::switching [dict get $setup record] sizing/scpa_unit.tcl] \
        [craftdrive::sweep::deck $setup reference]]
    set probed {}
    set missing {}
    foreach deck $decks {
        foreach {- net} [regexp -all -inline -nocase {xunit\.([a-z0-9_]+)} $deck] {
            lappend probed $net
            if {$net ni [craftdrive::drive::probed_nets]} {
                lappend missing $net
            }
        }
    }
    list [lsort -unique $probed] $missing
} -result {{E1 E2 GN1 GP1 GP3} {}}

test sweep-deck-8 {in_gap without reference times fails} -body {
    craftdrive::sweep::deck $setup in_gap
} -returnCodes error -result {placement in_gap needs the reference run's gap_3}

# Refused inputs
test sweep-input-1 {an unknown placement fails before any run} -body {
    sweep $clean unknown -placements mid_high,mid_low
} -returnCodes error -output {} -result {unknown placement "mid_low", expected after_fall_PS, before_rise_PS, mid_high, in_gap, before_close, before_first_close or en_with_mode}

test sweep-input-2 {a missing netlist fails, naming the file} -body {
    sweep [file join $cases sweep_no_such_cells.spice] missing
} -returnCodes error -output {} -match glob -result {*/tests/cases/sweep_no_such_cells.spice: cannot read the netlist}

test sweep-input-3 {a missing header fails, naming the file} -body {
    craftdrive::sweep::run $record [list -netlist $clean -corner ss -header [file join $cases sweep_no_such_header.spice]]
} -returnCodes error -output {} -match glob -result {*/tests/cases/sweep_no_such_header.spice: cannot read the corner header}

test sweep-input-4 {a netlist without the unit cell fails} -body {
    sweep $header wrong
} -returnCodes error -match glob -result {*/tests/cases/sweep_header.spice: no subcircuit scpa_unit}

test sweep-input-5 {a corner outside the request fails} -body {
    craftdrive::sweep::setup $record $clean $header sf
} -returnCodes error -result {sizing/scpa_unit.tcl: corner "sf" is not one of the request's corners (tt, ss, ff)}

test sweep-input-6 {a reference run whose pull-up gate falls before GN1 leaves no gap} -body {
    craftdrive::sweep::reference_times {gn1_fall_3 9.2e-9 pull_up_fall_3 9.1e-9 latch_close_3 7.6e-9} 2.5e-9 ref
} -returnCodes error -result {ref: the pull-up gate falls before GN1 in cycle 3, so there is no gap to place MODE in}

# Runs on ideal stand-ins
test sweep-run-1 {a clean ideal plate crosses half of VDD exactly twice a cycle} -body {
    set figures [craftdrive::spice::run [craftdrive::sweep::deck $setup reference] [file join $scratch clean]]
    lmap cycle {0 1 2 3 4 5 6 7} {dict get $figures crossings_$cycle}
} -result {2 2 2 2 2 2 2 2}

test sweep-run-2 {a dip of the plate in cycle 4 counts two more crossings there} -body {
    set glitch [craftdrive::sweep::setup $record [file join $cases sweep_unit_glitch.spice] $header ss]
    set figures [craftdrive::spice::run [craftdrive::sweep::deck $glitch reference] [file join $scratch glitch]]
    lmap cycle {0 1 2 3 4 5 6 7} {dict get $figures crossings_$cycle}
} -result {2 2 2 2 4 2 2 2}

test sweep-run-3 {a deck that ngspice rejects fails the sweep, printing no counts} -body {
    sweep [file join $cases sweep_unit_no_plate.spice] no_plate
} -returnCodes error -output {} -match glob -result {*/no_plate/reference: ngspice * (Too many parameters for subcircuit*}

test sweep-run-4 {in_gap, before_close and before_first_close take their times from the reference run} -body {
    sweep $clean placed -placements in_gap,before_close,before_first_close
    lmap placement {in_gap before_close before_first_close} {
        ramps [read_text [file join $scratch placed $placement run.sp]] vmode
    }
} -output {*reference cycle 3: GN1 falls at 1.200, GP3 at 1.400, gap middle 1.300, E2 falls at 0.100, E1 at 1.375
*in_gap               1.275   1.275  2 2 2 2 2 2 2 2 2 *
before_close         0.055   0.055  2 2 2 2 2 2 2 2 2 *
before_first_close   1.330   1.330  2 2 2 2 2 2 2 2 2 *
worst cycle 2 crossings*} -match glob -result {{8775 vdd 16275 0} {7555 vdd 15055 0} {8830 vdd 16330 0}}

cleanupTests
