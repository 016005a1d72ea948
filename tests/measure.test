# Testbench measures against ideal circuits with known answers
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch

namespace import craftdrive::measure::*

# Runs a case circuit with the given control lines, each run in its own folder
proc simulate {name circuit stop control {params {}}} {
    set deck "measure test $name\n"
    append deck ".include [file join $::cases $circuit]\n"
    foreach line $params {
        append deck "$line\n"
    }
    append deck ".control\ntran 1p $stop\n$control.endc\n.end\n"
    return [craftdrive::spice::run $deck [file join $::scratch $name]]
}

proc within {value expected fraction} {
    if {abs($value - $expected) <= abs($expected) * $fraction} {
        return ok
    }
    return "$value is not within [expr {$fraction * 100}] % of $expected"
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Gate ramps of measure_ramps.sp, the on-coming one offset ps after the off-going one
proc ramps {name offset control} {
    simulate $name measure_ramps.sp 4n "[level sup_level SUP 0 4e-9]$control" [list ".param offset=${offset}p"]
}

set rc [expr {1e3 * 100e-15}]
set supply 1.65

# Edges
test measure-rise-1 {10-90 % rise of an ideal RC is RC ln 9} -body {
    set figures [simulate rise_1 measure_rc.sp 2n \
        "[level supply_level SUP 0 2e-9][rise edge OUT supply_level 0 1e-9]"]
    within [dict get $figures edge] [expr {$rc * log(9) * 1e12}] 0.01
} -result ok

test measure-fall-1 {90-10 % fall of an ideal RC is RC ln 9} -body {
    set figures [simulate fall_1 measure_rc.sp 2n \
        "[level supply_level SUP 0 2e-9][fall edge OUT supply_level 1e-9 2e-9]"]
    within [dict get $figures edge] [expr {$rc * log(9) * 1e12}] 0.01
} -result ok

test measure-rise-1b {edges of 203.2 ps and 196.7 ps read either side of the 200 ps row} -body {
    set control [level supply_level SUP 0 2e-9]
    foreach node {SLOW QUICK} {
        set name [string tolower $node]
        append control [rise ${name}_rise $node supply_level 0 1e-9]
        append control [fall ${name}_fall $node supply_level 1e-9 2e-9]
    }
    set figures [simulate rise_1b measure_limits.sp 2n $control]
    list [within [dict get $figures slow_rise] 203.2 0.005] [within [dict get $figures quick_rise] 196.7 0.005] \
        [within [dict get $figures slow_fall] 203.2 0.005] [within [dict get $figures quick_fall] 196.7 0.005]
} -result {ok ok ok ok}

test measure-rise-2 {a rise asked for where only a fall happens fails} -body {
    simulate rise_2 measure_rc.sp 2n "[level supply_level SUP 0 2e-9][rise edge OUT supply_level 1e-9 2e-9]"
} -returnCodes error -match glob -result {*ngspice reported an error*}

test measure-fall-2 {a fall asked for where only a rise happens fails} -body {
    simulate fall_2 measure_rc.sp 2n "[level supply_level SUP 0 2e-9][fall edge OUT supply_level 0 1e-9]"
} -returnCodes error -match glob -result {*ngspice reported an error*}

test measure-rise-3 {a node that reaches only 89 % of the supply has no rise} -body {
    simulate rise_3 measure_rc.sp 2n "[level supply_level SUP 0 2e-9][rise edge OUT supply_level 0 1e-9]" \
        [list ".param top=[expr {0.89 * $supply}]"]
} -returnCodes error -match glob -result {*edge_t90*out of interval*}

test measure-rise-4 {a node that reaches 91 % is timed against the supply, not its own top} -body {
    set figures [simulate rise_4 measure_rc.sp 2n \
        "[level supply_level SUP 0 2e-9][rise edge OUT supply_level 0 1e-9]" \
        [list ".param top=[expr {0.91 * $supply}]"]]
    within [dict get $figures edge] [expr {$rc * log(81) * 1e12}] 0.01
} -result ok

test measure-fall-3 {a node that falls only to 11 % of the supply has no fall} -body {
    simulate fall_3 measure_rc.sp 2n "[level supply_level SUP 0 2e-9][fall edge OUT supply_level 1e-9 2e-9]" \
        [list ".param bottom=[expr {0.11 * $supply}]"]
} -returnCodes error -match glob -result {*edge_t10*out of interval*}

test measure-fall-4 {a node that falls to 9 % is timed against the supply} -body {
    set figures [simulate fall_4 measure_rc.sp 2n \
        "[level supply_level SUP 0 2e-9][fall edge OUT supply_level 1e-9 2e-9]" \
        [list ".param bottom=[expr {0.09 * $supply}]"]]
    within [dict get $figures edge] [expr {$rc * log(81) * 1e12}] 0.01
} -result ok

test measure-rise-5 {an edge against a supply level that was never measured fails} -body {
    simulate rise_5 measure_rc.sp 2n [rise edge OUT supply_level 0 1e-9]
} -returnCodes error -match glob -result {*ngspice reported an error*}

test measure-rise-6 {an edge against a node's waveform in place of a level fails} -body {
    simulate rise_6 measure_peaks.sp 4n [rise edge ONE ref_level 0 1e-9]
} -returnCodes error -match glob -result {*ref_level is not a measured level*}

test measure-peak-7 {a peak over a node's waveform in place of a level fails} -body {
    simulate peak_7 measure_peaks.sp 4n [peak_above over ONE ref_level 0 2e-9]
} -returnCodes error -match glob -result {*ref_level is not a measured level*}

# Energy and charge
test measure-energy-1 {a source charging 100 fF to 3.3 V delivers C V^2} -body {
    set figures [simulate energy_1 measure_energy.sp 4n [energy delivered {vvdd2 VDD2} 0 2e-9]]
    within [dict get $figures delivered] [expr {100e-15 * 3.3 ** 2 * 1e12}] 0.01
} -result ok

test measure-energy-1b {2.232 pJ and 2.167 pJ read either side of the 2.2 pJ row} -body {
    set control [energy big {vbig BIG} 0 2e-9]
    append control [energy small {vsmall SMALL} 0 2e-9]
    set figures [simulate energy_1b measure_limits.sp 2n $control]
    list [within [dict get $figures big] 2.232 0.005] [within [dict get $figures small] 2.167 0.005] \
        [expr {[dict get $figures big] > 2.2 && [dict get $figures small] < 2.2}]
} -result {ok ok 1}

test measure-energy-2 {the energy delivered is twice the energy stored} -body {
    set control [energy delivered {vvdd2 VDD2} 0 2e-9]
    append control "meas tran top find v(OUT) at=2e-9\n"
    set figures [simulate energy_2 measure_energy.sp 4n $control]
    set stored [expr {0.5 * 100e-15 * [dict get $figures top] ** 2 * 1e12}]
    within [expr {[dict get $figures delivered] / $stored}] 2.0 0.01
} -result ok

test measure-energy-3 {a source taking charge back reads negative} -body {
    set figures [simulate energy_3 measure_energy.sp 4n [energy delivered {vstep STEP} 2e-9 4e-9]]
    within [dict get $figures delivered] [expr {1.65 * 100e-15 * (1.65 - 3.3) * 1e12}] 0.01
} -result ok

test measure-energy-4 {energy from two sources is their sum} -body {
    set figures [simulate energy_4 measure_energy.sp 4n \
        [energy delivered {vvdd2 VDD2 vstep STEP} 0 2e-9]]
    within [dict get $figures delivered] [expr {2 * 100e-15 * 3.3 ** 2 * 1e12}] 0.01
} -result ok

test measure-charge-1 {100 uA drawn for 100 ps is 10 fC delivered} -body {
    set figures [simulate charge_1 measure_charge.sp 2n [charge delivered vg 0 1e-9]]
    within [dict get $figures delivered] 10.0 0.01
} -result ok

test measure-charge-2 {100 uA pushed into the source for 100 ps is -10 fC} -body {
    set figures [simulate charge_2 measure_charge.sp 2n [charge delivered vg 1e-9 2e-9]]
    within [dict get $figures delivered] -10.0 0.01
} -result ok

# Peaks and levels
test measure-peak-1 {a 0.5 V overshoot over a 1.65 V supply} -body {
    set figures [simulate peak_1 measure_peaks.sp 4n \
        "[level supply_level SUP 0 4e-9][peak_above over ONE supply_level 0 2e-9]"]
    within [dict get $figures over] 0.5 0.01
} -result ok

test measure-peak-2 {a 0.3 V undershoot below ground} -body {
    set figures [simulate peak_2 measure_peaks.sp 4n [peak_below under ONE 2e-9 3e-9]]
    within [dict get $figures under] 0.3 0.01
} -result ok

test measure-peak-3 {the larger of two overshoots, in both orders} -body {
    set figures [simulate peak_3 measure_peaks.sp 4n \
        "[level supply_level SUP 0 4e-9][peak_above early EARLY supply_level 0 2e-9][peak_above late LATE supply_level 0 2e-9]"]
    list [within [dict get $figures early] 0.4 0.01] [within [dict get $figures late] 0.4 0.01]
} -result {ok ok}

test measure-peak-4 {the larger of two undershoots, in both orders} -body {
    set figures [simulate peak_4 measure_peaks.sp 4n \
        "[peak_below early EARLY 2e-9 3.5e-9][peak_below late LATE 2e-9 3.5e-9]"]
    list [within [dict get $figures early] 0.4 0.01] [within [dict get $figures late] 0.4 0.01]
} -result {ok ok}

test measure-peak-5 {a node that stays under the supply reads negative} -body {
    set figures [simulate peak_5 measure_peaks.sp 4n \
        "[level supply_level SUP 0 4e-9][peak_above over LOW supply_level 2e-9 4e-9]"]
    within [dict get $figures over] -0.1 0.01
} -result ok

test measure-peak-6 {a peak outside the window is not seen} -body {
    set figures [simulate peak_6 measure_peaks.sp 4n \
        "[level supply_level SUP 0 4e-9][peak_above over EARLY supply_level 1.4e-9 2e-9]"]
    within [dict get $figures over] 0.2 0.01
} -result ok

test measure-level-1 {a level is the average over its window} -body {
    set figures [simulate level_1 measure_peaks.sp 4n [level half_level HALF 1e-9 3e-9]]
    within [dict get $figures half_level] 1.5 0.001
} -result ok

# Windows and arguments
test measure-window-1 {an edge window that ends after the run fails} -body {
    simulate window_1 measure_rc.sp 2n "[level supply_level SUP 0 2e-9][rise edge OUT supply_level 0 3e-9]"
} -returnCodes error -match glob -result {*window of edge ends at 3e-09 s, after the run*}

test measure-window-2 {a peak window wholly after the run fails instead of reading 0} -body {
    simulate window_2 measure_peaks.sp 4n [peak_below under ONE 5e-9 6e-9]
} -returnCodes error -match glob -result {*window of under ends*after the run*}

test measure-window-3 {a level window partly after the run fails} -body {
    simulate window_3 measure_peaks.sp 4n [level half_level HALF 1e-9 5e-9]
} -returnCodes error -match glob -result {*window of half_level ends*after the run*}

test measure-args-1 {an empty window is refused} -body {
    rise edge OUT supply_level 2e-9 2e-9
} -returnCodes error -result {measure edge: window from 2e-09 to 2e-09 is empty}

test measure-args-2 {a window the wrong way round is refused} -body {
    peak_below under ONE 3e-9 2e-9
} -returnCodes error -result {measure under: window from 3e-09 to 2e-09 is empty}

test measure-args-3 {a time that is not a number is refused} -body {
    level supply_level SUP 0 2n
} -returnCodes error -result {"2n" is not a time in seconds}

test measure-args-4 {a name that ngspice would fold to lower case is refused} -body {
    fall Edge OUT supply_level 0 1e-9
} -returnCodes error -result {measure name "Edge" must be a lower-case identifier}

test measure-args-5 {energy sources without their nodes are refused} -body {
    energy delivered {vvdd VDD vvdd2} 0 1e-9
} -returnCodes error -match glob -result {energy delivered: sources must be pairs*}

test measure-args-6 {a node name with a space is refused} -body {
    peak_above over {PLATE X} supply_level 0 1e-9
} -returnCodes error -result {"PLATE X" is not a node or source name}

test measure-args-7 {a missing time is refused} -body {
    charge delivered vg 0 {}
} -returnCodes error -result {"" is not a time in seconds}

test measure-args-8 {a level without the level suffix is refused} -body {
    level sup SUP 0 1e-9
} -returnCodes error -result {level name "sup" must end in _level}

test measure-args-9 {an edge against a name without the level suffix is refused} -body {
    rise edge OUT sup 0 1e-9
} -returnCodes error -result {level name "sup" must end in _level}


# Peak of one node over another
test measure-over-1 {a 0.5 V overshoot of ONE over the supply node} -body {
    set figures [simulate over_1 measure_peaks.sp 4n [peak_over over ONE SUP 0 2e-9]]
    within [dict get $figures over] 0.5 0.01
} -result ok

test measure-over-2 {the larger of two overshoots over a node, in both orders} -body {
    set figures [simulate over_2 measure_peaks.sp 4n \
        "[peak_over early EARLY SUP 0 2e-9][peak_over late LATE SUP 0 2e-9]"]
    list [within [dict get $figures early] 0.4 0.01] [within [dict get $figures late] 0.4 0.01]
} -result {ok ok}

test measure-over-3 {the nodes swapped give the other sense} -body {
    set figures [simulate over_3 measure_peaks.sp 4n [peak_over under SUP ONE 2e-9 3e-9]]
    within [dict get $figures under] 1.95 0.01
} -result ok

test measure-over-4 {a reference node that does not exist fails} -body {
    simulate over_4 measure_peaks.sp 4n [peak_over over ONE NOWHERE 0 2e-9]
} -returnCodes error -match glob -result {*ngspice reported an error*}


# Capacitance from charge over voltage step
test measure-cap-1 {100 fF charged by a 1 V ramp} -body {
    set figures [simulate cap_1 measure_cap.sp 1n [capacitance up vup UP 0 8e-10]]
    within [dict get $figures up] 100.0 0.01
} -result ok

test measure-cap-2 {25 fF discharged by a 2 V fall reads positive} -body {
    set figures [simulate cap_2 measure_cap.sp 1n [capacitance down vdown DOWN 0 8e-10]]
    within [dict get $figures down] 25.0 0.01
} -result ok

test measure-cap-3 {a node that does not move fails rather than dividing by zero} -body {
    simulate cap_3 measure_cap.sp 1n [capacitance flat vflat FLAT 0 8e-10]
} -returnCodes error -match glob -result {*moves by less than 0.1 V*}

# Delays between two nodes
test measure-delay-1 {OFF falling to ON rising 80 ps later} -body {
    set figures [ramps delay_1 80 [delay turn_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]]
    near [dict get $figures turn_on] 80 1
} -result ok

test measure-delay-2 {ON rising to OFF falling 80 ps later, the edges in the other order} -body {
    set figures [ramps delay_2 -80 [delay turn_off ON 0.5*sup_level rise OFF 0.5*sup_level fall 0.5e-9 2e-9]]
    near [dict get $figures turn_off] 80 1
} -result ok

test measure-delay-3 {ON falling to OFF rising 80 ps later on the second edge} -body {
    set figures [ramps delay_3 80 [delay turn_on ON 0.5*sup_level fall OFF 0.5*sup_level rise 2.5e-9 4e-9]]
    near [dict get $figures turn_on] 80 1
} -result ok

test measure-delay-4 {a bare level and a factor of another level} -body {
    set control "[level half_level HALF 0 4e-9][delay turn_on OFF half_level fall ON 0.9*sup_level rise 0.5e-9 2e-9]"
    set figures [ramps delay_4 80 $control]
    near [dict get $figures turn_on] 100 1
} -result ok

test measure-delay-5 {a target that crosses only before the trigger fails} -body {
    ramps delay_5 -80 [delay turn_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]
} -returnCodes error -match glob -result {*turn_on_target*out of interval*}

test measure-delay-6 {a target ramp that never crosses its level fails} -body {
    ramps delay_6 80 [delay turn_on OFF 0.5*sup_level fall FLAT 0.5*sup_level rise 0.5e-9 2e-9]
} -returnCodes error -match glob -result {*turn_on_target*out of interval*}

test measure-delay-7 {a trigger ramp that never crosses its level fails} -body {
    ramps delay_7 80 [delay turn_on FLAT 0.5*sup_level rise ON 0.5*sup_level rise 0.5e-9 2e-9]
} -returnCodes error -match glob -result {*turn_on_trigger*out of interval*}

test measure-delay-8 {a level that was never measured fails} -body {
    ramps delay_8 80 [delay turn_on OFF 0.5*clk_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]
} -returnCodes error -match glob -result {*clk_level is not available*}

test measure-delay-9 {a level given as a number is refused} -body {
    delay turn_on OFF 0.9 fall ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {level "0.9" must be a measured level or FACTOR*NAME_level}

test measure-delay-10 {a factor with a sign is refused} -body {
    delay turn_on OFF 0.5*sup_level fall ON -0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {level "-0.5*sup_level" must be a measured level or FACTOR*NAME_level}

test measure-delay-11 {a factor with an exponent is refused} -body {
    delay turn_on OFF 5e-1*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {level "5e-1*sup_level" must be a measured level or FACTOR*NAME_level}

test measure-delay-12 {a factor of a name without the level suffix is refused} -body {
    delay turn_on OFF 0.5*sup fall ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {level "0.5*sup" must be a measured level or FACTOR*NAME_level}

test measure-delay-13 {a level in upper case is refused} -body {
    delay turn_on OFF 0.5*SUP_level fall ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {level "0.5*SUP_level" must be a measured level or FACTOR*NAME_level}

test measure-delay-14 {a sense other than rise or fall is refused} -body {
    delay turn_on OFF 0.5*sup_level cross ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {sense "cross" must be rise or fall}

test measure-delay-15 {an empty window is refused} -body {
    delay turn_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 2e-9 2e-9
} -returnCodes error -result {measure turn_on: window from 2e-09 to 2e-09 is empty}

test measure-delay-16 {a window the wrong way round is refused} -body {
    delay turn_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 2e-9 0.5e-9
} -returnCodes error -result {measure turn_on: window from 2e-09 to 5e-10 is empty}

test measure-delay-17 {a name that ngspice would fold to lower case is refused} -body {
    delay Turn_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {measure name "Turn_on" must be a lower-case identifier}

# Non-overlap gaps
test measure-gap-1 {the on-coming gate 80 ps after the off-going one reads +80 ps} -body {
    set figures [ramps gap_1 80 [gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]]
    near [dict get $figures gap_on] 80 1
} -result ok

test measure-gap-2 {the on-coming gate 80 ps before the off-going one reads -80 ps} -body {
    set figures [ramps gap_2 -80 [gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]]
    near [dict get $figures gap_on] -80 1
} -result ok

test measure-gap-3 {a falling off-going gate and a rising on-coming one 80 ps later} -body {
    set figures [ramps gap_3 80 [gap gap_off ON 0.5*sup_level fall OFF 0.5*sup_level rise 2.5e-9 4e-9]]
    near [dict get $figures gap_off] 80 1
} -result ok

test measure-gap-4 {the same edge with the on-coming gate 80 ps early reads -80 ps} -body {
    set figures [ramps gap_4 -80 [gap gap_off ON 0.5*sup_level fall OFF 0.5*sup_level rise 2.5e-9 4e-9]]
    near [dict get $figures gap_off] -80 1
} -result ok

test measure-gap-5 {29 ps, just under the 30 ps lower limit} -body {
    set figures [ramps gap_5 29 [gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]]
    near [dict get $figures gap_on] 29 0.5
} -result ok

test measure-gap-6 {31 ps, just over the 30 ps lower limit} -body {
    set figures [ramps gap_6 31 [gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]]
    near [dict get $figures gap_on] 31 0.5
} -result ok

test measure-gap-7 {119 ps, just under the 120 ps upper limit} -body {
    set figures [ramps gap_7 119 [gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]]
    near [dict get $figures gap_on] 119 0.5
} -result ok

test measure-gap-8 {121 ps, just over the 120 ps upper limit} -body {
    set figures [ramps gap_8 121 [gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]]
    near [dict get $figures gap_on] 121 0.5
} -result ok

test measure-gap-9 {an on-coming gate that never switches fails} -body {
    ramps gap_9 80 [gap gap_on OFF 0.5*sup_level fall FLAT 0.5*sup_level rise 0.5e-9 2e-9]
} -returnCodes error -match glob -result {*gap_on_target*out of interval*}

test measure-gap-10 {a level that is not a measured level is refused} -body {
    gap gap_on OFF 0.5*vdd fall ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {level "0.5*vdd" must be a measured level or FACTOR*NAME_level}

test measure-gap-11 {an empty window is refused} -body {
    gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 1e-9 1e-9
} -returnCodes error -result {measure gap_on: window from 1e-09 to 1e-09 is empty}

test measure-gap-12 {a window the wrong way round is refused} -body {
    gap gap_on OFF 0.5*sup_level fall ON 0.5*sup_level rise 2e-9 1e-9
} -returnCodes error -result {measure gap_on: window from 2e-09 to 1e-09 is empty}

test measure-gap-13 {a name that ngspice would fold to lower case is refused} -body {
    gap GAP OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9
} -returnCodes error -result {measure name "GAP" must be a lower-case identifier}

# Skew between two delays of the same deck, a spread of one figure against one
test measure-skew-1 {delays of 80 and 100 ps are 20 ps apart in both orders} -body {
    set control [delay early OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]
    append control [delay late OFF 0.5*sup_level fall ON 0.9*sup_level rise 0.5e-9 2e-9]
    append control [spread early_late {early} {late}]
    append control [spread late_early {late} {early}]
    set figures [ramps skew_1 80 $control]
    list [near [dict get $figures early_late] 20 1] \
        [expr {[dict get $figures early_late] == [dict get $figures late_early]}]
} -result {ok 1}

# OFF and ON ramp over 50 ps, so each 0.01 of the supply is 0.5 ps of ramp
test measure-skew-1b {41 ps and 39 ps of skew, just over and just under the 40 ps row, in both orders} -body {
    set control [delay middle OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]
    append control [delay over OFF 0.91*sup_level fall ON 0.91*sup_level rise 0.5e-9 2e-9]
    append control [delay under OFF 0.89*sup_level fall ON 0.89*sup_level rise 0.5e-9 2e-9]
    append control [spread over_first {over} {middle}]
    append control [spread over_last {middle} {over}]
    append control [spread under_first {under} {middle}]
    set figures [ramps skew_1b 80 $control]
    list [near [dict get $figures over_first] 41 0.5] [near [dict get $figures over_last] 41 0.5] \
        [near [dict get $figures under_first] 39 0.5]
} -result {ok ok ok}

test measure-skew-2 {a skew with one delay missing fails} -body {
    set control [delay early OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]
    append control [spread spread {early} {late}]
    ramps skew_2 80 $control
} -returnCodes error -match glob -result {*late is not available*}

test measure-skew-3 {a skew against a node's waveform fails} -body {
    set control [delay early OFF 0.5*sup_level fall ON 0.5*sup_level rise 0.5e-9 2e-9]
    append control [spread spread {early} {on}]
    ramps skew_3 80 $control
} -returnCodes error -match glob -result {*on is not a measured figure*}

test measure-skew-4 {a skew of a figure with itself is refused} -body {
    spread spread {early} {early}
} -returnCodes error -result {spread spread: early stands in both lists}

test measure-skew-5 {a figure name that ngspice would fold to lower case is refused} -body {
    spread spread {Early} {late}
} -returnCodes error -result {measure name "Early" must be a lower-case identifier}

# Charge back into a supply
test measure-backflow-1 {100 uA pushed into a source for 100 ps is 10 fC} -body {
    set figures [simulate backflow_1 measure_backflow.sp 1n [backflow back vin 0 1e-9]]
    within [dict get $figures back] 10.0 0.01
} -result ok

test measure-backflow-1b {10.1 fC and 9.9 fC, just over and just under the 10 fC row} -body {
    set figures [simulate backflow_1b measure_backflow.sp 1n \
        "[backflow over vover 0 1e-9][backflow under vunder 0 1e-9]"]
    list [within [dict get $figures over] 10.1 0.002] [within [dict get $figures under] 9.9 0.002] \
        [expr {[dict get $figures over] > 10 && [dict get $figures under] < 10}]
} -result {ok ok 1}

test measure-backflow-2 {a source that only delivers reads 0} -body {
    set figures [simulate backflow_2 measure_backflow.sp 1n [backflow back vout 0 1e-9]]
    near [dict get $figures back] 0 1e-3
} -result ok

test measure-backflow-3 {20 fC out and 5 fC in count only the 5 fC} -body {
    set figures [simulate backflow_3 measure_backflow.sp 1n [backflow back vboth 0 1e-9]]
    within [dict get $figures back] 5.0 0.01
} -result ok

test measure-backflow-4 {a window after the end of the run fails} -body {
    simulate backflow_4 measure_backflow.sp 1n [backflow back vin 1.5e-9 2e-9]
} -returnCodes error -match glob -result {*window of back ends at 2e-09 s, after the run*}

test measure-backflow-5 {a window the wrong way round is refused} -body {
    backflow back vin 1e-9 0
} -returnCodes error -result {measure back: window from 1e-09 to 0 is empty}

test measure-backflow-6 {a name that ngspice would fold to lower case is refused} -body {
    backflow Back vin 0 1e-9
} -returnCodes error -result {measure name "Back" must be a lower-case identifier}

# Level crossings
test measure-crossings-1 {3 rising and 2 falling crossings inside the window count 5} -body {
    set figures [simulate crossings_1 measure_crossings.sp 4n \
        "[level sup_level SUP 0 4e-9][crossings count WAVE 0.5*sup_level 1e-9 3e-9]"]
    dict get $figures count
} -result 5

test measure-crossings-2 {the whole run counts all 9} -body {
    set figures [simulate crossings_2 measure_crossings.sp 4n \
        "[level sup_level SUP 0 4e-9][crossings count WAVE 0.5*sup_level 0 4e-9]"]
    dict get $figures count
} -result 9

test measure-crossings-3 {a window that ends 1 ps after a crossing counts it and 1 ps before does not} -body {
    set control [level sup_level SUP 0 4e-9]
    append control [crossings after WAVE 0.5*sup_level 1e-9 1.201e-9]
    append control [crossings before WAVE 0.5*sup_level 1e-9 1.199e-9]
    set figures [simulate crossings_3 measure_crossings.sp 4n $control]
    list [dict get $figures after] [dict get $figures before]
} -result {1 0}

test measure-crossings-4 {a node that never crosses counts 0} -body {
    set figures [simulate crossings_4 measure_crossings.sp 4n \
        "[level sup_level SUP 0 4e-9][crossings count FLAT 0.5*sup_level 0 4e-9]"]
    dict get $figures count
} -result 0

test measure-crossings-5 {a garbled node name is refused} -body {
    crossings count WAVE) 0.5*sup_level 0 4e-9
} -returnCodes error -result {"WAVE)" is not a node or source name}

test measure-crossings-6 {a level given as a number is refused} -body {
    crossings count WAVE 0.8 0 4e-9
} -returnCodes error -result {level "0.8" must be a measured level or FACTOR*NAME_level}

test measure-crossings-7 {a window the wrong way round is refused} -body {
    crossings count WAVE 0.5*sup_level 3e-9 1e-9
} -returnCodes error -result {measure count: window from 3e-09 to 1e-09 is empty}

test measure-crossings-8 {a name that ngspice would fold to lower case is refused} -body {
    crossings Count WAVE 0.5*sup_level 1e-9 3e-9
} -returnCodes error -result {measure name "Count" must be a lower-case identifier}

# Crossings kept for later windows, in s
test measure-crossing-1 {a falling and a rising ideal ramp cross half and a tenth of the supply on time} -body {
    set control [crossing off_half OFF 0.5*sup_level fall 0.5e-9 2e-9]
    append control [crossing on_tenth ON 0.1*sup_level rise 0.5e-9 2e-9]
    set figures [ramps crossing_1 80 $control]
    list [near [expr {[dict get $figures off_half] * 1e12}] 1025 1] \
        [near [expr {[dict get $figures on_tenth] * 1e12}] 1085 1]
} -result {ok ok}

test measure-crossing-2 {the first crossing inside the window is taken, not an earlier one} -body {
    set control [crossing on_fall ON 0.5*sup_level fall 2e-9 4e-9]
    append control [crossing off_rise OFF 0.5*sup_level rise 0 4e-9]
    set figures [ramps crossing_2 80 $control]
    list [near [expr {[dict get $figures on_fall] * 1e12}] 3025 1] \
        [near [expr {[dict get $figures off_rise] * 1e12}] 3105 1]
} -result {ok ok}

test measure-crossing-3 {a crossing that never happens fails the run} -body {
    ramps crossing_3 80 [crossing never FLAT 0.5*sup_level rise 0.5e-9 2e-9]
} -returnCodes error -match glob -result {*never*out of interval*}

test measure-crossing-4 {a crossing window that ends after the run fails} -body {
    ramps crossing_4 80 [crossing late ON 0.5*sup_level rise 0.5e-9 5e-9]
} -returnCodes error -match glob -result {*window of late ends at 5e-09 s, after the run*}

test measure-crossing-5 {a sense other than rise or fall is refused} -body {
    crossing edge ON 0.5*sup_level either 0.5e-9 2e-9
} -returnCodes error -result {sense "either" must be rise or fall}

test measure-crossing-6 {a crossing window the wrong way round is refused} -body {
    crossing edge ON 0.5*sup_level rise 2e-9 0.5e-9
} -returnCodes error -result {measure edge: window from 2e-09 to 5e-10 is empty}

# Windows that open or close on a measured crossing
proc marked {name control} {
    simulate $name measure_window.sp 1n \
        "[level sup_level SUP 0 1e-9][crossing mark_rise MARK 0.5*sup_level rise 0 0.5e-9][crossing mark_fall MARK 0.9*sup_level fall 0.5e-9 1e-9]$control"
}

test measure-bounds-1 {backflow from a measured crossing to a fixed time counts only what follows it} -body {
    set figures [marked bounds_1 [backflow back vin mark_rise 1e-9]]
    list [near [expr {[dict get $figures mark_rise] * 1e12}] 150 1] [within [dict get $figures back] 5.05 0.01]
} -result {ok ok}

test measure-bounds-2 {backflow from a fixed time to a measured crossing counts only what goes before it} -body {
    set figures [marked bounds_2 [backflow back vin 0 mark_rise]]
    within [dict get $figures back] 4.95 0.01
} -result ok

test measure-bounds-3 {backflow between two measured crossings} -body {
    set figures [marked bounds_3 [backflow back vin mark_rise mark_fall]]
    list [near [expr {[dict get $figures mark_fall] * 1e12}] 702 1] [within [dict get $figures back] 5.05 0.01]
} -result {ok ok}

test measure-bounds-4 {a window that runs backwards, the crossing after the fixed end, fails} -body {
    marked bounds_4 [backflow back vin mark_rise 1e-10]
} -returnCodes error -match glob -result {*window of back runs backwards*}

test measure-bounds-5 {a fixed end after the run fails although the start is measured} -body {
    marked bounds_5 [backflow back vin mark_rise 2e-9]
} -returnCodes error -match glob -result {*window of back ends after the run*}

test measure-bounds-6 {a window edge named after a crossing that was never measured fails} -body {
    marked bounds_6 [backflow back vin mark_begin 1e-9]
} -returnCodes error -match glob -result {*mark_begin is not available*}

test measure-bounds-7 {a window edge on a crossing that never happens fails the run} -body {
    marked bounds_7 "[crossing never FLAT 0.5*sup_level rise 0 1e-9][backflow back vin never 1e-9]"
} -returnCodes error -match glob -result {*never*out of interval*}

test measure-bounds-8 {an edge named in upper case is refused} -body {
    backflow back vin Mark_rise 1e-9
} -returnCodes error -result {measure name "Mark_rise" must be a lower-case identifier}

test measure-bounds-9 {a crossing edge is read as its vector, a number as a time} -body {
    list [craftdrive::measure::edge_time begin_time] [craftdrive::measure::edge_time 2e-9] \
        [regexp -line {^meas tran b_coulomb integ b_inflow from=\$&begin_time to=2e-09$} [backflow b vvdd begin_time 2e-9]]
} -result {{$&begin_time} 2e-09 1}

# Largest difference over every pair of two lists of figures
proc figures_of {values} {
    set lines ""
    dict for {name value} $values {
        append lines "let $name = $value\n"
    }
    return $lines
}

test measure-spread-1 {the widest pair of 100 and 150 against 120 and 90 is 60 ps, each list in both orders} -body {
    set control [figures_of {a 100 b 150 f 120 d 90}]
    append control [spread ab_fd {a b} {f d}] [spread ba_df {b a} {d f}] [spread fd_ab {f d} {a b}]
    set figures [simulate spread_1 measure_peaks.sp 1n $control]
    list [dict get $figures ab_fd] [dict get $figures ba_df] [dict get $figures fd_ab]
} -result {60 60 60}

test measure-spread-2 {one figure against one is their skew, 41 and 39 ps either side of the 40 ps row} -body {
    set control [figures_of {a 1000 b 1041 f 961}]
    append control [spread over {a} {b}] [spread under {a} {f}]
    set figures [simulate spread_2 measure_peaks.sp 1n $control]
    list [dict get $figures over] [dict get $figures under]
} -result {41 39}

test measure-spread-3 {a spread with one figure missing fails} -body {
    simulate spread_3 measure_peaks.sp 1n "[figures_of {a 1 b 2}][spread s {a b} {gone}]"
} -returnCodes error -match glob -result {*gone is not available*}

test measure-spread-4 {a spread with an empty list is refused} -body {
    spread s {a b} {}
} -returnCodes error -result {spread s: needs a figure in each list, got "a b" and ""}

test measure-spread-5 {a spread that names itself is refused} -body {
    spread s {a s} {b}
} -returnCodes error -result {spread s: cannot take its own name as a figure}

# Greatest of some figures
test measure-greatest-1 {the greatest of 187, 203 and 191 ps, in both orders} -body {
    set control [figures_of {a 187 b 203 f 191}]
    append control [greatest up {a b f}] [greatest down {f b a}]
    set figures [simulate greatest_1 measure_peaks.sp 1n $control]
    list [dict get $figures up] [dict get $figures down]
} -result {203 203}

test measure-greatest-2 {a missing figure fails} -body {
    simulate greatest_2 measure_peaks.sp 1n "[figures_of {a 1}][greatest g {a gone}]"
} -returnCodes error -match glob -result {*gone is not available*}

test measure-greatest-3 {no figure at all is refused} -body {
    greatest g {}
} -returnCodes error -result {greatest g: needs at least one figure}

# A plate's level against its code, each bound with a level just inside and just outside
proc coded_run {name checks} {
    set control "[level low_level SUP 0 3e-9][level high_level SUP2 0 3e-9]"
    foreach {figure node code} $checks {
        append control [coded $figure $node $code low_level high_level 0.5e-9 3e-9]
    }
    simulate $name measure_codes.sp 3n $control
}

test measure-coded-1 {idle: 0.49 of the low level passes, 0.51 misses} -body {
    set figures [coded_run coded_1 {under IDLE_UNDER idle over IDLE_OVER idle}]
    list [dict get $figures under] [dict get $figures over]
} -result {0 1}

test measure-coded-2 {vdd: 0.89 of the low level misses, 0.91 passes} -body {
    set figures [coded_run coded_2 {under LOW_UNDER vdd over LOW_OVER vdd}]
    list [dict get $figures under] [dict get $figures over]
} -result {1 0}

test measure-coded-3 {vdd: just under halfway between the levels passes, just over misses} -body {
    set figures [coded_run coded_3 {under MID_UNDER vdd over MID_OVER vdd}]
    list [dict get $figures under] [dict get $figures over]
} -result {0 1}

test measure-coded-4 {vdd2: 0.89 of the high level misses, 0.91 passes} -body {
    set figures [coded_run coded_4 {under HIGH_UNDER vdd2 over HIGH_OVER vdd2}]
    list [dict get $figures under] [dict get $figures over]
} -result {1 0}

test measure-coded-5 {a pulse wholly outside the window is not seen} -body {
    set control "[level low_level SUP 0 3e-9][level high_level SUP2 0 3e-9]"
    append control [coded late HIGH_OVER vdd2 low_level high_level 2.2e-9 3e-9]
    dict get [simulate coded_5 measure_codes.sp 3n $control] late
} -result 1

test measure-coded-6 {a level that was never measured fails} -body {
    simulate coded_6 measure_codes.sp 3n "[level low_level SUP 0 3e-9][coded miss LOW_OVER vdd low_level high_level 0.5e-9 3e-9]"
} -returnCodes error -match glob -result {*high_level*}

test measure-coded-7 {an unknown code is refused} -body {
    coded miss LOW_OVER low low_level high_level 0.5e-9 3e-9
} -returnCodes error -result {coded miss: code "low" must be idle, vdd or vdd2}

test measure-coded-8 {a window that ends after the run fails} -body {
    simulate coded_8 measure_codes.sp 3n "[level low_level SUP 0 3e-9][level high_level SUP2 0 3e-9][coded miss LOW_OVER vdd low_level high_level 0.5e-9 4e-9]"
} -returnCodes error -match glob -result {*window of miss ends*}

cleanupTests
