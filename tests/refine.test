# Bounded refinement against the switching rows, on analytic stand-ins for the bench
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set limits [file join $root signoff scpa_cells.limits.toml]
set rows [craftdrive::refine::rows $limits scpa_unit]
set corners {ss tt ff}

# Every row at every corner scaled by the same ratio
proc flat_margins {ratio {corners {ss tt ff}}} {
    set margins [dict create]
    foreach corner $corners {
        foreach name [dict keys $::rows] {
            dict set margins $corner $name [dict create max $ratio min $ratio]
        }
    }
    return $margins
}

# Figures that meet every row with room, overridden by the pairs given
proc figures {args} {
    set figures [dict create rise_vdd 150 fall_vdd 150 rise_vdd2 150 fall_vdd2 150 \
        skew_rise 20 skew_fall 20 gap {60 80 75} energy_vdd2 1.9 backflow {0 0 0}]
    return [dict merge $figures $args]
}

proc judged {figures {ratio 1.0}} {
    craftdrive::refine::judge $figures $::rows [flat_margins $ratio] ss
}

# Stand-in bench: edges scale inversely with the switch widths and slow down
# at ss, energy grows with them
proc stand_in {design corner} {
    set slow [dict get {ss 1.2 tt 1.0 ff 0.8} $corner]
    set mp1 [dict get $design MP1]
    set mn1 [dict get $design MN1]
    return [figures \
        rise_vdd [expr {$slow * 4000.0 / $mp1}] fall_vdd [expr {$slow * 3000.0 / $mn1}] \
        rise_vdd2 [expr {$slow * 3800.0 / $mp1}] fall_vdd2 [expr {$slow * 2900.0 / $mn1}] \
        energy_vdd2 [expr {0.05 * $mp1 + 0.03 * $mn1}]]
}

# Rise of exactly scale/MP1 ps at every corner
proc single_knob {scale design corner} {
    return [figures rise_vdd [expr {$scale / [dict get $design MP1]}] energy_vdd2 [expr {0.05 * [dict get $design MP1]}]]
}

proc wide_gap {design corner} {
    return [figures gap {60 134} energy_vdd2 [expr {0.05 * [dict get $design MP1]}]]
}

proc broken {design corner} {
    error "ngspice exited with status 1"
}

set base {MN1 30 MP1 40 MN3 100}
set knobs {MN1 {step 1.5 low 5 high 100} MP1 {step 1.5 low 5 high 100}}
set one_knob {MP1 {step 2 low 20 high 40}}

proc stand_in_search {max_runs {margins {}}} {
    if {$margins eq ""} {
        set margins [flat_margins 1.0]
    }
    craftdrive::refine::search $::base $::knobs {craftdrive::refine::one_by_one stand_in} $::corners $max_runs $::rows $margins
}

# Rows
test refine-rows-1 {eight switching rows of scpa_unit, the gap with both limits, the mismatch rows left out} -body {
    list [dict size $rows] [dict get $rows unit_gap] [dict get $rows unit_energy_vdd2 max] \
        [dict exists $rows unit_gap_mc] [dict exists $rows unit_ivdd_high]
} -result {8 {figure gap min 30 max 120 unit ps} 2.2 0 0}

test refine-rows-2 {a line that is not a key and value fails, naming the file and line} -body {
    craftdrive::refine::rows [file join $cases refine_limits_garbled.toml] scpa_unit
} -returnCodes error -match glob -result {*refine_limits_garbled.toml: line 9 is not a key and value: max 200}

test refine-rows-3 {a switching row with neither min nor max fails, naming the file and row} -body {
    craftdrive::refine::rows [file join $cases refine_limits_no_limit.toml] scpa_unit
} -returnCodes error -match glob -result {*refine_limits_no_limit.toml: row unit_skew_rise has neither min nor max}

test refine-rows-4 {a limit that is not a number fails} -body {
    craftdrive::refine::rows [file join $cases refine_limits_text_max.toml] scpa_unit
} -returnCodes error -match glob -result {*refine_limits_text_max.toml: row unit_gap has max "120 ps", not a number}

test refine-rows-5 {a missing file and a cell with no rows fail, naming the file} -body {
    list [catch {craftdrive::refine::rows [file join $cases refine_absent.toml] scpa_unit} message] \
        [string match *refine_absent.toml:* $message] \
        [catch {craftdrive::refine::rows $limits scpa_double} message] $message
} -result [list 1 1 1 "$limits: no switching_unit row for cell scpa_double"]

# Judging one run
test refine-judge-1 {every one-sided row misses 0.01 ps past its limit and meets 0.01 ps inside} -body {
    set outcomes {}
    foreach {figure limit} {rise_vdd 200 fall_vdd 200 rise_vdd2 200 fall_vdd2 200 skew_rise 40 skew_fall 40} {
        set past [judged [figures $figure [expr {$limit + 0.01}]]]
        set inside [judged [figures $figure [expr {$limit - 0.01}]]]
        lappend outcomes $figure [dict get $past meets] [lindex [dict get $past missed] 0 0] [dict get $inside meets]
    }
    set outcomes
} -result {rise_vdd 0 unit_rise_vdd 1 fall_vdd 0 unit_fall_vdd 1 rise_vdd2 0 unit_rise_vdd2 1 fall_vdd2 0 unit_fall_vdd2 1 skew_rise 0 unit_skew_rise 1 skew_fall 0 unit_skew_fall 1}

test refine-judge-2 {the least gap is held against 30 ps and the greatest against 120 ps} -body {
    lmap gap {{29.99 80} {30.01 80} {60 120.01} {60 119.99}} {
        dict get [judged [figures gap $gap]] meets
    }
} -result {0 1 0 1}

test refine-judge-3 {a margin of 1.5 turns a 134 ps edge into 201 ps, a miss by 0.5 %} -body {
    set margins [flat_margins 1.0]
    dict set margins ss unit_rise_vdd max 1.5
    set judged [craftdrive::refine::judge [figures rise_vdd 134] $rows $margins ss]
    list [dict get $judged meets] [dict get $judged missed] [format %.4f [dict get $judged violation]]
} -result {0 {{unit_rise_vdd ss 201.0 200}} 0.0050}

test refine-judge-4 {the gap is scaled by its own max and min ratios, and both sides are predicted} -body {
    set margins [flat_margins 1.0]
    dict set margins ss unit_gap {max 1.6 min 0.5}
    set judged [craftdrive::refine::judge [figures gap {70 80 64}] $rows $margins ss]
    list [dict get $judged predicted unit_gap_least] [dict get $judged predicted unit_gap_greatest] \
        [dict get $judged missed] [format %.4f [dict get $judged violation]]
} -result {32.0 128.0 {{unit_gap ss 128.0 120}} 0.0667}

test refine-judge-5 {the energy is predicted but never judged against its own row} -body {
    set judged [judged [figures energy_vdd2 3.0]]
    list [dict get $judged meets] [dict get $judged predicted unit_energy_vdd2]
} -result {1 3.0}

test refine-judge-6 {a missing figure fails, naming the row and corner} -body {
    judged [dict remove [figures] skew_fall]
} -returnCodes error -result {row unit_skew_fall at ss: no figure skew_fall}

test refine-judge-7 {a figure that is not a number fails, naming the row and corner} -body {
    judged [figures gap {60 failed}]
} -returnCodes error -result {row unit_gap at ss: figure gap is "failed", not a number}

test refine-judge-8 {a missing margin fails, naming the row and corner} -body {
    set margins [flat_margins 1.0]
    dict unset margins ss unit_fall_vdd2
    craftdrive::refine::judge [figures] $rows $margins ss
} -returnCodes error -result {row unit_fall_vdd2 at ss: no max margin}

# Ranking
test refine-better-1 {unequal energies rank the lower first, given in either order} -body {
    set low {violation 0 energy 1.80}
    set high {violation 0 energy 1.81}
    list [craftdrive::refine::better $low $high] [craftdrive::refine::better $high $low]
} -result {1 0}

test refine-better-2 {a design that meets wins over one that misses by a little at less energy, in either order} -body {
    set meets {violation 0 energy 2.5}
    set misses {violation 0.001 energy 1.0}
    list [craftdrive::refine::better $meets $misses] [craftdrive::refine::better $misses $meets]
} -result {1 0}

test refine-better-4 {while neither meets, 10 pJ weigh as much as a row 20 % past its limit, in either order} -body {
    set lean {violation 0.30 energy 15.0}
    set heavy {violation 0.11 energy 25.0}
    set heavier {violation 0.09 energy 25.0}
    list [craftdrive::refine::better $lean $heavy] [craftdrive::refine::better $heavy $lean] \
        [craftdrive::refine::better $heavier $lean] [craftdrive::refine::better $lean $heavier]
} -result {1 0 1 0}

test refine-better-3 {equal candidates leave the first found in place} -body {
    set a {violation 0 energy 1.9}
    list [craftdrive::refine::better $a $a]
} -result 0

# Search
test refine-search-1 {the least energy that meets at every corner is chosen} -body {
    set result [stand_in_search 80]
    set best [dict get $result best]
    set energy [expr {0.05 * [dict get $best MP1] + 0.03 * [dict get $best MN1]}]
    set verdicts [dict create]
    foreach run [dict get $result runs] {
        dict lappend verdicts [dict get $run design] [dict get $run judged meets]
    }
    set meeting {}
    dict for {design meets} $verdicts {
        if {[llength $meets] == 3 && $meets eq {1 1 1}} {
            lappend meeting [expr {0.05 * [dict get $design MP1] + 0.03 * [dict get $design MN1]}]
        }
    }
    list [dict get $result meets] [expr {$energy == [tcl::mathfunc::min {*}$meeting]}] \
        [expr {[dict get $best MP1] >= 24 && [dict get $best MP1] < 24 * 1.107}] \
        [expr {[dict get $best MN1] >= 18 && [dict get $best MN1] < 18 * 1.107}] [dict get $best MN3] \
        [dict keys [dict get $result predicted]]
} -result {1 1 1 1 100.0 {ss tt ff}}

test refine-search-2 {a design runs at tt and ff only after its ss run, never twice at a corner, and at most three a pass} -body {
    set result [stand_in_search 80]
    set seen [dict create]
    set wrong {}
    foreach run [dict get $result runs] {
        set design [dict get $run design]
        set corner [dict get $run corner]
        if {[dict exists $seen [list $design $corner]]} {
            lappend wrong "twice: $design at $corner"
        }
        if {$corner ne "ss" && ![dict exists $seen [list $design ss]]} {
            lappend wrong "not screened at ss: $design"
        }
        dict set seen [list $design $corner] 1
    }
    set wrong
} -result {}

test refine-search-3 {an edge 0.01 ps past its limit is rejected, one 0.01 ps inside is taken} -body {
    set margins [flat_margins 1.0]
    set past [craftdrive::refine::search {MP1 40} $one_knob {craftdrive::refine::one_by_one {single_knob 4000.2}} $corners 30 $rows $margins]
    set inside [craftdrive::refine::search {MP1 40} $one_knob {craftdrive::refine::one_by_one {single_knob 3999.8}} $corners 30 $rows $margins]
    set rejected [lsearch -inline -index 1 [lmap run [dict get $past runs] {
        list [dict get $run judged meets] [dict get $run design MP1]
    }] 20.0]
    list [expr {[dict get $past best MP1] > 20}] $rejected [dict get $inside best MP1]
} -result {1 {0 20.0} 20.0}

test refine-search-4 {the run count never exceeds max_runs} -body {
    lmap max_runs {3 4 5 6 7 10 20 35} {
        expr {[llength [dict get [stand_in_search $max_runs] runs]] <= $max_runs}
    }
} -result {1 1 1 1 1 1 1 1}

test refine-search-5 {a budget smaller than one run a corner is refused} -body {
    stand_in_search 2
} -returnCodes error -result {max_runs must be a whole number of at least 3, one run a corner, not "2"}

test refine-search-6 {an error of the bench is passed on} -body {
    craftdrive::refine::search $base $knobs {craftdrive::refine::one_by_one broken} $corners 10 $rows [flat_margins 1.0]
} -returnCodes error -result {ngspice exited with status 1}

test refine-search-7 {margins are applied: 10 % slower edges need wider devices} -body {
    set plain [dict get [stand_in_search 80] best MP1]
    set slower [dict get [stand_in_search 80 [flat_margins 1.1]] best MP1]
    expr {$slower > $plain && $slower >= 24 * 1.1}
} -result 1

# Result
test refine-require-1 {when no candidate meets, the error names the row, corner, figure and limit} -body {
    set result [craftdrive::refine::search {MP1 40} $one_knob {craftdrive::refine::one_by_one wide_gap} $corners 12 $rows [flat_margins 1.0]]
    list [dict get $result meets] [catch {craftdrive::refine::require $result} message] $message
} -result {0 1 {no candidate meets unit_gap at ss: 134 ps predicted against at most 120 ps; unit_gap at tt: 134 ps predicted against at most 120 ps; unit_gap at ff: 134 ps predicted against at most 120 ps after 12 runs}}

test refine-require-2 {a result that meets gives its best design} -body {
    set result [stand_in_search 80]
    expr {[craftdrive::refine::require $result] eq [dict get $result best]}
} -result 1

test refine-log-1 {the log has one line per run and reads the same from a second search} -body {
    set result [stand_in_search 40]
    set text [craftdrive::refine::log_text $result]
    set lines [split [string trimright $text \n] \n]
    list [expr {[llength $lines] == [llength [dict get $result runs]]}] \
        [expr {$text eq [craftdrive::refine::log_text [stand_in_search 40]]}] [lindex $lines 0]
} -result {1 1 {1 ss MN1=30 MP1=40 MN3=100 unit_rise_vdd=120 unit_fall_vdd=120 unit_rise_vdd2=114 unit_fall_vdd2=116 unit_skew_rise=20 unit_skew_fall=20 unit_gap_least=60 unit_gap_greatest=80 unit_energy_vdd2=2.9 meets}}

test refine-log-2 {a missing run names the rows it missed} -body {
    set result [craftdrive::refine::search {MP1 40} $one_knob {craftdrive::refine::one_by_one wide_gap} $corners 12 $rows [flat_margins 1.0]]
    lindex [split [craftdrive::refine::log_text $result] \n] 0
} -result {1 ss MP1=40 unit_rise_vdd=150 unit_fall_vdd=150 unit_rise_vdd2=150 unit_fall_vdd2=150 unit_skew_rise=20 unit_skew_fall=20 unit_gap_least=60 unit_gap_greatest=134 unit_energy_vdd2=2 misses unit_gap}

test refine-judge-9 {the violation is the sum of each row's excess as a share of its limit} -body {
    set judged [judged [figures rise_vdd 220 fall_vdd 210]]
    format %.4f [dict get $judged violation]
} -result 0.1500

# Gaps and skews from edge times
proc timed_margins {ratios} {
    set margins [flat_margins 1.0 ss]
    dict set margins ss timing $ratios
    dict set margins period 2500.0
    return $margins
}

# Figures with one gap per edge of cycle 2 and the four delays, edge times in s
proc edge_figures {rise_trigger rise_target fall_trigger fall_target {delays {1000 1010 900 910}}} {
    lassign $delays rise_vdd rise_vdd2 fall_vdd fall_vdd2
    set begin [expr {2 * 2500.0}]
    set half [expr {$begin + 1250.0}]
    figures gap [list [expr {$rise_target - $rise_trigger}] [expr {$fall_target - $fall_trigger}]] \
        gap_rise_2_trigger [expr {($begin + $rise_trigger) * 1e-12}] gap_rise_2_target [expr {($begin + $rise_target) * 1e-12}] \
        gap_fall_2_trigger [expr {($half + $fall_trigger) * 1e-12}] gap_fall_2_target [expr {($half + $fall_target) * 1e-12}] \
        delay_rise_vdd $rise_vdd delay_rise_vdd2 $rise_vdd2 delay_fall_vdd $fall_vdd delay_fall_vdd2 $fall_vdd2
}

test refine-timed-1 {each gap is its target's scaled delay less its trigger's} -body {
    set margins [timed_margins {gap_rise_2_trigger 1.1 gap_rise_2_target 1.2 gap_fall_2_trigger 1.0
        gap_fall_2_target 1.0 delay_rise_vdd 1.0 delay_rise_vdd2 1.0 delay_fall_vdd 1.0 delay_fall_vdd2 1.0}]
    set judged [craftdrive::refine::judge [edge_figures 1000 1050 800 850] $rows $margins ss]
    lmap key {unit_gap_least unit_gap_greatest} {format %.1f [dict get $judged predicted $key]}
} -result {50.0 160.0}

test refine-timed-2 {a skew is the difference of the two scaled delays, either mode the later} -body {
    set ratios {gap_rise_2_trigger 1 gap_rise_2_target 1 gap_fall_2_trigger 1 gap_fall_2_target 1
        delay_rise_vdd 1.05 delay_rise_vdd2 1.0 delay_fall_vdd 1.0 delay_fall_vdd2 1.0}
    set later_vdd [craftdrive::refine::judge [edge_figures 1000 1050 800 850 {1000 1010 900 910}] $rows [timed_margins $ratios] ss]
    set later_vdd2 [craftdrive::refine::judge [edge_figures 1000 1050 800 850 {1000 1060 900 910}] $rows [timed_margins $ratios] ss]
    list [format %.1f [dict get $later_vdd predicted unit_skew_rise]] [format %.1f [dict get $later_vdd2 predicted unit_skew_rise]] \
        [format %.1f [dict get $later_vdd predicted unit_skew_fall]]
} -result {40.0 10.0 10.0}

test refine-timed-3 {a predicted skew just past 40 ps misses, just inside meets} -body {
    set ratios {gap_rise_2_trigger 1 gap_rise_2_target 1 gap_fall_2_trigger 1 gap_fall_2_target 1
        delay_rise_vdd 1.0 delay_rise_vdd2 1.0 delay_fall_vdd 1.0 delay_fall_vdd2 1.0}
    lmap later {1040.01 1039.99} {
        dict get [craftdrive::refine::judge [edge_figures 1000 1050 800 850 [list $later 1000 900 910]] $rows [timed_margins $ratios] ss] meets
    }
} -result {0 1}

test refine-timed-4 {an edge time without its timing margin fails, naming it} -body {
    set ratios {gap_rise_2_trigger 1 gap_rise_2_target 1 gap_fall_2_trigger 1
        delay_rise_vdd 1.0 delay_rise_vdd2 1.0 delay_fall_vdd 1.0 delay_fall_vdd2 1.0}
    catch {craftdrive::refine::judge [edge_figures 1000 1050 800 850] $rows [timed_margins $ratios] ss} message
    set message
} -match glob -result {row unit_* at ss: no timing margin for gap_fall_2_target}

test refine-timed-5 {with timing margins the gap and skew rows need no ratio of their own} -body {
    set margins [timed_margins {gap_rise_2_trigger 1 gap_rise_2_target 1 gap_fall_2_trigger 1 gap_fall_2_target 1
        delay_rise_vdd 1.0 delay_rise_vdd2 1.0 delay_fall_vdd 1.0 delay_fall_vdd2 1.0}]
    foreach name {unit_gap unit_skew_rise unit_skew_fall} {
        dict unset margins ss $name
    }
    dict get [craftdrive::refine::judge [edge_figures 1000 1050 800 850] $rows $margins ss] meets
} -result 1

test refine-failed-1 {a run that measured nothing misses every row and ranks below a measured miss} -body {
    set nothing [craftdrive::refine::judge {failed {measure out of interval}} $rows [flat_margins 1.0] ss]
    set measured [judged [figures rise_vdd 400]]
    list [dict get $nothing meets] [llength [dict get $nothing missed]] \
        [craftdrive::refine::better [dict create violation [dict get $measured violation] energy 1] \
            [dict create violation [dict get $nothing violation] energy 1]]
} -result {0 7 1}

test refine-incomplete-1 {a design whose later corners were cut off by the run limit is never the best} -body {
    set result [craftdrive::refine::search {MP1 40} $one_knob {craftdrive::refine::one_by_one {single_knob 4000}} \
        $corners 4 $rows [flat_margins 1.0]]
    set ran [lmap run [dict get $result runs] {list [dict get $run design MP1] [dict get $run corner]}]
    list [dict get $result best MP1] $ran
} -result {40.0 {{40.0 ss} {40.0 tt} {40.0 ff} {20.0 ss}}}

cleanupTests
