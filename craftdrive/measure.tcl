namespace eval craftdrive::measure {
    namespace export level rise fall delay gap spread greatest coded energy charge backflow crossing \
        capacitance peak_above peak_below peak_over crossings static_current low_share
}

# Each proc returns ngspice control lines for after `tran`. Times are given in
# seconds. The helper vectors take the figure's name as a prefix, because a
# failed meas leaves an older vector of the same name in place.

# Supply level in V, averaged over the window, for the other measures to use
proc craftdrive::measure::level {name node from to} {
    level_name $name
    set lines [window $name $from $to]
    lappend lines "meas tran $name avg v([node $node]) from=[seconds $from] to=[seconds $to]"
    return [join $lines \n]\n
}

# 10-90 % edge times against a level, in ps
proc craftdrive::measure::rise {name node supply from to} {
    return [edge $name $node $supply $from $to rise]
}

proc craftdrive::measure::fall {name node supply from to} {
    return [edge $name $node $supply $from $to fall]
}

proc craftdrive::measure::edge {name node supply from to sense} {
    set lines [concat [window $name $from $to] [scalar $supply]]
    set node [node $node]
    set start [seconds $from]
    set stop [seconds $to]

    lappend lines "let ${name}_low = 0.1*$supply"
    lappend lines "let ${name}_high = 0.9*$supply"
    if {$sense eq "rise"} {
        lappend lines "meas tran ${name}_t10 when v($node)=${name}_low rise=1 from=$start to=$stop"
        lappend lines "meas tran ${name}_t90 when v($node)=${name}_high rise=1 from=\$&${name}_t10 to=$stop"
        lappend lines "let $name = (${name}_t90 - ${name}_t10)*1e12"
    } else {
        lappend lines "meas tran ${name}_t90 when v($node)=${name}_high fall=1 from=$start to=$stop"
        lappend lines "meas tran ${name}_t10 when v($node)=${name}_low fall=1 from=\$&${name}_t90 to=$stop"
        lappend lines "let $name = (${name}_t10 - ${name}_t90)*1e12"
    }
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Time in ps from the trigger's first crossing inside the window to the
# target's first crossing after it. Both must fall inside the window.
proc craftdrive::measure::delay {name trig_node trig_level trig_sense targ_node targ_level targ_sense from to} {
    return [interval $name $trig_node $trig_level $trig_sense $targ_node $targ_level $targ_sense $from $to after]
}

# Non-overlap gap in ps at one switching edge, from the off-going gate's
# crossing to the on-coming gate's. We take the first crossing of each inside
# the window, so an overlap reads negative.
proc craftdrive::measure::gap {name off_node off_level off_sense on_node on_level on_sense from to} {
    return [interval $name $off_node $off_level $off_sense $on_node $on_level $on_sense $from $to anywhere]
}

proc craftdrive::measure::interval {name trig_node trig_level trig_sense targ_node targ_level targ_sense from to order} {
    set lines [window $name $from $to]
    lappend lines {*}[threshold ${name}_trigger_threshold $trig_level]
    lappend lines {*}[threshold ${name}_target_threshold $targ_level]
    set trig_node [node $trig_node]
    set targ_node [node $targ_node]
    set start [seconds $from]
    set stop [seconds $to]

    lappend lines "meas tran ${name}_trigger when v($trig_node)=${name}_trigger_threshold [sense $trig_sense]=1 from=$start to=$stop"
    if {$order eq "after"} {
        set start "\$&${name}_trigger"
    }
    lappend lines "meas tran ${name}_target when v($targ_node)=${name}_target_threshold [sense $targ_sense]=1 from=$start to=$stop"
    lappend lines "let $name = (${name}_target - ${name}_trigger)*1e12"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Largest absolute difference in ps between any figure of one list and any
# of the other, all printed earlier in the same deck
proc craftdrive::measure::spread {name firsts seconds} {
    identifier $name
    if {![llength $firsts] || ![llength $seconds]} {
        error "spread $name: needs a figure in each list, got \"$firsts\" and \"$seconds\""
    }
    set terms {}
    foreach first $firsts {
        if {$first in $seconds} {
            error "spread $name: $first stands in both lists"
        }
        foreach second $seconds {
            lappend terms "abs($first - $second)"
        }
    }
    return [largest spread $name [concat $firsts $seconds] $terms]
}

# Greatest of some figures printed earlier in the same deck
proc craftdrive::measure::greatest {name figures} {
    identifier $name
    if {![llength $figures]} {
        error "greatest $name: needs at least one figure"
    }
    return [largest greatest $name $figures $figures]
}

# The largest of some expressions of figures printed earlier in the deck,
# each figure checked first
proc craftdrive::measure::largest {kind name figures terms} {
    set lines {}
    foreach figure $figures {
        if {$figure eq $name} {
            error "$kind $name: cannot take its own name as a figure"
        }
        lappend lines {*}[figure $figure]
    }
    lappend lines "let ${name}_terms = vector([llength $terms])"
    set index 0
    foreach term $terms {
        lappend lines "let ${name}_terms\[$index\] = $term"
        incr index
    }
    lappend lines "let $name = vecmax(${name}_terms)"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# The check that a figure was printed, as control lines
proc craftdrive::measure::figure_lines {name} {
    return [join [figure $name] \n]\n
}

# 1 when the highest level of a node over the window misses its code, else 0.
# The code is idle (under half the low level), vdd (from 90 % of the low
# level to halfway between the levels) or vdd2 (from 90 % of the high level).
proc craftdrive::measure::coded {name node code low high from to} {
    if {$code ni {idle vdd vdd2}} {
        error "coded $name: code \"$code\" must be idle, vdd or vdd2"
    }
    set lines [concat [window $name $from $to] [scalar $low] [scalar $high]]
    lappend lines "meas tran ${name}_peak max v([node $node]) from=[seconds $from] to=[seconds $to]"
    switch -- $code {
        vdd {
            lappend lines "let $name = (${name}_peak lt 0.9*$low) + (${name}_peak ge 0.5*($low + $high))"
        }
        vdd2 {
            lappend lines "let $name = ${name}_peak lt 0.9*$high"
        }
        idle {
            lappend lines "let $name = ${name}_peak ge 0.5*$low"
        }
        default {
            error "coded $name: code \"$code\" must be idle, vdd or vdd2"
        }
    }
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Energy in pJ delivered by voltage sources, given as source and positive node.
# ngspice counts source current from the positive node through the source, so
# a source that delivers power has a negative current.
proc craftdrive::measure::energy {name sources from to} {
    if {![llength $sources] || [llength $sources] % 2} {
        error "energy $name: sources must be pairs of source and node, got \"$sources\""
    }
    set terms {}
    foreach {source node} $sources {
        lappend terms "v([node $node])*i([node $source])"
    }

    set lines [window $name $from $to]
    lappend lines "let ${name}_power = -([join $terms { + }])"
    lappend lines "meas tran ${name}_joule integ ${name}_power from=[seconds $from] to=[seconds $to]"
    lappend lines "let $name = ${name}_joule*1e12"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Charge in fC delivered by one voltage source
proc craftdrive::measure::charge {name source from to} {
    set lines [delivered $name $source $from $to]
    lappend lines "let $name = -${name}_coulomb*1e15"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Charge in fC that flows back into one voltage source, counting only the
# times when its current is positive
proc craftdrive::measure::backflow {name source from to} {
    set lines [bounds $name $from $to]
    set current "i([node $source])"
    lappend lines "let ${name}_inflow = ($current + abs($current))/2"
    lappend lines "meas tran ${name}_coulomb integ ${name}_inflow from=[edge_time $from] to=[edge_time $to]"
    lappend lines "let $name = ${name}_coulomb*1e15"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Time in s of the first crossing of a level in a window, kept as a vector
# for later windows to start or end on
proc craftdrive::measure::crossing {name node level sense from to} {
    set lines [window $name $from $to]
    lappend lines {*}[threshold ${name}_threshold $level]
    lappend lines "meas tran $name when v([node $node])=${name}_threshold [sense $sense]=1 from=[seconds $from] to=[seconds $to]"
    return [join $lines \n]\n
}

# A window edge is a time in s or the name of a crossing measured before
proc craftdrive::measure::edge_time {edge} {
    if {[string is double -strict $edge]} {
        return [seconds $edge]
    }
    return "\$&[identifier $edge]"
}

# Window guard for edges that may be measured crossings: each must be one
# number, and the window must lie inside the run and run forwards
proc craftdrive::measure::bounds {name from to} {
    identifier $name
    if {[string is double -strict $from] && [string is double -strict $to]} {
        return [window $name $from $to]
    }
    set lines {}
    foreach edge [list $from $to] {
        if {![string is double -strict $edge]} {
            lappend lines {*}[figure $edge]
        } else {
            seconds $edge
        }
    }
    set start [expr {[string is double -strict $from] ? [seconds $from] : $from}]
    set stop [expr {[string is double -strict $to] ? [seconds $to] : $to}]
    lappend lines "if $start >= $stop" "echo \"Error: the window of $name runs backwards\"" "end"
    lappend lines "if time\[length(time)-1\] < $stop" "echo \"Error: the window of $name ends after the run\"" "end"
    return $lines
}

# Window guard and the integral of one source's current, as ${name}_coulomb
proc craftdrive::measure::delivered {name source from to} {
    set lines [window $name $from $to]
    lappend lines "meas tran ${name}_coulomb integ i([node $source]) from=[seconds $from] to=[seconds $to]"
    return $lines
}

# Capacitance in fF that one source charges: the charge it delivers over the
# window divided by the step of its node over the same window
proc craftdrive::measure::capacitance {name source node from to} {
    set lines [delivered $name $source $from $to]
    set node [node $node]
    lappend lines "meas tran ${name}_start find v($node) at=[seconds $from]"
    lappend lines "meas tran ${name}_end find v($node) at=[seconds $to]"
    lappend lines "let ${name}_step = ${name}_end - ${name}_start"
    lappend lines "if abs(${name}_step) < 0.1"
    lappend lines "echo \"Error: $name: $node moves by less than 0.1 V over the window\""
    lappend lines "end"
    lappend lines "let $name = -${name}_coulomb/${name}_step*1e15"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Highest excursion of a node above a level, in V
proc craftdrive::measure::peak_above {name node supply from to} {
    set lines [concat [window $name $from $to] [scalar $supply]]
    lappend lines "meas tran ${name}_max max v([node $node]) from=[seconds $from] to=[seconds $to]"
    lappend lines "let $name = ${name}_max - $supply"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Highest excursion of one node above another, in V
proc craftdrive::measure::peak_over {name node reference from to} {
    set lines [window $name $from $to]
    lappend lines "let ${name}_difference = v([node $node]) - v([node $reference])"
    lappend lines "meas tran ${name}_max max ${name}_difference from=[seconds $from] to=[seconds $to]"
    lappend lines "let $name = ${name}_max"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Deepest excursion of a node below ground, in V
proc craftdrive::measure::peak_below {name node from to} {
    set lines [window $name $from $to]
    lappend lines "meas tran ${name}_min min v([node $node]) from=[seconds $from] to=[seconds $to]"
    lappend lines "let $name = -${name}_min"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Number of times a node crosses a level inside the window, either way. Each
# step between samples where the node changes side is one crossing, and we time
# it by linear interpolation to count only those inside the window.
proc craftdrive::measure::crossings {name node level from to} {
    set lines [window $name $from $to]
    lappend lines {*}[threshold ${name}_threshold $level]
    set node [node $node]
    set last ${name}_last
    set wave ${name}_wave
    set change ${name}_change

    lappend lines "let $wave = v($node)"
    lappend lines "let $last = length(time) - 1"
    lappend lines "let ${name}_above = $wave gt ${name}_threshold"
    lappend lines "let $change = abs(${name}_above\[1,$last\] - ${name}_above\[0,$last-1\])"

    # Steps without a crossing divide by 1 instead of by a step that can be 0
    lappend lines "let ${name}_swing = $change*($wave\[1,$last\] - $wave\[0,$last-1\]) + 1 - $change"
    lappend lines "let ${name}_when = time\[0,$last-1\] + (${name}_threshold - $wave\[0,$last-1\])*(time\[1,$last\] - time\[0,$last-1\])/${name}_swing"
    lappend lines "let ${name}_inside = $change*(${name}_when ge [seconds $from])*(${name}_when lt [seconds $to])"
    lappend lines "let $name = floor(mean(${name}_inside)*$last + 0.5)"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# ngspice quietly measures the part of a window that lies inside the run, and
# reads 0 for one wholly outside it, so a short run is turned into an error.
proc craftdrive::measure::window {name from to} {
    identifier $name
    set start [seconds $from]
    set stop [seconds $to]
    if {$from < 0 || $from >= $to} {
        error "measure $name: window from $start to $stop is empty"
    }
    set limit [format %.12g [expr {$to - 1e-15}]]
    return [list \
        "if time\[length(time)-1\] < $limit" \
        "echo \"Error: the window of $name ends at $stop s, after the run\"" \
        "end"]
}

# meas and let replace a node's waveform with a vector of the same name, so
# levels take a suffix that no node name in the cells has.
proc craftdrive::measure::level_name {name} {
    identifier $name
    if {![string match *_level $name]} {
        error "level name \"$name\" must end in _level"
    }
    return $name
}

# A level name that is also a node's would stand for the node's waveform
proc craftdrive::measure::scalar {name} {
    level_name $name
    return [list \
        "if length($name) <> 1" \
        "echo \"Error: $name is not a measured level\"" \
        "end"]
}

# Crossing level as a vector, from NAME_level or FACTOR*NAME_level
proc craftdrive::measure::threshold {vector level} {
    if {![regexp {^(?:([0-9]+\.?[0-9]*|\.[0-9]+)\*)?([a-z_][a-z0-9_]*_level)$} $level -> factor supply]} {
        error "level \"$level\" must be a measured level or FACTOR*NAME_level"
    }
    if {$factor eq ""} {
        set factor 1
    }
    return [concat [scalar $supply] [list "let $vector = $factor*$supply"]]
}

# A figure of the same deck. A missing one makes ngspice warn that it is not
# available, which fails the run.
proc craftdrive::measure::figure {name} {
    identifier $name
    return [list \
        "if length($name) <> 1" \
        "echo \"Error: $name is not a measured figure\"" \
        "end"]
}

proc craftdrive::measure::sense {sense} {
    if {$sense ni {rise fall}} {
        error "sense \"$sense\" must be rise or fall"
    }
    return $sense
}

proc craftdrive::measure::show {name} {
    return "echo \"$name = \$&$name\""
}

proc craftdrive::measure::identifier {name} {
    if {![regexp {^[a-z_][a-z0-9_]*$} $name]} {
        error "measure name \"$name\" must be a lower-case identifier"
    }
    return $name
}

proc craftdrive::measure::node {name} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.#:\[\]]*$} $name]} {
        error "\"$name\" is not a node or source name"
    }
    return $name
}

proc craftdrive::measure::seconds {time} {
    if {![string is double -strict $time] || $time != $time || abs($time) == Inf} {
        error "\"$time\" is not a time in seconds"
    }
    return [format %.12g $time]
}

# Sum of the magnitudes of the average currents of some sources over the
# window, in uA
proc craftdrive::measure::static_current {name sources from to} {
    set lines [window $name $from $to]
    set terms {}
    set index 0
    foreach source $sources {
        incr index
        lappend lines "meas tran ${name}_$index avg i([node $source]) from=[seconds $from] to=[seconds $to]"
        lappend terms "abs(${name}_$index)"
    }
    lappend lines "let $name = ([join $terms { + }])*1e6"
    lappend lines [show $name]
    return [join $lines \n]\n
}

# Lowest value of a node over the window as a share of a level
proc craftdrive::measure::low_share {name node supply from to} {
    set lines [concat [window $name $from $to] [scalar $supply]]
    lappend lines "meas tran ${name}_min min v([node $node]) from=[seconds $from] to=[seconds $to]"
    lappend lines "let $name = ${name}_min/$supply"
    lappend lines [show $name]
    return [join $lines \n]\n
}
