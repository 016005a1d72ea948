# Supply rails and wiring of an extracted netlist
namespace eval craftdrive::extracted {
    # Nets of the last stages and the switch. The switch's inner nodes are
    # xsw_x and xsw_w in the unit cell and x and w in the switch's own netlist.
    variable switch_nets {gn1 gp1 gn3 gp3 gwv gwh plate w x xsw_w xsw_x}

    variable supplies {vdd dvdd vdd2 vss}

    # Wiring figures and the nets that can carry each, the first one present
    variable wired_nets {plate plate x {xsw_x x} w {xsw_w w} gn1 gn1 gp1 gp1 gp3 gp3}
}

# Resistance in ohms from each supply port to every last-stage and switch
# device, as supply -> {description ohms ...} in port order. The fingers of
# one device are tied together at their supply side.
proc craftdrive::extracted::rails {path cell work} {
    variable supplies
    set parsed [craftdrive::margins::extracted $path $cell]

    # Supply ports
    set ports {}
    foreach port [dict get $parsed ports] {
        set net [string tolower $port]
        if {$net in $supplies && $net ni $ports} {
            lappend ports $net
        }
    }
    if {![llength $ports]} {
        error "$path: $cell has no supply port ([join $supplies {, }])"
    }

    set devices [measured $parsed]
    if {![dict size $devices]} {
        error "$path: no last-stage or switch device in $cell"
    }
    dict for {description device} $devices {
        set supply [dict get $device supply]
        if {$supply ni $ports} {
            error "$path: $description draws from $supply, which is not a port of $cell"
        }
    }

    # Networks and the pieces they reach
    set rails [dict create]
    set networks [dict create]
    foreach supply $ports {
        set port $supply
        set own [dict filter $devices script {description device} {
            expr {[dict get $device supply] eq $supply}
        }]
        if {![dict size $own]} {
            error "$path: no last-stage or switch device on $supply in $cell"
        }
        set network [network [dict get $parsed resistors] $supply]
        set touched [expr {[dict exists $network adjacent $port]}]
        dict for {description device} $own {
            if {$port in [dict get $device pieces]} {
                set touched 1
            }
        }
        if {!$touched} {
            error "$path: the port node [string toupper $port] is missing from the resistor network of $supply in $cell"
        }
        set reached [reached $network $port]

        dict set rails $supply {}
        set simulated {}
        dict for {description device} $own {
            set pieces [dict get $device pieces]
            foreach piece $pieces {
                if {$piece ne $port && ![dict exists $reached $piece]} {
                    error "$path: $piece, the $supply side of $description, is not reached from [string toupper $port] (open)"
                }
            }
            if {$port in $pieces} {
                dict lappend rails $supply $description 0.0
            } else {
                dict lappend rails $supply $description {}
                lappend simulated $description $pieces
            }
        }
        dict set networks $supply [dict create port $port network $network reached $reached devices $simulated]
    }

    # Devices on the port node itself are 0 ohm and need no run
    set figures [dict create]
    set names [dict create]
    set deck [deck $cell $path $networks names]
    if {[dict size $names]} {
        set figures [craftdrive::spice::run $deck [file join $work $cell] -expect [dict keys $names]]
    }
    dict for {name where} $names {
        lassign $where supply description
        set ohms [dict get $figures $name]
        if {$ohms <= 0} {
            error "$path: the run gave $description on $supply [format %g $ohms] ohm"
        }
        dict set rails $supply [dict replace [dict get $rails $supply] $description $ohms]
    }
    return $rails
}

# Last-stage and switch devices, description -> {supply output model pieces}.
# Fingers are grouped by model and net pair, so a finger drawn with drain and
# source swapped joins its device.
proc craftdrive::extracted::measured {parsed} {
    variable switch_nets
    variable supplies
    set devices [dict create]
    foreach device [dict get $parsed devices] {
        lassign $device drain source width gate body model drain_piece source_piece
        if {$drain in $switch_nets && $source in $supplies} {
            set output $drain
            set supply $source
            set piece $source_piece
        } elseif {$source in $switch_nets && $drain in $supplies} {
            set output $source
            set supply $drain
            set piece $drain_piece
        } else {
            continue
        }
        set description [regsub {^sky130_fd_pr__} [string tolower $model] {}]/$output/$supply
        if {![dict exists $devices $description]} {
            dict set devices $description [dict create supply $supply output $output model $model pieces {}]
        }
        set piece [string tolower $piece]
        if {$piece ni [dict get $devices $description pieces]} {
            dict with devices $description {
                lappend pieces $piece
            }
        }
    }
    return [lsort -stride 2 -index 0 $devices]
}

# Resistors whose both ends are pieces of one net, with each piece's
# neighbours
proc craftdrive::extracted::network {resistors net} {
    set kept {}
    set adjacent [dict create]
    foreach resistor $resistors {
        lassign $resistor first second ohms
        if {[craftdrive::margins::net_name $first] ne $net || [craftdrive::margins::net_name $second] ne $net} continue
        set first [string tolower $first]
        set second [string tolower $second]
        lappend kept [list $first $second $ohms]
        dict lappend adjacent $first $second
        dict lappend adjacent $second $first
    }
    return [dict create resistors $kept adjacent $adjacent]
}

# Pieces connected to a node through the network, as a dict
proc craftdrive::extracted::reached {network start} {
    set adjacent [dict get $network adjacent]
    set reached [dict create $start 1]
    set waiting [list $start]
    while {[llength $waiting]} {
        set waiting [lassign $waiting piece]
        if {![dict exists $adjacent $piece]} continue
        foreach next [dict get $adjacent $piece] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend waiting $next
            }
        }
    }
    return $reached
}

# One .op deck for every supply. Each supply's network is a subcircuit whose
# ports are its port node and the device pieces, and each device gets its own
# copy with its pieces tied, 1 A fed into them and the port at ground. Copies
# keep the ties of one device from shorting the pieces of another. names is
# filled with printed name -> {supply description}.
proc craftdrive::extracted::deck {cell path networks names_variable} {
    upvar 1 $names_variable names
    set lines [list "* Supply rails of $cell from [file tail $path]"]
    set control [list ".control" "op"]
    set index 0
    dict for {supply rail} $networks {
        dict with rail {}
        if {![llength $devices]} continue

        set terminals {}
        foreach {description pieces} $devices {
            foreach piece $pieces {
                if {$piece ni $terminals} {
                    lappend terminals $piece
                }
            }
        }
        lappend lines "" ".subckt rail_$supply $port"
        foreach piece $terminals {
            lappend lines "+ $piece"
        }

        # Only the part the port reaches, so that no node floats
        set count 0
        foreach resistor [dict get $network resistors] {
            lassign $resistor first second ohms
            if {![dict exists $reached $first]} continue
            incr count
            if {$ohms == 0} {
                lappend lines "v$count $first $second 0"
            } else {
                lappend lines "r$count $first $second [format %.6g $ohms]"
            }
        }
        lappend lines ".ends rail_$supply"

        foreach {description pieces} $devices {
            incr index
            lappend lines "" "* $description" "x$index 0"
            set free 0
            foreach piece $terminals {
                if {$piece in $pieces} {
                    lappend lines "+ t$index"
                } else {
                    lappend lines "+ n${index}_[incr free]"
                }
            }
            lappend lines "+ rail_$supply" "i$index 0 t$index 1"
            lappend control "let rail_$index = v(t$index)" "print rail_$index"
            dict set names rail_$index [list $supply $description]
        }
    }

    lappend lines "" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# Worst resistance of each supply
proc craftdrive::extracted::worst {rails} {
    dict map {supply entries} $rails {
        tcl::mathfunc::max {*}[dict values $entries]
    }
}

proc craftdrive::extracted::rails_text {rails} {
    set lines {}
    set worst [worst $rails]
    dict for {supply entries} $rails {
        dict for {description ohms} $entries {
            lappend lines [format "rail %s %s %.3f" $supply $description $ohms]
        }
        lappend lines [format "rail_%s = %.3f" $supply [dict get $worst $supply]]
    }
    return [join $lines \n]
}

# Wiring in fF of the switch's nets and of every signal net together, and
# the number of device lines
proc craftdrive::extracted::wiring {path cell} {
    variable supplies
    variable wired_nets
    set parsed [craftdrive::margins::extracted $path $cell]
    set count [llength [dict get $parsed devices]]
    if {!$count} {
        error "$path: no device in $cell"
    }
    set capacitors [dict get $parsed capacitors]
    set totals [craftdrive::margins::totals $capacitors {}]

    # Nets the cell has at all
    set present [dict create]
    foreach port [dict get $parsed ports] {
        dict set present [string tolower $port] 1
    }
    foreach device [dict get $parsed devices] {
        foreach at {0 1 3 4} {
            dict set present [lindex $device $at] 1
        }
    }
    foreach resistor [dict get $parsed resistors] {
        foreach piece [lrange $resistor 0 1] {
            dict set present [craftdrive::margins::net_name $piece] 1
        }
    }
    dict for {net femtofarads} $totals {
        dict set present $net 1
    }

    set figures [dict create]
    dict for {figure candidates} $wired_nets {
        set found ""
        foreach net $candidates {
            if {[dict exists $present $net]} {
                set found $net
                break
            }
        }
        if {$found eq ""} {
            error "$path: no net [join $candidates { or }] in $cell"
        }
        if {![dict exists $totals $found]} {
            error "$path: no capacitor on $found in $cell"
        }
        dict set figures wiring_$figure [dict get $totals $found]
    }

    set signal 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second femtofarads
        if {$first ni [list {*}$supplies 0] || $second ni [list {*}$supplies 0]} {
            set signal [expr {$signal + $femtofarads}]
        }
    }
    dict set figures wiring_signal $signal
    dict set figures transistors $count
    return $figures
}

proc craftdrive::extracted::wiring_text {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name eq "transistors"} {
            lappend lines "transistors = $value"
        } else {
            lappend lines [format "%s = %.3f" $name $value]
        }
    }
    return [join $lines \n]
}

# The floorplan bench: wiring, transistor count and rails of the netlist that
# signoff hands over, and the device-footprint floor of the record
proc craftdrive::extracted::floorplan {record_path words} {
    set options [craftdrive::spice::take_options $words {-netlist -work -cell}]
    set netlist [dict get $options -netlist]
    if {$netlist eq "" && [info exists ::env(SIGNOFF_NETLIST)]} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    if {$netlist eq ""} {
        error "no netlist: give -netlist or set SIGNOFF_NETLIST"
    }
    set work [dict get $options -work]
    if {$work eq ""} {
        set work [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) rails] : "build/floorplan"}]
    }
    set cell [dict get $options -cell]
    if {$cell eq ""} {
        set cell scpa_unit
    }
    set record [craftdrive::record::read $record_path]
    set floor [craftdrive::floor::area $record]
    set lines [list [wiring_text [wiring $netlist $cell]] [rails_text [rails $netlist $cell $work]]]
    lappend lines [format "floor_um2 = %.1f" [dict get $floor total]]
    return [join $lines \n]
}
