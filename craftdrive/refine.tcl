# Bounded refinement of a sized design against the switching rows of the specification
namespace eval craftdrive::refine {
    # Violation of a run that measured nothing, above any measured one
    variable unmeasured_violation 1e6

    # Neighbours of a pass run at every corner, after screening at the first
    variable screened 3

    # Excess charged per pJ of the objective while no design meets: 10 pJ
    # weigh as much as one row 20 % past its limit
    variable energy_weight 0.02

    variable bench switching_unit
    variable objective energy_vdd2
}

# Switching rows of one cell, by name, as {figure NAME min X max Y unit U}.
# Mismatch and stretch rows are left out, since a run here is one corner.
proc craftdrive::refine::rows {limits cell} {
    variable bench
    variable objective
    if {![file isfile $limits] || ![file readable $limits]} {
        error "$limits: no limits file"
    }

    set rows [dict create]
    foreach block [spec_blocks $limits] {
        if {![dict exists $block figure] || ![dict exists $block name]} {
            error "$limits: the \[\[spec\]\] row at line [dict get $block line] has no name or figure"
        }
        if {![string match $bench.* [dict get $block figure]]} continue
        if {![dict exists $block cell] || [dict get $block cell] ne $cell} continue
        if {[dict exists $block samples] || [dict exists $block stretch]} continue

        set name [dict get $block name]
        if {[dict exists $rows $name]} {
            error "$limits: row $name is given twice"
        }
        set row [dict create figure [string range [dict get $block figure] [string length $bench.] end]]
        foreach key {min max} {
            if {![dict exists $block $key]} continue
            set value [dict get $block $key]
            if {![is_number $value]} {
                error "$limits: row $name has $key \"$value\", not a number"
            }
            dict set row $key $value
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "$limits: row $name has neither min nor max"
        }
        if {[dict exists $block unit]} {
            dict set row unit [dict get $block unit]
        }
        dict set rows $name $row
    }

    if {![dict size $rows]} {
        error "$limits: no $bench row for cell $cell"
    }
    if {[objective_row $rows] eq ""} {
        error "$limits: no $bench.$objective row for cell $cell"
    }
    return $rows
}

# Keys of every [[spec]] block, with the line the block starts on
proc craftdrive::refine::spec_blocks {path} {
    set blocks {}
    set block {}
    set inside 0
    set number 0
    foreach line [split [craftdrive::util::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue

        if {[string index $text 0] eq "\["} {
            if {$inside} {
                lappend blocks $block
            }
            if {![regexp {^\[\[?[A-Za-z_][\w.]*\]\]?$} $text]} {
                error "$path: line $number is not a table header: $text"
            }
            set inside [expr {$text eq {[[spec]]}}]
            set block [dict create line $number]
            continue
        }

        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(\S.*)$} $text -> key value]} {
            error "$path: line $number is not a key and value: $text"
        }
        if {!$inside} continue
        if {[regexp {^"([^"]*)"\s*(#.*)?$} $value -> inner]} {
            set value $inner
        } elseif {[regexp {^"} $value]} {
            error "$path: line $number has an unclosed string: $text"
        } else {
            regsub {\s+#.*$} $value "" value
        }
        if {[dict exists $block $key]} {
            error "$path: line $number gives $key a second time"
        }
        dict set block $key $value
    }
    if {$inside} {
        lappend blocks $block
    }
    return $blocks
}

proc craftdrive::refine::objective_row {rows} {
    variable objective
    dict for {name row} $rows {
        if {[dict get $row figure] eq $objective} {
            return $name
        }
    }
    return ""
}

proc craftdrive::refine::is_number {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

# One run's figures scaled by the extraction margins of its corner and held
# against the limits. The objective is predicted and never judged.
proc craftdrive::refine::judge {figures rows margins corner} {
    variable unmeasured_violation
    set objective [objective_row $rows]

    # A run whose bench could not measure (a gate that never switched in its
    # window) misses every row and ranks below any run that measured
    if {[dict exists $figures failed]} {
        set missed [lmap name [dict keys $rows] {
            if {$name eq $objective} continue
            list $name $corner unmeasured unmeasured
        }]
        return [dict create meets 0 violation $unmeasured_violation missed $missed \
            predicted [dict create $objective Inf] failed [dict get $figures failed]]
    }
    set predicted [dict create]
    set missed {}
    set total 0.0

    dict for {name row} $rows {
        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            error "row $name at $corner: no figure $figure"
        }
        set values [dict get $figures $figure]
        if {![llength $values]} {
            error "row $name at $corner: figure $figure has no value"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "row $name at $corner: figure $figure is \"$value\", not a number"
            }
        }
        set sorted [lsort -real $values]

        # Gaps and skews from their edge times, each scaled by its own margin
        set timed [timed $name $figures $margins $corner]
        if {[llength $timed]} {
            set sorted [lsort -real $timed]
        }

        # The objective carries no limit of its own here
        set sides {}
        if {$name eq $objective} {
            set sides max
        } else {
            foreach side {min max} {
                if {[dict exists $row $side]} {
                    lappend sides $side
                }
            }
        }

        foreach side $sides {
            if {[llength $timed]} {
                set ratio 1.0
            } else {
                if {![dict exists $margins $corner $name $side]} {
                    error "row $name at $corner: no $side margin"
                }
                set ratio [dict get $margins $corner $name $side]
                if {![is_number $ratio]} {
                    error "row $name at $corner: the $side margin is \"$ratio\", not a number"
                }
            }
            if {$side eq "min"} {
                set value [expr {[lindex $sorted 0] * $ratio}]
                set key ${name}_least
            } else {
                set value [expr {[lindex $sorted end] * $ratio}]
                set key ${name}_greatest
            }
            if {[llength $sides] == 1} {
                set key $name
            }
            dict set predicted $key $value
            if {$name eq $objective} continue

            set limit [dict get $row $side]
            if {$side eq "min"} {
                set past [expr {$limit - $value}]
            } else {
                set past [expr {$value - $limit}]
            }
            if {$past > 0} {
                set scale [expr {$limit == 0 ? 1.0 : abs($limit)}]
                set total [expr {$total + $past / $scale}]
                lappend missed [list $name $corner $value $limit]
            }
        }
    }
    # Summed over the rows, so that a design can trade one row for another
    set violation $total
    return [dict create meets [expr {![llength $missed]}] violation $violation missed $missed predicted $predicted]
}

# Ranking of two candidates: 1 when a is strictly better than b
proc craftdrive::refine::better {a b} {
    variable energy_weight
    set meets_a [expr {[dict get $a violation] == 0}]
    set meets_b [expr {[dict get $b violation] == 0}]
    if {$meets_a != $meets_b} {
        return $meets_a
    }
    if {$meets_a} {
        return [expr {[dict get $a energy] < [dict get $b energy]}]
    }

    # Neither meets: the excess and the energy together, so that a design
    # does not buy a small cut in excess with a large rise in energy
    set cost_a [expr {[dict get $a violation] + $energy_weight * [dict get $a energy]}]
    set cost_b [expr {[dict get $b violation] + $energy_weight * [dict get $b energy]}]
    if {$cost_a != $cost_b} {
        return [expr {$cost_a < $cost_b}]
    }
    return [expr {[dict get $a violation] < [dict get $b violation]}]
}

# Runs one item at a time, for an evaluate that takes a design and a corner
proc craftdrive::refine::one_by_one {command items} {
    set figures {}
    foreach item $items {
        lappend figures [uplevel #0 [list {*}$command {*}$item]]
    }
    return $figures
}

# Steepest-descent pattern search over the knobs, from the base design, within
# max_runs runs. evaluate is called with a list of {design corner} items and
# returns their figures in order, so that a pass can run in parallel. Every
# neighbour of a pass is run at the limiting corner (the first of corners);
# the few that rank best there are run at the other corners too, and a move
# is taken only on the figures of every corner.
proc craftdrive::refine::search {base knobs evaluate corners max_runs rows margins} {
    variable screened
    set objective [objective_row $rows]
    if {$objective eq ""} {
        error "the rows have no objective"
    }
    if {![llength $corners]} {
        error "no corner to run"
    }
    if {![string is integer -strict $max_runs] || $max_runs < [llength $corners]} {
        error "max_runs must be a whole number of at least [llength $corners], one run a corner, not \"$max_runs\""
    }

    set design [dict create]
    dict for {knob value} $base {
        if {![is_number $value]} {
            error "base design: $knob is \"$value\", not a number"
        }
        dict set design $knob [expr {double($value)}]
    }
    set steps [dict create]
    dict for {knob options} $knobs {
        if {![dict exists $design $knob]} {
            error "knob $knob is not in the base design"
        }
        foreach key {step low high} {
            if {![dict exists $options $key] || ![is_number [dict get $options $key]]} {
                error "knob $knob: $key must be a number"
            }
        }
        set step [dict get $options step]
        if {$step <= 1} {
            error "knob $knob: step $step must be greater than 1"
        }
        if {[dict get $options low] > [dict get $options high]} {
            error "knob $knob: low [dict get $options low] is above high [dict get $options high]"
        }
        dict set steps $knob $step
    }

    set state [dict create evaluate $evaluate corners $corners max_runs $max_runs \
        rows $rows margins $margins objective $objective cache {} runs {} stopped 0]
    set first [lindex $corners 0]
    set later [lrange $corners 1 end]

    assess state [list $design] $corners
    set best [summary $state $design $corners]
    if {$best eq ""} {
        error "max_runs $max_runs leaves no run for the base design"
    }

    # Each pass screens every neighbour and moves to the best one that
    # improves on every corner's figures
    set halvings 0
    while {![dict get $state stopped]} {
        set candidates {}
        dict for {knob options} $knobs {
            set step [dict get $steps $knob]
            foreach factor [list $step [expr {1.0 / $step}]] {
                set value [expr {[dict get $design $knob] * $factor}]
                set value [expr {min(max($value, [dict get $options low]), [dict get $options high])}]
                set value [expr {round($value * 100) / 100.0}]
                if {$value == [dict get $design $knob]} continue
                set candidate [dict replace $design $knob $value]
                if {$candidate in $candidates} continue
                lappend candidates $candidate
            }
        }
        assess state $candidates [list $first]

        # The best screened ones, and every move that screened better than
        # the present design taken at once
        set ranked {}
        foreach candidate $candidates {
            set screen [summary $state $candidate [list $first]]
            if {$screen ne ""} {
                lappend ranked [list $candidate $screen]
            }
        }
        set ranked [lsort -command [list craftdrive::refine::order] $ranked]
        set present [summary $state $design [list $first]]
        set combined $design
        set moves 0
        foreach entry $ranked {
            lassign $entry candidate screen
            if {![better $screen $present]} break
            dict for {knob value} $candidate {
                if {$value != [dict get $design $knob] && [dict get $combined $knob] == [dict get $design $knob]} {
                    dict set combined $knob $value
                }
            }
            incr moves
        }
        set finalists [lmap entry [lrange $ranked 0 [expr {$screened - 1}]] {lindex $entry 0}]
        if {$moves > 1 && $combined ni $finalists && $combined ne $design} {
            assess state [list $combined] [list $first]
            lappend finalists $combined
        }
        assess state $finalists $later

        set moved 0
        foreach candidate $finalists {
            set summary [summary $state $candidate $corners]
            if {$summary eq ""} continue
            if {[better $summary $best]} {
                set design $candidate
                set best $summary
                set moved 1
            }
        }
        puts [format "pass: %s, violation %.3f over the corners, energy %.2f pJ, %d runs" \
            [expr {$moved ? "moved" : "no better neighbour"}] [dict get $best violation] \
            [dict get $best energy] [llength [dict get $state runs]]]
        flush stdout
        if {$moved} continue

        if {$halvings == 2} break
        incr halvings
        dict for {knob step} $steps {
            dict set steps $knob [expr {sqrt($step)}]
        }
    }

    set predicted [dict create]
    foreach corner $corners {
        dict set predicted $corner [dict get $state cache [list $design $corner] judged predicted]
    }
    return [dict create best $design meets [dict get $best meets] runs [dict get $state runs] \
        predicted $predicted missed [dict get $best missed] rows $rows]
}

# Sort order of screened candidates, best first
proc craftdrive::refine::order {a b} {
    set first [lindex $a 1]
    set second [lindex $b 1]
    if {[better $first $second]} {
        return -1
    }
    if {[better $second $first]} {
        return 1
    }
    return 0
}

# Runs designs at the given corners, every item of a corner in one batch, and
# records each run. A batch that the runs left cannot cover is cut short and
# the search stops.
proc craftdrive::refine::assess {state_name designs corners} {
    upvar 1 $state_name state
    foreach corner $corners {
        set items {}
        foreach design $designs {
            if {[dict exists $state cache [list $design $corner]]} continue
            lappend items [list $design $corner]
        }
        set left [expr {[dict get $state max_runs] - [llength [dict get $state runs]]}]
        if {[llength $items] > $left} {
            set items [lrange $items 0 [expr {$left - 1}]]
            dict set state stopped 1
        }
        if {![llength $items]} continue

        set results [uplevel #0 [list {*}[dict get $state evaluate] $items]]
        if {[llength $results] != [llength $items]} {
            error "the bench returned [llength $results] results for [llength $items] runs"
        }
        foreach item $items figures $results {
            lassign $item design corner
            set judged [judge $figures [dict get $state rows] [dict get $state margins] $corner]
            set number [expr {[llength [dict get $state runs]] + 1}]
            dict lappend state runs [dict create number $number design $design corner $corner \
                figures $figures judged $judged]
            dict set state cache [list $design $corner] [dict create judged $judged]
        }
    }
}

# Summary {violation V energy E meets M missed LIST} of a design over the
# given corners, or an empty string when one of them has not run: the
# violations summed over the corners, the objective at the first of them
proc craftdrive::refine::summary {state design corners} {
    set violation 0.0
    set missed {}
    set meets 1
    foreach corner $corners {
        set key [list $design $corner]
        if {![dict exists $state cache $key]} {
            return ""
        }
        set judged [dict get $state cache $key judged]
        if {$corner eq [lindex $corners 0]} {
            set energy [dict get $judged predicted [dict get $state objective]]
        }
        set violation [expr {$violation + [dict get $judged violation]}]
        lappend missed {*}[dict get $judged missed]
        if {![dict get $judged meets]} {
            set meets 0
        }
    }
    return [dict create violation $violation energy $energy meets $meets missed $missed]
}

# A gap or a skew is a difference of two edge times, so a ratio on the
# difference is ill-conditioned: a 13 ps schematic skew read 71 ps after
# extraction. When the margins hold a ratio for each edge's delay from its
# CLK edge (key timing), the row's values are made from the scaled delays
# instead: every gap as its target's delay less its trigger's, and each skew
# as the difference of the two modes' delays. Returns an empty list for any
# other row or without timing margins.
proc craftdrive::refine::timed {name figures margins corner} {
    if {![dict exists $margins $corner timing]} {
        return {}
    }
    set timing [dict get $margins $corner timing]
    set period [dict get $margins period]
    set delays [craftdrive::margins::timing_figures $figures $period]
    set scaled [dict create]
    dict for {figure delay} $delays {
        if {![dict exists $timing $figure]} {
            error "row $name at $corner: no timing margin for $figure"
        }
        dict set scaled $figure [expr {$delay * [dict get $timing $figure]}]
    }
    switch -- $name {
        unit_gap {
            set values {}
            dict for {figure delay} $scaled {
                if {[regexp {^(gap_(rise|fall)_[0-9]+)_target$} $figure -> gap]} {
                    lappend values [expr {$delay - [dict get $scaled ${gap}_trigger]}]
                }
            }
            if {![llength $values]} {
                error "row $name at $corner: no gap edge times"
            }
            return $values
        }
        unit_skew_rise - unit_skew_fall {
            set edge [lindex [split $name _] end]
            foreach mode {vdd vdd2} {
                if {![dict exists $scaled delay_${edge}_$mode]} {
                    error "row $name at $corner: no delay_${edge}_$mode"
                }
            }
            return [list [expr {abs([dict get $scaled delay_${edge}_vdd] - [dict get $scaled delay_${edge}_vdd2])}]]
        }
    }
    return {}
}

# The best design, or an error naming every row it misses
proc craftdrive::refine::require {result} {
    if {[dict get $result meets]} {
        return [dict get $result best]
    }
    set rows [dict get $result rows]
    set clauses {}
    foreach miss [dict get $result missed] {
        lassign $miss name corner value limit
        if {$value eq "unmeasured"} {
            lappend clauses "$name at $corner: not measured"
            continue
        }
        set unit ""
        if {[dict exists $rows $name unit]} {
            set unit " [dict get $rows $name unit]"
        }
        set bound [expr {$value > $limit ? "at most" : "at least"}]
        lappend clauses "$name at $corner: [show $value]$unit predicted against $bound [show $limit]$unit"
    }
    error "no candidate meets [join $clauses {; }] after [llength [dict get $result runs]] runs"
}

# Every run of a search, one line each
proc craftdrive::refine::log_text {result} {
    set lines {}
    foreach run [dict get $result runs] {
        set words [list [dict get $run number] [dict get $run corner]]
        dict for {knob value} [dict get $run design] {
            lappend words $knob=[show $value]
        }
        set judged [dict get $run judged]
        if {[dict exists $judged failed]} {
            lappend words "not measured"
        } else {
            dict for {name value} [dict get $judged predicted] {
                lappend words $name=[show $value]
            }
        }
        if {[dict get $judged meets]} {
            lappend words meets
        } else {
            set names {}
            foreach miss [dict get $judged missed] {
                if {[lindex $miss 0] ni $names} {
                    lappend names [lindex $miss 0]
                }
            }
            lappend words misses {*}$names
        }
        lappend lines [join $words]
    }
    return [join $lines \n]\n
}

proc craftdrive::refine::show {value} {
    return [format %.5g $value]
}
