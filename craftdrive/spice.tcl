namespace eval craftdrive::spice {
    variable program ngspice

    # Start-up settings as in signoff's own runs on sky130, so that our figures
    # match its own
    variable init {
        {set num_threads=1}
        {set ng_nomodcheck}
        {set ngbehavior=hsa}
    }

    # Lines that make a run worthless. ngspice 45 exits with status 0 after most
    # of these, so the log is the only place they show.
    variable error_patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)}
        {^\s*error:}
        {^\s*\.?meas(ure)?\s.*\mfailed!?\s*$}
        {^\s*[A-Za-z_]\w*\s*=\s*failed\s*$}
        {no such (vector|variable|function|command)}
        {Warning from checkvalid}
        {^\s*Warning: (upper|lower) limit}
        {^\s*Warning : IC on non-existent node}
        {is not available}
        {^\s*Warning:.*\mnot found}
        {warning, can't find model}
        {could not find a valid modelname}
        {^\s*Undefined parameter}
        {Cannot compute substitute}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {is not a valid .* line, ignored}
        {Unable to open input file}
        {^\s*Too (few|many) parameters for subcircuit}
    }

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable done {}
}

# Run one deck in its own folder and return the figures it printed
proc craftdrive::spice::run {deck folder args} {
    set options [take_options $args {-expect -multi}]
    set command [prepare $deck $folder]
    set folder [file normalize $folder]

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$command -b run.sp > run.log 2>@1} message details]
    } finally {
        cd $here
    }
    return [collect $folder $status $message $details $options]
}

# Deck, start-up file and command line of one run
proc craftdrive::spice::prepare {deck folder} {
    variable program
    variable init
    file mkdir $folder
    set folder [file normalize $folder]
    craftdrive::util::write_file [file join $folder run.sp] $deck
    craftdrive::util::write_file [file join $folder .spiceinit] [join $init \n]\n
    file delete [file join $folder run.log]

    set command [auto_execok $program]
    if {$command eq ""} {
        error "$folder: cannot run the deck, $program is not installed"
    }

    # Line-buffered output keeps a message on stderr from landing inside a printed figure
    set buffering [auto_execok stdbuf]
    if {$buffering ne ""} {
        set command [list {*}$buffering -oL -eL {*}$command]
    }
    return $command
}

# Figures of a finished run, or an error naming its folder
proc craftdrive::spice::collect {folder status message details options} {
    set log [file join $folder run.log]
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "ngspice exited with status [lindex $code 2]"
            set first [first_error [read_log $log]]
            if {$first ne ""} {
                append reason " ($first)"
            }
        } else {
            set reason "ngspice failed: $message"
        }
        error "$folder: $reason; see run.log"
    }

    if {[catch {parse [read_log $log] {*}$options} figures]} {
        error "$folder: $figures; see run.log"
    }
    return $figures
}

# Several decks at once, at most jobs running, each in its own folder with
# one thread. Items are {deck folder ?-expect NAMES? ?-multi NAMES?}; the
# result is a list of figures in item order. Every run finishes before the
# first failure is raised.
proc craftdrive::spice::run_many {items jobs {outcomes 0}} {
    variable done
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not \"$jobs\""
    }
    set waiting {}
    set index 0
    foreach item $items {
        set options [take_options [lrange $item 2 end] {-expect -multi}]
        set folder [file normalize [lindex $item 1]]
        set command [prepare [lindex $item 0] $folder]
        lappend waiting [list $index $folder $command $options]
        incr index
    }

    set results [dict create]
    set running [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting next]
            lassign $next index folder command options
            set line [list | sh -c {cd "$1" && shift && exec "$@" -b run.sp > run.log 2>&1} sh $folder {*}$command]
            set channel [open $line r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list craftdrive::spice::ended $channel]
            dict set running $channel $next
        }
        set done {}
        vwait craftdrive::spice::done
        foreach channel $done {
            lassign [dict get $running $channel] index folder command options
            dict unset running $channel
            fconfigure $channel -blocking 1
            set status [catch {close $channel} message details]
            if {[catch {collect $folder $status $message $details $options} figures]} {
                dict set results $index [list error $figures]
            } else {
                dict set results $index [list ok $figures]
            }
        }
    }

    # With outcomes set, each item comes back as {ok FIGURES} or {error MESSAGE}
    if {$outcomes} {
        set list {}
        for {set index 0} {$index < [llength $items]} {incr index} {
            lappend list [dict get $results $index]
        }
        return $list
    }

    set figures {}
    set failures {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lassign [dict get $results $index] outcome value
        if {$outcome eq "error"} {
            lappend failures $value
        }
        lappend figures $value
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $figures
}

proc craftdrive::spice::ended {channel} {
    variable done
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend done $channel
    }
}

# Figures from ngspice output, as a dict of name and number. Names given with
# -multi may be printed any number of times and come back as a list.
proc craftdrive::spice::parse {text args} {
    variable number_pattern
    set options [take_options $args {-expect -multi}]
    set multi [dict get $options -multi]

    set first [first_error $text]
    if {$first ne ""} {
        error "ngspice reported an error: $first"
    }

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line -> name rest]} continue

        # ngspice's closing memory report (Stack = 0 bytes.)
        if {[regexp {^\s*\S+\s+bytes\.\s*$} $rest]} continue

        set value [lindex [regexp -inline {^\s*(\S*)} $rest] 1]
        set tail [string range [string trimleft $rest] [string length $value] end]

        # meas appends its window or crossing times (from= to=, at=, targ= trig=)
        if {![regexp $number_pattern $value] || ![regexp {^(\s+[A-Za-z]\w*\s*=.*)?\s*$} $tail]} {
            error "figure $name is not a number: \"[string trim $line]\""
        }
        if {[catch {expr {double($value)}} number] || $number != $number || abs($number) == Inf} {
            error "figure $name is not a finite number: \"[string trim $line]\""
        }

        if {$name in $multi} {
            dict lappend figures $name $value
        } elseif {![dict exists $figures $name]} {
            dict set figures $name $value
        } elseif {[dict get $figures $name] != $number} {
            error "figure $name was printed twice with different values ([dict get $figures $name] and $value)"
        }
    }

    if {![dict size $figures]} {
        error "no figure was printed"
    }
    foreach name [dict get $options -expect] {
        if {![dict exists $figures $name]} {
            error "figure $name was not printed"
        }
    }
    return $figures
}

# Model lines of one section of the kit's combined library (tt, ss_mm, ...),
# as .param and .include lines with whole paths. ngspice reads every section of
# the library for a .lib line, which costs about 8 s a run; these load in about 1 s.
proc craftdrive::spice::models {kit section} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the models of $kit cannot be found"
    }
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    return [join [library_section $library $section] \n]\n
}

proc craftdrive::spice::library_section {library section} {
    if {![file readable $library]} {
        error "$library: no model library"
    }
    set text [craftdrive::util::read_file $library]

    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".endl"} break

        set folder [file dirname $library]
        if {$first eq ".lib" && [llength $words] == 3} {
            lappend lines {*}[library_section [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {$first eq ".include"} {
            lappend lines ".include [file join $folder [string trim [lindex $words 1] {"'}]]"
        } elseif {[string index $first 0] eq "."} {
            lappend lines [string trim $line]
        }
    }
    if {!$found} {
        error "$library: no section $section"
    }
    return $lines
}

proc craftdrive::spice::first_error {text} {
    variable error_patterns
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

proc craftdrive::spice::read_log {path} {
    if {![file readable $path]} {
        error "ngspice left no log"
    }
    return [craftdrive::util::read_file $path]
}

proc craftdrive::spice::take_options {words names} {
    set options [dict create]
    foreach name $names {
        dict set options $name {}
    }
    if {[llength $words] % 2} {
        error "options must come in pairs: $words"
    }
    foreach {name value} $words {
        if {$name ni $names} {
            error "unknown option $name, expected one of: [join $names {, }]"
        }
        dict set options $name $value
    }
    return $options
}

# Corners of the specification, read from the locked limits file: process,
# temperature, resistor and capacitor corner and the supply parameters
proc craftdrive::spice::corners {limits} {
    if {![file readable $limits]} {
        error "$limits: no limits file"
    }
    set text [craftdrive::util::read_file $limits]
    set corners [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        lassign $block start
        set rest [string range $text [expr {$start + 10}] end]
        set next [string first {[[} $rest]
        if {$next >= 0} {
            set rest [string range $rest 0 [expr {$next - 1}]]
        }
        set corner [dict create res nom cap nom]
        foreach line [split $rest \n] {
            if {[regexp {^\s*(name|process|res|cap)\s*=\s*"([a-z]+)"} $line -> key value]} {
                dict set corner $key $value
            } elseif {[regexp {^\s*(vdd|temp)\s*=\s*(-?[0-9.]+)\s*$} $line -> key value]} {
                dict set corner $key $value
            } elseif {[regexp {^\s*params\s*=\s*\{\s*vdd2\s*=\s*([0-9.]+)\s*\}} $line -> value]} {
                dict set corner vdd2 $value
            }
        }
        foreach key {name process vdd temp vdd2} {
            if {![dict exists $corner $key]} {
                error "$limits: a corner has no $key"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict size $corners]} {
        error "$limits: no corner"
    }
    return $corners
}

# Model and corner lines for one corner, as the sign-off runs load them
proc craftdrive::spice::corner_header {kit corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the models of $kit cannot be found"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech combined]
    dict with corner {}
    set rescap [dict get {nom typical high high low low} $res]
    set capcorner [dict get {nom typical high high low low} $cap]
    set lines {".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${rescap}__cap_${capcorner}.spice rescap/res_${rescap}__cap_${capcorner}__lin.spice] {
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "$path: model file missing for corner $name"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd" ".param vdd2=$vdd2"
    return [join $lines \n]\n
}

# A binary raw file of real vectors, as ngspice's write leaves it: the vector
# names in order, the number of points and the data, one row of doubles a point
proc craftdrive::spice::read_raw {path} {
    if {![file readable $path]} {
        error "$path: no raw file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "$path: not a binary raw file"
    }
    set header [string range $data 0 $marker-1]
    set start [expr {$marker + 8}]
    foreach {key pattern} {flags {\nFlags: ([^\n]*)} count {\nNo\. Variables: ([0-9]+)} points {\nNo\. Points: ([0-9]+)}} {
        if {![regexp $pattern $header -> value]} {
            error "$path: the header has no [string map {count {variable count} points {point count} flags flags} $key]"
        }
        set $key [string trim $value]
    }
    if {$flags ne "real"} {
        error "$path: vectors are \"$flags\", not real"
    }

    set at [string first "\nVariables:" $header]
    if {$at < 0} {
        error "$path: the header has no variable list"
    }
    set names {}
    foreach line [lrange [split [string range $header $at+11 end] \n] 0 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([0-9]+)\s+(\S+)\s+\S+} $line -> index name] || $index != [llength $names]} {
            error "$path: cannot read the variable line \"$line\""
        }
        lappend names [string tolower $name]
    }
    set index [dict create]
    foreach name $names {
        regexp {^v\((.*)\)$} $name -> name
        dict set index $name [dict size $index]
    }
    if {[llength $names] != $count} {
        error "$path: [llength $names] variables listed, $count announced"
    }
    set size [expr {$count * $points * 8}]
    if {[string length $data] - $start != $size} {
        error "$path: [expr {[string length $data] - $start}] bytes of data, $size expected"
    }
    return [dict create names $names index $index points $points data $data start $start]
}

# Column of a node's voltage in a raw file, or -1 for ground
proc craftdrive::spice::raw_column {raw node} {
    set node [string tolower $node]
    if {$node eq "0"} {
        return -1
    }
    if {![dict exists $raw index $node]} {
        error "node $node is not in the raw file"
    }
    return [dict get $raw index $node]
}
