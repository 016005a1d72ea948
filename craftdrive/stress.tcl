namespace eval craftdrive::stress {
    # Models by the figure they answer to. Capacitors carry no figure.
    variable models {
        sky130_fd_pr__nfet_01v8       {lv n}
        sky130_fd_pr__pfet_01v8       {lv p}
        sky130_fd_pr__nfet_g5v0d10v5  {mv n}
        sky130_fd_pr__pfet_g5v0d10v5  {mv p}
        sky130_fd_pr__cap_mim_m3_1    {cap {}}
    }

    # Terminal pairs of each figure. A 1.8 V device is judged on its oxide,
    # a g5v0d10v5 device between every two terminals.
    variable pairs {
        lv {gs {g s} gd {g d} gb {g b}}
        mv {dg {d g} ds {d s} db {d b} gs {g s} gb {g b} sb {s b}}
    }

    # Common top plate of the array, as a share of one switching cell's plate
    variable top_share 0.9375

    # Largest time step in ps. At tt a 40 ps step read every device within
    # 0.03 V of a 20 ps step, and the worst of each figure within 1.2 mV, in
    # two thirds of the time (doc/stress_and_static.rst).
    variable step 40
}

# Subcircuits of a netlist: name, ports and the element lines with their
# line numbers. Every line must be a comment, a subcircuit bound, or an
# element inside a subcircuit.
proc craftdrive::stress::read_netlist {text source} {
    set cells [dict create]
    set current ""
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "$source:$number: continuation with no line before it"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }

    foreach entry $joined {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]

        switch -- $first {
            .subckt {
                if {$current ne ""} {
                    error "$source:$number: .subckt inside $current"
                }
                if {[llength $words] < 2} {
                    error "$source:$number: .subckt without a name"
                }
                set current [lindex $words 1]
                if {[dict exists $cells $current]} {
                    error "$source:$number: subcircuit $current is defined twice"
                }
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                dict set cells $current [dict create ports $ports elements {}]
                continue
            }
            .ends {
                if {$current eq ""} {
                    error "$source:$number: .ends outside a subcircuit"
                }
                set current ""
                continue
            }
            .end {
                continue
            }
        }
        if {$current eq ""} {
            error "$source:$number: cannot classify \"[string trim $line]\" outside a subcircuit"
        }
        dict with cells $current {
            lappend elements [list $number $words]
        }
    }
    if {$current ne ""} {
        error "$source: subcircuit $current has no .ends"
    }
    return $cells
}

# Every device under one cell, flattened: instance path, name, model, class,
# type and the deck's node for each terminal
proc craftdrive::stress::devices {cells cell instance connections source} {
    variable models
    if {![dict exists $cells $cell]} {
        error "$source: no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $connections]} {
        error "$source: $instance connects [llength $connections] nets to $cell, which has [llength $ports] ports"
    }
    set outside [dict create]
    foreach port $ports net $connections {
        dict set outside [string tolower $port] $net
    }

    set found {}
    foreach element [dict get $cells $cell elements] {
        lassign $element number words
        set name [lindex $words 0]
        set where "$source:$number"
        switch -glob -- [string tolower [string index $name 0]] {
            r - c {
                # Parasitics of the extraction carry no figure
                if {[llength $words] < 4} {
                    error "$where: cannot classify \"[join $words]\""
                }
                continue
            }
            x - m {}
            default {
                error "$where: cannot classify \"[join $words]\""
            }
        }

        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$model eq ""} {
            error "$where: cannot classify \"[join $words]\""
        }

        set mapped [lmap node $nodes {
            if {$node in {0 gnd GND}} {
                string cat 0
            } elseif {[dict exists $outside [string tolower $node]]} {
                dict get $outside [string tolower $node]
            } else {
                string cat $instance.$node
            }
        }]

        if {[dict exists $models $model]} {
            lassign [dict get $models $model] class type
            if {$class eq "cap"} continue
            if {[llength $mapped] != 4} {
                error "$where: $name ($model) has [llength $mapped] terminals, not 4"
            }
            lassign $mapped drain gate source_node body
            lappend found [dict create path $instance.[string tolower $name] \
                cell $cell model $model class $class type $type \
                d $drain g $gate s $source_node b $body]
        } elseif {[string match -nocase x* $name] && [dict exists $cells $model]} {
            lappend found {*}[devices $cells $model $instance.[string tolower $name] $mapped $source]
        } else {
            error "$where: cannot classify \"[join $words]\": model $model is not a device of the kit's 1.8 V or g5v0d10v5 classes"
        }
    }
    return $found
}

# One measure a terminal pair and a junction: its name, the two nodes, and
# whether it takes the magnitude of the difference or the forward bias
proc craftdrive::stress::measures {devices} {
    variable pairs
    set jobs {}
    set index 0
    foreach device $devices {
        incr index
        foreach {pair terminals} [dict get $pairs [dict get $device class]] {
            lassign $terminals a b
            lappend jobs [list s${index}_$pair [dict get $device $a] [dict get $device $b] magnitude]
        }
        foreach junction {d s} {
            set side [dict get $device $junction]
            set body [dict get $device b]
            if {[dict get $device type] eq "n"} {
                lappend jobs [list f${index}_$junction $body $side difference]
            } else {
                lappend jobs [list f${index}_$junction $side $body difference]
            }
        }
    }
    return $jobs
}

# Largest value of every measure over all points of a raw file. ngspice takes
# milliseconds to look up each vector among thousands, so the pairs are
# worked here, one row of the file at a time.
proc craftdrive::stress::evaluate {raw jobs} {
    set count [llength [dict get $raw names]]
    set columns {}
    foreach job $jobs {
        lassign $job name a b kind
        set pair {}
        foreach node [list $a $b] {
            set column [craftdrive::spice::raw_column $raw $node]

            # Ground reads the zero appended to every row
            lappend pair [expr {$column < 0 ? $count : $column}]
        }
        lappend columns {*}$pair [expr {$kind eq "magnitude"}]
    }
    set peaks [lrepeat [llength $jobs] -Inf]
    set data [dict get $raw data]
    set offset [dict get $raw start]
    set step [expr {$count * 8}]
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        binary scan $data @${offset}q$count row
        lappend row 0.0
        set slot 0
        foreach {a b magnitude} $columns {
            set value [expr {[lindex $row $a] - [lindex $row $b]}]
            if {$magnitude && $value < 0} {
                set value [expr {-$value}]
            }
            if {$value > [lindex $peaks $slot]} {
                lset peaks $slot $value
            }
            incr slot
        }
        incr offset $step
    }
    set values [dict create]
    foreach job $jobs peak $peaks {
        dict set values [lindex $job 0] $peak
    }
    return $values
}

# Nodes that the measures read, for the save list
proc craftdrive::stress::nodes {devices} {
    set seen [dict create]
    foreach device $devices {
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            if {$node ne "0"} {
                dict set seen [string tolower $node] 1
            }
        }
    }
    return [lsort [dict keys $seen]]
}

# Worst figures from the printed pair values: one stress value for each
# device of the cell, the worst over its instances, and the worst forward
# bias of any junction
proc craftdrive::stress::figures {devices values} {
    variable pairs
    set stress [dict create]
    set forward [dict create value -Inf where ""]
    set by_copy [dict create]
    set index 0
    foreach device $devices {
        incr index
        set class [dict get $device class]
        # The same device in every instance of the cell shares one figure
        set key [list $class [join [lrange [split [dict get $device path] .] 1 end] .]]
        foreach {pair terminals} [dict get $pairs $class] {
            set name s${index}_$pair
            if {![dict exists $values $name]} {
                error "no value for $name ([dict get $device path], $pair)"
            }
            set value [dict get $values $name]
            if {![dict exists $stress $key] || $value > [lindex [dict get $stress $key] 0]} {
                dict set stress $key [list $value [dict get $device path] $pair [dict get $device model]]
            }
        }
        foreach junction {d s} {
            set name f${index}_$junction
            if {![dict exists $values $name]} {
                error "no value for $name ([dict get $device path], $junction)"
            }
            set value [dict get $values $name]
            set where "[dict get $device path] [dict get $device model] $junction"
            if {$value > [dict get $forward value]} {
                set forward [dict create value $value where $where]
            }
            set copy [lindex [split [dict get $device path] .] 0]
            if {![dict exists $by_copy $copy] || $value > [lindex [dict get $by_copy $copy] 0]} {
                dict set by_copy $copy [list $value $where]
            }
        }
    }
    if {![dict size $stress]} {
        error "the netlist holds no device to judge"
    }

    set result [dict create stress_lv {} stress_mv {} forward_bias [dict get $forward value] \
        forward_where [dict get $forward where] forward_by_copy $by_copy]
    dict for {key entry} $stress {
        lassign $key class device
        dict lappend result stress_$class [list $device {*}$entry]
    }
    return $result
}

# The whole deck: header, netlist, sources, instances and the measures
proc craftdrive::stress::deck {title header netlist body devices stop step raw} {
    set lines [list $title ".include $header" ".include $netlist" "" {*}$body "" ".control"]
    set nodes [nodes $devices]
    for {set at 0} {$at < [llength $nodes]} {incr at 40} {
        lappend lines "save [join [lmap node [lrange $nodes $at $at+39] {string cat v($node)}]]"
    }
    lappend lines "tran $step $stop 0 $step" "set filetype=binary" "write $raw" \
        "let points = length(time)" {echo "points = $&points"} ".endc" "" ".end"
    return [join $lines \n]\n
}

# Run one stress deck on the instances of a body and return the figures
proc craftdrive::stress::run_deck {header netlist body instances stop step folder} {
    set text [craftdrive::util::read_file $netlist]
    set cells [read_netlist $text $netlist]
    set devices {}
    foreach {instance cell connections} $instances {
        lappend devices {*}[devices $cells $cell $instance $connections $netlist]
    }
    set folder [file normalize $folder]
    set raw [file join $folder stress.raw]
    file delete $raw
    set deck [deck "stress of [join [lsort -unique [lmap {i cell c} $instances {set cell}]] {, }]" \
        $header $netlist $body $devices $stop $step $raw]
    craftdrive::spice::run $deck $folder -expect points
    set values [evaluate [craftdrive::spice::read_raw $raw] [measures $devices]]
    file delete $raw
    return [figures $devices $values]
}

# The stress bench of the unit cell: the switching stimulus on one cell
# whose top plate is at VSS, and an idle and a VDD-mode cell under a top plate
# that follows 15/16 of the first cell's plate, as when 15 of 16 cells switch
proc craftdrive::stress::unit_body {record source} {
    variable top_share
    set load [craftdrive::benches::load_of $record $source]
    set request [dict get $record request]
    set period [expr {1e-6 / [dict get $request carrier_MHz]}]
    set wiring [craftdrive::benches::number [dict get $request wiring_fF]]

    set body [list {*}[craftdrive::benches::supplies] "" \
        "* Carrier and code inputs, as in the switching testbench" \
        [craftdrive::benches::clock_source $period] {*}[craftdrive::benches::code_sources $period]]

    set instances [list \
        xunit scpa_unit {CLK EN MODE PLATE VDD DVDD VDD2 VSS} \
        xidle scpa_unit {CLK VSS MODE PLATE_IDLE VDD DVDD VDD2 VSS} \
        xvdd scpa_unit {CLK EN VSS PLATE_VDD VDD DVDD VDD2 VSS}]
    lappend body "" "* Switching cell, top plate at VSS" \
        "xunit CLK EN MODE PLATE VDD DVDD VDD2 VSS scpa_unit" \
        "xcap VSS PLATE $load" \
        "cwire PLATE VSS ${wiring}f" \
        "" "* Array's top plate" \
        "btop TOP 0 v=$top_share*v(PLATE)" \
        "" "* Idle cell, EN low, MODE as the switching cell's" \
        "xidle CLK VSS MODE PLATE_IDLE VDD DVDD VDD2 VSS scpa_unit" \
        "xcap_idle TOP PLATE_IDLE $load" \
        "cwire_idle PLATE_IDLE VSS ${wiring}f" \
        "" "* VDD-mode cell, EN as the switching cell's" \
        "xvdd CLK EN VSS PLATE_VDD VDD DVDD VDD2 VSS scpa_unit" \
        "xcap_vdd TOP PLATE_VDD $load" \
        "cwire_vdd PLATE_VDD VSS ${wiring}f"
    return [list $body $instances [craftdrive::benches::switching_stop $period]]
}

# Command of the stress bench. signoff names the header, the netlist and the
# folder in the environment; the options override them.
proc craftdrive::stress::command {record_path words} {
    variable step
    set options [dict create -header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -out SIGNOFF_DIR]
    set given [dict create]
    foreach {name value} $words {
        if {![dict exists $options $name]} {
            error "stress: unknown option $name"
        }
        dict set given $name $value
    }
    foreach {name variable} $options {
        if {[dict exists $given $name]} continue
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "stress: no $name given and $variable is not set"
        }
        dict set given $name $::env($variable)
    }
    foreach name {-header -netlist} {
        if {![file readable [dict get $given $name]]} {
            error "stress: cannot read [dict get $given $name]"
        }
    }

    set record [craftdrive::record::read $record_path]
    set source [craftdrive::benches::source_name $record_path]
    lassign [unit_body $record $source] body instances stop
    set folder [file join [dict get $given -out] stress]
    set result [run_deck [file normalize [dict get $given -header]] [file normalize [dict get $given -netlist]] \
        $body $instances $stop "${step}p" $folder]
    return [report $result]
}

# Printed figures: one stress value a device, then the forward bias, and a
# note of the worst device of each
proc craftdrive::stress::report {result} {
    set lines {}
    foreach figure {stress_lv stress_mv} {
        set worst {}
        foreach entry [lsort -index 0 [dict get $result $figure]] {
            lappend lines [format "%s = %.4f" $figure [lindex $entry 1]]
            if {![llength $worst] || [lindex $entry 1] > [lindex $worst 1]} {
                set worst $entry
            }
        }
        if {[llength $worst]} {
            lassign $worst device value path pair model
            lappend lines "# worst $figure: $path ($model), $pair"
        }
    }
    lappend lines [format "forward_bias = %.4f" [dict get $result forward_bias]]
    lappend lines "# worst forward_bias: [dict get $result forward_where]"
    if {[dict exists $result forward_by_copy]} {
        dict for {copy entry} [dict get $result forward_by_copy] {
            lassign $entry value where
            lappend lines [format "# worst forward bias in %s: %.4f V, %s" $copy $value $where]
        }
    }
    return [join $lines \n]
}
