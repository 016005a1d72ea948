namespace eval craftdrive::request {
    variable fields {cell kit load_fF wiring_fF carrier_MHz vdd vdd2 corners}
    variable kits {sky130A}
    variable corner_names {tt ss ff sf fs}
    variable cell_pattern {^[a-z][a-z0-9_]*$}

    # Inclusive limits
    variable ranges {
        load_fF     {10 400 fF}
        wiring_fF   {0 50 fF}
        carrier_MHz {100 1000 MHz}
        vdd         {1.2 1.95 V}
        vdd2        {2.5 3.63 V}
    }
}

proc craftdrive::request::read {path} {
    if {[file exists $path] && ![file isfile $path]} {
        error "$path: not a request file"
    }
    set request [craftdrive::util::read_pairs $path]
    check $request $path
    return $request
}

# Every problem is reported, one line each, so a request can be fixed in one pass
proc craftdrive::request::check {request source} {
    variable fields

    set problems {}
    set valid {}
    foreach field [dict keys $request] {
        if {$field ni $fields} {
            lappend problems "field $field is not a request field (fields: $fields)"
        }
    }
    foreach field $fields {
        if {![dict exists $request $field]} {
            lappend problems "field $field is missing ([allowed $field])"
            continue
        }
        set problem [check_field $field [dict get $request $field]]
        if {$problem ne ""} {
            lappend problems "field $field: $problem"
        } else {
            lappend valid $field
        }
    }

    # Supply order, once both supplies are valid
    if {"vdd" in $valid && "vdd2" in $valid} {
        set vdd [dict get $request vdd]
        set vdd2 [dict get $request vdd2]
        if {$vdd2 <= $vdd} {
            lappend problems "field vdd2: $vdd2 must exceed vdd ($vdd)"
        }
    }

    if {[llength $problems]} {
        set lines {}
        foreach problem $problems {
            lappend lines "$source: $problem"
        }
        return -code error -errorcode {CRAFTDRIVE REQUEST} [join $lines \n]
    }
    return $request
}

proc craftdrive::request::allowed {field} {
    variable kits
    variable corner_names
    variable cell_pattern
    variable ranges

    switch -- $field {
        cell    {return "a name matching $cell_pattern"}
        kit     {return "supported: $kits"}
        corners {return "distinct names from $corner_names"}
        default {
            lassign [dict get $ranges $field] low high unit
            return "$low to $high $unit"
        }
    }
}

# Returns the problem with one value, or an empty string
proc craftdrive::request::check_field {field value} {
    variable kits
    variable corner_names
    variable cell_pattern
    variable ranges

    switch -- $field {
        cell {
            if {![regexp $cell_pattern $value]} {
                return "\"$value\" is not [allowed cell]"
            }
        }
        kit {
            set pdk_root /opt/pdk
            if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
                set pdk_root $::env(PDK_ROOT)
            }
            if {![kit_installed $pdk_root $value]} {
                return "\"$value\" is not installed under PDK_ROOT $pdk_root ([allowed kit])"
            }
            if {$value ni $kits} {
                return "\"$value\" is not supported ([allowed kit])"
            }
        }
        corners {
            if {![string is list $value]} {
                return "\"$value\" is not a list ([allowed corners])"
            }
            if {[llength $value] == 0} {
                return "no corner given ([allowed corners])"
            }
            set seen {}
            foreach corner $value {
                if {$corner ni $corner_names} {
                    return "\"$corner\" is not a corner ([allowed corners])"
                }
                if {$corner in $seen} {
                    return "$corner is given twice ([allowed corners])"
                }
                lappend seen $corner
            }
        }
        default {
            # Leading zeros are refused too, because expr would read 010 as octal
            if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} {
                return "\"$value\" is not a plain decimal number ([allowed $field])"
            }
            lassign [dict get $ranges $field] low high
            if {$value < $low || $value > $high} {
                return "$value is outside [allowed $field]"
            }
        }
    }
    return ""
}

proc craftdrive::request::kit_installed {pdk_root kit} {
    if {$kit eq "" || [file pathtype $kit] ne "relative" || [llength [file split $kit]] != 1} {
        return 0
    }
    set tech [file join $pdk_root $kit libs.tech]
    return [expr {[file isfile [file join $tech combined sky130.lib.spice]]
        && [file isfile [file join $tech magic $kit.magicrc]]}]
}
