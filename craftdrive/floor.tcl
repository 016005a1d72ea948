# Device-footprint floor of scpa_unit: every device at the least SKY130 dimensions
namespace eval craftdrive::floor {
    # Periphery rules, um and um2
    variable channel_width   0.42     ;# difftap.2
    variable diff_space      0.27     ;# difftap.3
    variable nwell_pdiff     0.18     ;# difftap.8
    variable hv_diff_space   0.30     ;# hvdifftap.15a
    variable hv_ndiff_ptap   0.37     ;# hvdifftap.15b
    variable hv_nwell_pdiff  0.33     ;# hvdifftap.17
    variable licon_size      0.17     ;# licon.1
    variable licon_tap       0.12     ;# licon.7
    variable licon_gate      0.055    ;# licon.11
    variable poly_width      0.15     ;# poly.1a
    variable hv_poly_width   0.50     ;# hvpoly.13
    variable hvntm_ndiff     0.185    ;# hvntm.3
    variable hvntm_ptap      0.185    ;# hvntm.6a
    variable tap_area        0.07011  ;# nsd.10b, psd.10b
}

# Least gate length, diffusion spacing and n-well enclosure of a class.
# hvtp marks only high-Vt 1.8 V PFETs, so no g5v0d10v5 rule comes from it.
proc craftdrive::floor::class_rules {class} {
    variable poly_width
    variable hv_poly_width
    variable diff_space
    variable hv_diff_space
    variable nwell_pdiff
    variable hv_nwell_pdiff
    if {$class eq "lv"} {
        return [dict create length $poly_width space $diff_space enclosure $nwell_pdiff]
    }
    return [dict create length $hv_poly_width space $hv_diff_space enclosure $hv_nwell_pdiff]
}

proc craftdrive::floor::model_class {name model} {
    if {![regexp {^(?:sky130_fd_pr__)?([np])fet_(01v8|g5v0d10v5)$} $model -> type flavour]} {
        error "$name: model \"$model\" is neither a 1.8 V nor a g5v0d10v5 FET"
    }
    return [list $type [expr {$flavour eq "01v8" ? "lv" : "mv"}]]
}

# Footprint of one device: F fingers of w/F in a row, each source and drain
# one licon wide with licon.11 to the gates, and half the diffusion spacing
# of its class around the whole
proc craftdrive::floor::footprint {device} {
    variable channel_width
    variable licon_size
    variable licon_gate
    foreach key {name model w l fingers} {
        if {![dict exists $device $key]} {
            error "device [expr {[dict exists $device name] ? [dict get $device name] : {}}] has no $key"
        }
    }
    dict with device {}
    lassign [model_class $name $model] type class
    set rules [class_rules $class]

    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$name has $fingers fingers, but it needs at least 1"
    }
    if {![string is double -strict $w] || ![string is double -strict $l]} {
        error "$name: w \"$w\" or l \"$l\" is not a number"
    }
    set finger [expr {double($w) / $fingers}]
    if {$finger < $channel_width - 1e-9} {
        error [format "%s: finger width %.3f um (w %s / %d) is below the least %.2f um (difftap.2)" \
            $name $finger $w $fingers $channel_width]
    }
    set least_l [dict get $rules length]
    if {$l < $least_l - 1e-9} {
        error "$name: l $l um is below the least $least_l um of $model"
    }

    set contact [expr {$licon_size + 2 * $licon_gate}]
    set length [expr {$fingers * $l + ($fingers + 1) * $contact}]
    set space [dict get $rules space]
    set area [expr {($length + $space) * ($finger + $space)}]
    return [dict create name $name model $model type $type class $class w $w l $l fingers $fingers \
        length $length height $finger area $area]
}

# Least tap: one licon with licon.7 at both ends, tall enough for the tap
# area rule, and the spacing of its class around it. The substrate tap of the
# g5v0d10v5 NMOS must clear their hvntm tip implant, so it keeps
# hvdifftap.15b (or hvntm.3 + hvntm.6a) from them instead.
proc craftdrive::floor::tap {class type} {
    variable licon_size
    variable licon_tap
    variable tap_area
    variable hv_ndiff_ptap
    variable hvntm_ndiff
    variable hvntm_ptap
    set length [expr {$licon_size + 2 * $licon_tap}]
    set height [expr {max($licon_size, $tap_area / $length)}]
    set space [dict get [class_rules $class] space]
    set margin [expr {$space / 2.0}]
    if {$class eq "mv" && $type eq "p"} {
        set margin [expr {max($hv_ndiff_ptap, $hvntm_ndiff + $hvntm_ptap) - $space / 2.0}]
    }
    return [expr {($length + 2 * $margin) * ($height + 2 * $margin)}]
}

# Floor of a sizing record: devices, then wells and taps. Each n-well (one
# per PMOS body net) is counted as its enclosure around the summed PMOS
# footprints laid out as one square (4 x side x enclosure) plus one least tap
# (nwell.4). Each NMOS class gets one substrate tap. Well-to-well spacing
# (nwell.2a, hvnwell.8) and hvi edges are left to the layout's own budget.
proc craftdrive::floor::area {record} {
    foreach section {switch drive} {
        if {![dict exists $record $section]} {
            error "sizing record has no $section section"
        }
    }

    # Devices with their body nets
    set devices [craftdrive::drive::devices $record]
    set switch [dict get $record switch]
    dict for {name terminals} $craftdrive::netlist::connections {
        if {![dict exists $switch $name]} {
            error "sizing record has no switch device $name"
        }
        lappend devices [dict merge [dict get $switch $name] [dict create name $name body [lindex $terminals 3]]]
    }

    set footprints {}
    set classes [dict create lv 0.0 mv 0.0]
    set pmos [dict create]
    set nmos_classes {}
    foreach device $devices {
        set print [footprint $device]
        lappend footprints $print
        dict with print {
            dict set classes $class [expr {[dict get $classes $class] + $area}]
            if {$type eq "n"} {
                if {$class ni $nmos_classes} {
                    lappend nmos_classes $class
                }
                continue
            }
            # A body net with PMOS of both classes needs a well of each,
            # because one n-well can't hold both (hvnwell.10)
            set body [dict get $device body]
            if {[dict exists $pmos $body] && [dict get $pmos $body class] ne $class} {
                set body "$body ($class)"
            }
            if {![dict exists $pmos $body]} {
                dict set pmos $body [dict create class $class area 0.0]
            }
            dict set pmos $body area [expr {[dict get $pmos $body area] + $area}]
        }
    }
    set device_total [expr {[dict get $classes lv] + [dict get $classes mv]}]

    # Wells and taps
    set overhead 0.0
    set wells [dict create]
    dict for {body well} $pmos {
        set class [dict get $well class]
        set side [expr {sqrt([dict get $well area])}]
        set ring [expr {4 * $side * [dict get [class_rules $class] enclosure]}]
        set tap [tap $class n]
        dict set wells $body [dict merge $well [dict create side $side ring $ring tap $tap]]
        set overhead [expr {$overhead + $ring + $tap}]
    }
    set substrate [dict create]
    foreach class $nmos_classes {
        set tap [tap $class p]
        dict set substrate $class $tap
        set overhead [expr {$overhead + $tap}]
    }

    return [dict create cell [dict get $record cell] total [expr {$device_total + $overhead}] \
        devices $device_total wells_and_taps $overhead classes $classes wells $wells \
        substrate $substrate footprints $footprints]
}

proc craftdrive::floor::report {record drawn_um2} {
    if {![string is double -strict $drawn_um2] || $drawn_um2 <= 0} {
        error "drawn area \"$drawn_um2\" is not a positive number of um2"
    }
    set floor [area $record]
    dict with floor {}
    format "floor: %s floor %.1f um2 (devices %.1f, wells and taps %.1f), drawn %.1f um2, %.2f times" \
        $cell $total $devices $wells_and_taps $drawn_um2 [expr {$drawn_um2 / $total}]
}
