# First-cut sizing of scpa_unit from its request
namespace eval craftdrive::size {
    # Bare-switch characterisation at ss after extraction (signoff run at 4fcb5be):
    # the widths drawn, the edges they gave and the plate capacitance they saw.
    variable reference {
        MN1 12 MP1 28 MP3 140
        rise_vdd2 282.4 fall_vdd2 254.8 rise_vdd 195.1
        load_ss 128.4 plate_wiring 34 junction 0.526
    }

    # Edges are sized for this share of the 200 ps row, to leave room for the
    # drivers' own edges, which the characterisation took as ideal 50 ps ramps
    variable edge_limit 200.0
    variable margin 0.9

    # MIM capacitance at ss over the nominal, from the caps bench of the same run
    variable cap_ss_factor 1.204

    # Largest finger, in um
    variable finger {lv 2.0 mv 3.5 switch 7.0}

    # Drive path balanced on the schematic models at MN1/MP1/MP3 = 12/28/140 um:
    # gate, path it scales with, and NMOS and PMOS width in um (or per role)
    variable balanced {
        down_select    D {n 1.5 p 2}     down_mid     D {n 2 p 4}      down_last   D {n 4 p 8}
        z_dummy        Z {n 1.5 p 2}
        up_select      V {n 2 p 2}       up_mid       V {n 2 p 4}      up_last     V {n 5 p 14}
        y_select       Y {n 1.5 p 2}     y_last       Y {n 6 p 10}     gp3_down    Y {n 30}
        z_select       Z {n 1.5 p 2}     z_mid        Z {n 2 p 4}      z_last      Z {n 4 p 6}
        gp3_up         Z {n 20}          gp3_hold     Y {p 16}
        shift_d        D {n 8 p 1.5}     shift_u      U {n 8 p 1.5}    shift_z     Z {n 8 p 1.5}
        shift_m        - {n 12 p 2.5}
        shift_d_in     D {n 2 p 4}       shift_u_in   U {n 2 p 4}      shift_z_in  Z {n 2 p 4}
        shift_m_in     - {n 3 p 6}
        mode_b         - {n 4 p 8}       mode_m       - {n 2 p 4}
        mode_gn3       Y {n 3 p 6}
        mode_delay1    - {n 0.5 p 1}     mode_delay   - {n 0.5 p 1}
        mode_b_delay1  - {n 0.5 p 1}     mode_b_delay - {n 0.5 p 1}
        well_h         Y {n 4 p 6}       well_v       Y {n 3 p 4}
        gn3_driver     Y {n 20 p 8}
    }
    variable balanced_at {MN1 12 MP1 28 MP3 140}

    # Logic on DVDD, which does not scale with the switch
    variable logic {
        clock_bar 1 2  enable1 1 4  enable1_bar 1 2  enable1_late 1 2
        enable2 1 6  enable2_bar 1 2  enable2_late 1 2  mode_bar 1 2
        gate 4 4  gate_bar 2 4  pull_down 6 4  pull_up_bar 4 4  pull_up 4 8  pull_up_late 1 2
        z_phase 4 3
    }
    variable latch {tn 1 tp 1 in 1 ip 2 fna 0.5 fnb 0.5 fpa 0.5 fpb 0.5}

    # Well switch over MP3, as drawn in the balanced set (20 um for 140 um)
    variable well_ratio 0.143

    # The drawn cell's wiring slows every stage about twice against the
    # schematic, so the drive path is drawn this much wider than balanced
    variable wiring_factor 1.4
}

proc craftdrive::size::round_width {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# Width and fingers, with each finger on the 10 nm grid and no wider than the class allows
proc craftdrive::size::shape {width class} {
    variable finger
    set largest [dict get $finger $class]
    set fingers [expr {max(1, int(ceil($width / $largest - 1e-9)))}]
    set each [expr {max(0.42, round(double($width) / $fingers * 100.0) / 100.0)}]
    return [list [round_width [expr {$each * $fingers}]] $fingers]
}

# Switch widths that meet the edge target at ss with the load of the request.
# Each edge is taken as rho/W times the plate capacitance, rho from the
# reference, and the plate carries the drains of MN1, MP1 and MP3.
proc craftdrive::size::switch_widths {request} {
    variable reference
    variable edge_limit
    variable margin
    variable cap_ss_factor
    dict with reference {}

    set plate_ref [expr {$load_ss + $plate_wiring + $junction * ($MN1 + $MP1 + $MP3)}]
    set rho_up2 [expr {$rise_vdd2 * $MP1 / $plate_ref}]
    set rho_down [expr {$fall_vdd2 * $MN1 / $plate_ref}]
    set rho_up [expr {$rise_vdd * $MP3 / $plate_ref}]

    set load [expr {$cap_ss_factor * [dict get $request load_fF] + [dict get $request wiring_fF]}]
    set target [expr {$margin * $edge_limit}]
    lassign [list $MN1 $MP1 $MP3] down up2 up
    for {set step 0} {$step < 50} {incr step} {
        set plate [expr {$load + $plate_wiring + $junction * ($down + $up2 + $up)}]
        set next [list [expr {$rho_down * $plate / $target}] [expr {$rho_up2 * $plate / $target}] \
            [expr {$rho_up * $plate / $target}]]
        set change [expr {abs([lindex $next 2] - $up)}]
        lassign $next down up2 up
        if {$change < 0.01} break
    }
    return [dict create MN1 $down MP1 $up2 MP3 $up plate $plate target $target]
}

proc craftdrive::size::first_cut {request} {
    variable wiring_factor
    variable balanced
    variable balanced_at
    variable logic
    variable latch
    variable well_ratio
    set widths [switch_widths $request]
    set mn1 [dict get $widths MN1]
    set mp1 [dict get $widths MP1]
    set mp3 [dict get $widths MP3]

    # Switch
    set switch [dict create]
    set well [expr {$well_ratio * $mp3}]
    foreach {name model width why} [list \
        MN1 nfet_g5v0d10v5 $mn1 "pulls the plate from VDD2 to 10 % within the target at ss" \
        MP1 pfet_g5v0d10v5 $mp1 "charges the plate to 90 % of VDD2 within the target at ss" \
        MN3 nfet_g5v0d10v5 $mp3 "in series with MP3 with only VDD of overdrive, so it matches MP3" \
        MP3 pfet_g5v0d10v5 $mp3 "charges the plate to 90 % of VDD within the target at ss, its well on W" \
        MWV pfet_g5v0d10v5 $well "holds W at DVDD against the plate's coupling through MP3's drain" \
        MWH pfet_g5v0d10v5 $well "holds W at VDD2, sized like MWV"] {
        lassign [shape $width switch] w fingers
        dict set switch $name [dict create model $model w $w l 0.5 fingers $fingers why $why]
    }

    # The drive path scales as a whole with the switch, by the mean of the
    # three switch devices' growth, so that the chains keep the delays they
    # were balanced at. Scaling each chain by its own device moved the gaps by
    # more than 100 ps on the schematic.
    set growth [expr {($mn1 / [dict get $balanced_at MN1] + $mp1 / [dict get $balanced_at MP1] \
        + $mp3 / [dict get $balanced_at MP3]) / 3.0}]
    set scale [dict create D [expr {$growth * $wiring_factor}] V [expr {$growth * $wiring_factor}] \
        Y [expr {$growth * $wiring_factor}] Z [expr {$growth * $wiring_factor}] \
        U [expr {$growth * $wiring_factor}] - $wiring_factor]
    set drive [dict create]
    foreach {name path size} $balanced {
        dict for {type width} $size {
            dict set drive $name $type [shape [expr {$width * [dict get $scale $path]}] mv]
        }
    }
    foreach name {shift_d_in shift_u_in shift_z_in shift_m_in} {
        dict for {type width} [dict get $drive $name] {
            dict set drive $name $type [shape [lindex $width 0] lv]
        }
    }
    foreach {name n p} $logic {
        dict set drive $name [dict create n [shape [expr {$n * $wiring_factor}] lv] p [shape [expr {$p * $wiring_factor}] lv]]
    }
    foreach name {latch1_en latch1_mode latch2_en latch2_mode} {
        dict for {role width} $latch {
            dict set drive $name $role [shape [expr {$width * $wiring_factor}] lv]
        }
    }

    # MODE2 drives the mode shifter, so its latch has a stronger output
    foreach role {in ip} {
        dict set drive latch2_mode $role [shape [expr {3 * [dict get $latch $role] * $wiring_factor}] lv]
    }
    return [dict create switch $switch drive $drive widths $widths scale $scale]
}

# The sizing record as text
proc craftdrive::size::record_text {request_path request cut} {
    set cell [dict get $request cell]
    set load [dict get $request load_fF]
    set caps {scpa_cap_100f {side 6.9} scpa_cap_50f {side 4.9} scpa_cap_25f {side 3.45}}
    set load_cell [dict get {100 scpa_cap_100f 50 scpa_cap_50f 25 scpa_cap_25f} [expr {round($load)}]]
    set widths [dict get $cut widths]

    set lines [list "# Sizing record of $cell, generated by craftdrive size from $request_path. Do not edit." \
        "# Analytic first cut: the switch scaled from the bare-switch characterisation to an edge" \
        "# of [format %.0f [dict get $widths target]] ps at ss on a plate of [format %.0f [dict get $widths plate]] fF, the drive path by ratios and tapers." \
        "cell    $cell" "request $request_path" "load    $load_cell" "" "switch \{"]
    dict for {name device} [dict get $cut switch] {
        dict with device {
            lappend lines "    $name {model $model w $w l $l fingers $fingers" "        why \"$why\"}"
        }
    }
    lappend lines "\}" "" "caps \{"
    dict for {name options} $caps {
        lappend lines "    $name {$options}"
    }
    lappend lines "\}" "" "# Drive path: width and fingers of each device, by gate" "drive \{"
    dict for {name size} [dict get $cut drive] {
        set parts {}
        dict for {role shape} $size {
            lappend parts "$role {$shape}"
        }
        lappend lines [format "    %-15s {%s}" $name [join $parts " "]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc craftdrive::size::write {request_path out} {
    set request [craftdrive::request::read $request_path]
    set load [dict get $request load_fF]
    if {$load != 100 && $load != 50 && $load != 25} {
        error "$request_path: no capacitor cell for a load of $load fF (100, 50 or 25)"
    }
    set source [craftdrive::benches::source_name $request_path]
    craftdrive::util::write_file $out [record_text $source $request [first_cut $request]]
    return $out
}
