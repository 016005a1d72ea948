# First cut of the switch and its drive from the operating-point tables
namespace eval craftdrive::firstcut {
    variable edge_limit 200

    variable defaults {
        switch_widths {target 150 targets {} plate_wiring 12 wiring_per_um 0.05 mn3_ratio 1}
        chain         {ratio 2 corner ss input_fF 6 budget 250 name chain counts {1 3 5}}
        nonoverlap    {least 30 most 120 ratio 2}
    }

    variable steps 100
    variable settle 0.01

    # Stage models for the non-overlap spread: gate charges, drive currents and supply
    variable families {
        1.8V {n n18_qg p p18_qg n_drive n18_id_drive p_drive p18_id_drive supply vdd}
        g5   {n n5_qg_static p p5_qg_static n_drive n5_id_drive p_drive p5_id_drive supply vdd2}
    }
}

# Input checks
proc craftdrive::firstcut::number {label value args} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} real] || abs($real) == Inf} {
        error "$label is \"$value\", not a number"
    }
    foreach {bound limit} $args {
        switch -- $bound {
            above {set ok [expr {$real > $limit}]; set words "above $limit"}
            from  {set ok [expr {$real >= $limit}]; set words "at least $limit"}
            upto  {set ok [expr {$real <= $limit}]; set words "at most $limit"}
        }
        if {!$ok} {
            error "$label is $value, but it must be $words"
        }
    }
    return $real
}

proc craftdrive::firstcut::options {kind given} {
    variable defaults
    set options [dict get $defaults $kind]
    if {[catch {dict size $given}]} {
        error "$kind options \"$given\" are not a list of names and values"
    }
    dict for {name value} $given {
        if {![dict exists $options $name]} {
            error "$kind has no option $name (options: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

proc craftdrive::firstcut::field {request name args} {
    if {[catch {dict exists $request $name} present] || !$present} {
        error "request has no field $name"
    }
    return [number "request field $name" [dict get $request $name] {*}$args]
}

proc craftdrive::firstcut::corners {request} {
    if {[catch {dict exists $request corners} present] || !$present || ![llength [dict get $request corners]]} {
        error "request has no corners"
    }
    return [dict get $request corners]
}

proc craftdrive::firstcut::figure {tables corner name} {
    if {[catch {dict size $tables}]} {
        error "operating-point tables are not a list of corners and figures"
    }
    set table [craftdrive::oppoint::table $tables $corner]
    if {[catch {dict exists $table $name} present] || !$present} {
        error "corner $corner has no figure $name"
    }
    return [number "figure $name at $corner" [dict get $table $name] above 0]
}

proc craftdrive::firstcut::rounded {value digits} {
    return [expr {double([format %.${digits}f $value])}]
}

# Plate capacitance of each corner at the given widths
proc craftdrive::firstcut::plates {bases junctions wiring_per_um widths} {
    dict with widths {}
    set plates [dict create]
    dict for {corner base} $bases {
        lassign [dict get $junctions $corner] cn cp
        dict set plates $corner [expr {$base + $wiring_per_um * ($MN1 + $MP1 + $MP3) + $cn * $MN1 + $cp * ($MP1 + $MP3)}]
    }
    return $plates
}

# Pair current for MN3 at ratio times MP3, taking the two channels as series
# resistances that were equal in the table
proc craftdrive::firstcut::pair_scale {ratio} {
    return [expr {2.0 * $ratio / (1.0 + $ratio)}]
}

proc craftdrive::firstcut::switch_widths {request tables {given {}}} {
    variable edge_limit
    variable steps
    variable settle
    set options [options switch_widths $given]
    set target [number "option target" [dict get $options target] above 0 upto $edge_limit]
    set fixed [number "option plate_wiring" [dict get $options plate_wiring] from 0]
    set per_um [number "option wiring_per_um" [dict get $options wiring_per_um] from 0]
    set ratio [number "option mn3_ratio" [dict get $options mn3_ratio] from 1]

    # A device's own target, where given, replaces the common one
    set goals [dict create MN1 $target MP1 $target MP3 $target]
    dict for {device goal} [dict get $options targets] {
        if {![dict exists $goals $device]} {
            error "option targets: $device is not MN1, MP1 or MP3"
        }
        dict set goals $device [number "option targets $device" $goal above 0 upto $edge_limit]
    }
    set vdd [field $request vdd above 0]
    set vdd2 [field $request vdd2 above 0]
    set wiring [field $request wiring_fF from 0]
    set scale [pair_scale $ratio]

    # Paths and plate parts per corner
    set paths {}
    set bases [dict create]
    set junctions [dict create]
    set loads [dict create]
    foreach corner [corners $request] {
        set load [figure $tables $corner mim_load]
        dict set loads $corner $load
        dict set bases $corner [expr {$load + $wiring + $fixed}]
        dict set junctions $corner [list [figure $tables $corner n5_cj] [figure $tables $corner p5_cj]]
        set pair [figure $tables $corner pair_id_rise1]
        lappend paths \
            MN1 VDD2 $corner $vdd2 [figure $tables $corner n5_id_fall2] n5_id_fall2 \
            MN1 VDD $corner $vdd [figure $tables $corner n5_id_fall1] n5_id_fall1 \
            MP1 VDD2 $corner $vdd2 [figure $tables $corner p5_id_rise2] p5_id_rise2 \
            MP3 VDD $corner $vdd [expr {$scale * $pair}] pair_id_rise1
    }

    # Fixed point
    set widths {MN1 0.0 MP1 0.0 MP3 0.0}
    for {set step 1} {1} {incr step} {
        set plates [plates $bases $junctions $per_um $widths]
        set next {MN1 0.0 MP1 0.0 MP3 0.0}
        foreach {device mode corner volts current name} $paths {
            set width [expr {1000.0 * [dict get $plates $corner] * 0.8 * $volts / ($current * [dict get $goals $device])}]
            if {$width > [dict get $next $device]} {
                dict set next $device $width
            }
        }
        set moved 0.0
        dict for {device width} $next {
            set moved [expr {max($moved, abs($width - [dict get $widths $device]))}]
        }
        set widths $next
        if {$moved < $settle} break
        if {$step >= $steps} {
            error "switch widths did not settle to $settle um in $steps steps (last move [format %.3g $moved] um),\
                so the plate grows faster than the switch that drives it"
        }
    }
    set plates [plates $bases $junctions $per_um $widths]

    # Edges at the settled widths
    set edges [dict create]
    foreach {device mode corner volts current name} $paths {
        set width [dict get $widths $device]
        set plate [dict get $plates $corner]
        set edge [expr {1000.0 * $plate * 0.8 * $volts / ($current * $width)}]
        if {[dict exists $edges $device $corner] && $edge <= [lindex [dict get $edges $device $corner] 0]} continue
        set text [format "C_plate %.1f fF x 0.8 x %g V / (%s %.1f uA/um x %.2f um) = %.1f ps at %s" \
            $plate $volts $name $current $width $edge $corner]
        dict set edges $device $corner [list $edge $mode $text]
    }

    set result [dict create]
    set limits [dict create]
    foreach device {MN1 MP1 MP3} {
        set worst ""
        dict for {corner edge} [dict get $edges $device] {
            if {$worst eq "" || [lindex $edge 0] > [lindex [dict get $edges $device $worst] 0]} {
                set worst $corner
            }
        }
        lassign [dict get $edges $device $worst] edge mode text
        set others [lmap {corner edge} [dict get $edges $device] {format "%s %.1f" $corner [lindex $edge 0]}]
        set why [format "%s in %s mode, the slowest corner for a %g ps target (%s ps)" $text $mode [dict get $goals $device] [join $others ", "]]
        if {$device eq "MN1"} {
            set other [expr {$mode eq "VDD2" ? "VDD" : "VDD2"}]
            foreach {path_device path_mode corner volts current name} $paths {
                if {$path_device eq "MN1" && $path_mode eq $other && $corner eq $worst} {
                    set other_edge [expr {1000.0 * [dict get $plates $worst] * 0.8 * $volts / ($current * [dict get $widths MN1])}]
                    append why [format ", %s mode needs less (%.1f ps at %s)" $other $other_edge $worst]
                }
            }
        }
        if {$device eq "MP3" && $ratio != 1} {
            append why [format ", with pair_id_rise1 scaled by 2 x %g / (1 + %g) = %.3f for MN3 at %g x MP3\
                as a series-resistance estimate" $ratio $ratio $scale $ratio]
        }
        set edge_by_corner [dict map {corner edge} [dict get $edges $device] {rounded [lindex $edge 0] 1}]
        dict set result $device [dict create w [rounded [dict get $widths $device] 2] why $why \
            edges $edge_by_corner mode $mode]
        dict set limits $device $worst
    }
    set mp3 [dict get $result MP3 w]
    dict set result MN3 [dict create w [rounded [expr {$ratio * $mp3}] 2] \
        why [format "%g x MP3 %.2f um, in series with MP3 from VDD" $ratio $mp3]]

    # Plate per corner
    set total [expr {[dict get $widths MN1] + [dict get $widths MP1] + [dict get $widths MP3]}]
    set lines {}
    dict for {corner plate} $plates {
        lassign [dict get $junctions $corner] cn cp
        lappend lines [format "C_plate at %s = %.1f MIM + %g wiring + %g PLATE wiring + %g x %.1f um + %.3f x %.2f um MN1\
            + %.3f x %.2f um MP1 and MP3 = %.1f fF" $corner [dict get $loads $corner] $wiring $fixed $per_um $total \
            $cn [dict get $widths MN1] $cp [expr {[dict get $widths MP1] + [dict get $widths MP3]}] $plate]
    }
    lappend lines "settled in $step steps"
    dict set result plate [dict map {corner plate} $plates {rounded $plate 1}]
    dict set result corner $limits
    dict set result why [join $lines \n]
    return $result
}

# Input capacitance, drive and delay per fanout of one unit stage (1 um n
# and ratio um p) at one corner
proc craftdrive::firstcut::unit_stage {tables corner family ratio volts} {
    variable families
    set names [dict get $families $family]
    set qn [figure $tables $corner [dict get $names n]]
    set qp [figure $tables $corner [dict get $names p]]
    set in [figure $tables $corner [dict get $names n_drive]]
    set ip [expr {$ratio * [figure $tables $corner [dict get $names p_drive]]}]
    set capacitance [expr {($qn + $ratio * $qp) / $volts}]
    if {$in <= $ip} {
        set edge n
        set drive $in
    } else {
        set edge p
        set drive $ip
    }
    set delay [expr {1000.0 * $capacitance * $volts / 2.0 / $drive}]
    set why [format "C_unit (%.3f + %g x %.3f fC) / %g V = %.3f fF, I_unit %.1f uA (%s edge, n %.1f, p %g x %.1f),\
        t(f) = f x %.3f fF x %g V / %.1f uA = f x %.2f ps at %s" $qn $ratio $qp $volts $capacitance $drive $edge $in \
        $ratio [expr {$ip / $ratio}] $capacitance [expr {$volts / 2.0}] $drive $delay $corner]
    return [dict create capacitance $capacitance drive $drive edge $edge delay $delay why $why]
}

proc craftdrive::firstcut::chain {request tables load_fF {given {}}} {
    set options [options chain $given]

    # Odd counts only, so that the gate keeps the polarity of the select input
    set stage_counts [dict get $options counts]
    foreach count $stage_counts {
        if {![string is integer -strict $count] || $count < 1 || $count % 2 == 0} {
            error "option counts: $count is not an odd stage count"
        }
    }
    set name [dict get $options name]
    set corner [dict get $options corner]
    set ratio [number "option ratio" [dict get $options ratio] above 0]
    set input [number "option input_fF" [dict get $options input_fF] above 0]
    set budget [number "option budget" [dict get $options budget] above 0]
    set load [number "$name load" $load_fF above 0]
    set vdd2 [field $request vdd2 above 0]
    set unit [unit_stage $tables $corner g5 $ratio $vdd2]
    set per_fanout [dict get $unit delay]

    # Every count, then the least energy within the budget
    set best ""
    set lines [list [dict get $unit why]]
    foreach count $stage_counts {
        set taper [expr {pow($load / $input, 1.0 / $count)}]
        set delay [expr {$count * $taper * $per_fanout}]
        set internal 0.0
        for {set i 1} {$i < $count} {incr i} {
            set internal [expr {$internal + pow($taper, $i)}]
        }
        set energy [expr {$vdd2 * $vdd2 * $input * $internal / 1000.0}]
        set within [expr {$delay <= $budget}]
        lappend lines [format "N = %d: f = (%.1f / %g fF)^(1/%d) = %.3f, delay %d x %.3f x %.2f = %.1f ps,\
            energy (%g V)^2 x %g fF x %.3f = %.4f pJ%s" $count $load $input $count $taper $count $taper $per_fanout \
            $delay $vdd2 $input $internal $energy [expr {$within ? "" : [format ", over the %g ps budget" $budget]}]]
        if {$within && ($best eq "" || $energy < [dict get $best energy])} {
            set best [dict create stages $count taper $taper delay $delay energy $energy]
        }
        if {![info exists fastest] || $delay < [lindex $fastest 0]} {
            set fastest [list $delay $count]
        }
    }
    if {$best eq ""} {
        error [format "%s to %.1f fF: least delay %.1f ps (%d stages) is over the budget of %g ps" \
            $name $load {*}$fastest $budget]
    }

    # Widths from the input forward
    dict with best {}
    set widths {}
    set capacitance [dict get $unit capacitance]
    for {set i 0} {$i < $stages} {incr i} {
        set n [expr {$input * pow($taper, $i) / $capacitance}]
        lappend widths [dict create n [rounded $n 2] p [rounded [expr {$ratio * $n}] 2]]
    }
    lappend lines [format "N = %d has the least energy within %g ps, last NMOS %.1f fF / %.3f / %.3f fF/um = %.2f um" \
        $stages $budget $load $taper $capacitance [expr {$load / $taper / $capacitance}]]
    return [dict create stages $stages taper [rounded $taper 3] delay [rounded $delay 1] energy [rounded $energy 4] \
        edge [dict get $unit edge] widths $widths why [join $lines \n]]
}

# The gap is set at the fastest corner and grows with the stage delay of the
# family whose delay spreads most between corners
proc craftdrive::firstcut::nonoverlap {request tables {given {}}} {
    variable families
    set options [options nonoverlap $given]
    set least [number "option least" [dict get $options least] above 0]
    set most [number "option most" [dict get $options most] above 0]
    set ratio [number "option ratio" [dict get $options ratio] above 0]
    set supplies [dict create vdd [field $request vdd above 0] vdd2 [field $request vdd2 above 0]]
    set corners [corners $request]

    set chosen ""
    set lines {}
    foreach family [dict keys $families] {
        set volts [dict get $supplies [dict get $families $family supply]]
        set delays [dict create]
        foreach corner $corners {
            dict set delays $corner [dict get [unit_stage $tables $corner $family $ratio $volts] delay]
        }
        set fast [lindex $corners 0]
        set slow $fast
        dict for {corner delay} $delays {
            if {$delay < [dict get $delays $fast]} {set fast $corner}
            if {$delay > [dict get $delays $slow]} {set slow $corner}
        }
        set spread [expr {[dict get $delays $slow] / [dict get $delays $fast]}]
        lappend lines [format "%s stage %s, spread %s over %s %.3f" $family \
            [join [lmap {corner delay} $delays {format "%s %.2f" $corner $delay}] ", "] $slow $fast $spread]
        if {$chosen eq "" || $spread > [dict get $chosen spread]} {
            set chosen [dict create family $family delays $delays fast $fast slow $slow spread $spread]
        }
    }

    dict with chosen {}
    set result [dict create]
    foreach corner $corners {
        dict set result $corner [rounded [expr {$least * [dict get $delays $corner] / [dict get $delays $fast]}] 1]
    }
    if {[dict get $result $slow] > $most} {
        error [format "non-overlap delay at %s is %.1f ps, over the most of %g ps (%s spread %.3f on %g ps at %s)" \
            $slow [dict get $result $slow] $most $family $spread $least $fast]
    }
    lappend lines [format "%s spreads most, so %g ps at %s gives %s" $family $least $fast \
        [join [lmap corner $corners {format "%.1f ps at %s" [dict get $result $corner] $corner}] ", "]]
    dict set result family $family
    dict set result why [join $lines \n]
    return $result
}

# The 10-90 % mean currents stand in for the first half of the swing
proc craftdrive::firstcut::mode_offset {request tables switch} {
    set vdd [field $request vdd above 0]
    set vdd2 [field $request vdd2 above 0]
    foreach device {MP1 MP3 MN3} {
        if {[catch {dict get $switch $device w} width]} {
            error "switch has no width for $device"
        }
        set $device [number "switch width of $device" $width above 0]
    }
    set scale [pair_scale [expr {$MN3 / $MP3}]]

    set result [dict create]
    set lines {}
    set sum 0.0
    set corners [corners $request]
    foreach corner $corners {
        if {[catch {dict get $switch plate $corner} plate]} {
            error "switch has no plate capacitance for corner $corner"
        }
        set plate [number "switch plate at $corner" $plate above 0]
        set pair [expr {$scale * [figure $tables $corner pair_id_rise1]}]
        set rise [figure $tables $corner p5_id_rise2]
        set low [expr {1000.0 * $plate * 0.5 * $vdd / ($pair * $MP3)}]
        set high [expr {1000.0 * $plate * 0.5 * $vdd2 / ($rise * $MP1)}]
        set offset [expr {$low - $high}]
        set sum [expr {$sum + $offset}]
        dict set result $corner [rounded $offset 1]
        lappend lines [format "%s: %.1f fF x 0.5 x %g V / (%.2f uA/um x %.2f um MP3) = %.1f ps less\
            %.1f fF x 0.5 x %g V / (%.1f uA/um x %.2f um MP1) = %.1f ps gives %.1f ps" \
            $corner $plate $vdd $pair $MP3 $low $plate $vdd2 $rise $MP1 $high $offset]
    }
    set draw [expr {$sum / [llength $corners]}]
    lappend lines [format "draw the mean, %.1f ps" $draw]
    dict set result draw [rounded $draw 1]
    dict set result why [join $lines \n]
    return $result
}
