namespace eval craftdrive::measure {
    namespace export level rise fall energy charge capacitance peak_above peak_below peak_over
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
