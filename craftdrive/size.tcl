# First-cut sizing of scpa_unit from its request
namespace eval craftdrive::size {
    # Largest finger, in um. Magic's extraction lumps each finger's gate at the
    # far side of about half its poly, so a g5v0d10v5 finger of w um carries
    # about 82 + 48.7 w ohm. At 2 fF/um of gate that keeps a driver finger's
    # time constant under 8 ps and a switch finger's near 11 ps, where 20 um
    # fingers would take 42 ps.
    variable finger {lv 4.0 mv 8.0 switch 10.0}

    # Drive path balanced on the schematic models at MN1/MP1/MP3 = 12/28/140 um:
    # gate, path it scales with, and NMOS and PMOS width in um (or per role)
    variable balanced {
        down_select    D {n 1.5 p 2}     down_mid     D {n 2 p 4}      down_last   D {n 4 p 8}
        z_dummy        Z {n 1.5 p 2}
        up_select      V {n 2 p 2}       up_mid       V {n 2 p 4}      up_last     V {n 5 p 14}
        y_select       Y {n 1.5 p 2}     y_last       Y {n 6 p 10}     gp3_down    Y {n 30}
        z_select       Z {n 1.5 p 2}     z_mid        Z {n 4 p 4}      z_last      Z {n 4 p 6}
        gp3_up         Z {n 20}          gp3_hold     Y {p 16}
        shift_d        D {n 8 p 1.5}     shift_u      U {n 8 p 1.5}    shift_z     Z {n 8 p 1.5}
        shift_m        - {n 12 p 2.5}
        shift_d_in     D {n 2 p 4}       shift_u_in   U {n 2 p 4}      shift_z_in  Z {n 2 p 4}
        shift_m_in     - {n 3 p 6}
        mode_b         - {n 8 p 16}      mode_m       - {n 8 p 16}
        mode_gn3       Y {n 3 p 6}
        mode_delay1    - {n 1 p 2}       mode_delay   - {n 2 p 4}
        mode_b_delay1  - {n 1 p 2}       mode_b_delay - {n 1 p 2}
        well_h         Y {n 4 p 6}       well_v       Y {n 3 p 4}
        gn3_driver     Y {n 20 p 8}
    }
    variable balanced_at {MN1 12 MP1 28 MP3 140}

    # Logic on DVDD, which does not scale with the switch. The latch enables
    # are two to three times the least size, because the drawn wiring slows
    # the least size so much that the MODE change would still be moving when
    # the first pulse of the new mode starts.
    variable logic {
        clock_bar 2 4  enable1 2 8  enable1_bar 3 6
        enable2 3 12  enable2_bar 3 6  enable2_late 1 2
        gate 4 4  gate_bar 2 4  pull_down 6 4  pull_up_bar 4 4  pull_up 4 8  pull_up_late 1 2
        z_phase 4 3
    }
    variable latch {tn 1 tp 1 in 1 ip 2 fna 1 fnb 1 fpa 1 fpb 1}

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

# Devices of the drive path that make each edge of a switch gate, by gate and
# type. A knob of the same name scales them, so the refinement can move one
# edge of one chain without the other.
namespace eval craftdrive::size {
    variable edge_roles {
        down_on  {down_select p down_mid n down_last p}
        down_off {down_select n down_mid p down_last n}
        up_on    {up_select n up_mid p up_last n}
        up_off   {up_select p up_mid n up_last p}
        vdd_on   {y_select n y_last p gp3_down n}
        vdd_off  {z_select p z_mid n z_last p gp3_up n}
    }
    variable order_gates {pull_down pull_up_bar pull_up pull_up_late}

    # The MODE path from the second latch to the select gates and the well
    # switch, which must settle within a low phase
    variable mode_gates {shift_m_in shift_m mode_b mode_m well_h well_v}
    variable scale_knobs {down_on down_off up_on up_off vdd_on vdd_off order mode}
}

# Switch and drive path of one set of knobs: MN1, MP1 and MP3 in um and
# the scales of the edge roles and of the non-overlap gates
proc craftdrive::size::design {knobs {chains {}}} {
    variable wiring_factor
    variable balanced
    variable balanced_at
    variable logic
    variable latch
    variable well_ratio
    variable edge_roles
    variable order_gates
    variable mode_gates
    variable scale_knobs
    variable mn3_ratio
    foreach name [concat {MN1 MP1 MP3} $scale_knobs] {
        if {![dict exists $knobs $name]} {
            error "sizing knobs have no $name"
        }
        set value [dict get $knobs $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing knob $name is \"$value\", not a positive number"
        }
    }
    set mn1 [dict get $knobs MN1]
    set mp1 [dict get $knobs MP1]
    set mp3 [dict get $knobs MP3]
    set mn3 [expr {$mn3_ratio * $mp3}]

    # Switch
    set switch [dict create]
    set well [expr {$well_ratio * $mp3}]
    foreach {name model width why} [list \
        MN1 nfet_g5v0d10v5 $mn1 "pulls the plate from VDD2 to 10 % within the target at ss" \
        MP1 pfet_g5v0d10v5 $mp1 "charges the plate to 90 % of VDD2 within the target at ss" \
        MN3 nfet_g5v0d10v5 $mn3 "[format %g $mn3_ratio] x MP3, in series with it from VDD" \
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

    # Edge roles on top of the common scale
    set role_scale [dict create]
    dict for {knob members} $edge_roles {
        foreach {gate type} $members {
            dict set role_scale $gate $type [dict get $knobs $knob]
        }
    }
    set order [dict get $knobs order]
    set mode [dict get $knobs mode]

    # Middle and last stages of the MN1 and MP1 chains from their tapers
    set tapered [dict create]
    dict for {chain stages} $chains {
        foreach stage {mid last} widths [lrange $stages 1 2] {
            dict set tapered ${chain}_$stage $widths
        }
    }

    set drive [dict create]
    foreach {name path size} $balanced {
        if {[dict exists $tapered $name]} {
            set size [dict get $tapered $name]
            set path -
        }
        dict for {type width} $size {
            set factor [dict get $scale $path]
            if {[dict exists $role_scale $name $type]} {
                set factor [expr {$factor * [dict get $role_scale $name $type]}]
            }
            if {$name in $mode_gates} {
                set factor [expr {$factor * $mode}]
            }
            dict set drive $name $type [shape [expr {$width * $factor}] mv]
        }
    }
    foreach name {shift_d_in shift_u_in shift_z_in shift_m_in} {
        dict for {type width} [dict get $drive $name] {
            dict set drive $name $type [shape [lindex $width 0] lv]
        }
    }
    foreach {name n p} $logic {
        set factor $wiring_factor
        if {$name in $order_gates} {
            set factor [expr {$factor * $order}]
        }
        dict set drive $name [dict create n [shape [expr {$n * $factor}] lv] p [shape [expr {$p * $factor}] lv]]
    }
    foreach name {latch1_en latch1_mode latch2_en latch2_mode} {
        dict for {role width} $latch {
            dict set drive $name $role [shape [expr {$width * $wiring_factor}] lv]
        }
    }

    # A first latch drives the second one's storage node while both settle,
    # so its output is twice as wide
    foreach name {latch1_en latch1_mode} {
        foreach role {in ip} {
            dict set drive $name $role [shape [expr {2 * [dict get $latch $role] * $wiring_factor}] lv]
        }
    }

    # MODE2 drives the mode shifter, so its latch has a stronger output, and
    # its input gate follows the output's size so that the store node keeps
    # its pace
    foreach role {in ip} {
        dict set drive latch2_mode $role [shape [expr {3 * [dict get $latch $role] * $wiring_factor * $mode}] lv]
    }
    foreach role {tn tp} {
        dict set drive latch2_mode $role [shape [expr {3 * [dict get $latch $role] * $wiring_factor * $mode}] lv]
    }
    return [dict create switch $switch drive $drive scale $scale knobs $knobs]
}

# Knob ranges of the refinement: a multiplicative step, and bounds
namespace eval craftdrive::size {
    variable knob_ranges {
        MN1      {step 1.2 low 6 high 60}
        MP1      {step 1.2 low 15 high 120}
        MP3      {step 1.2 low 50 high 400}
        down_off {step 1.4 low 0.2 high 4}
        down_on  {step 1.4 low 0.2 high 4}
        up_on    {step 1.4 low 0.2 high 4}
        up_off   {step 1.4 low 0.2 high 4}
        vdd_on   {step 1.4 low 0.2 high 4}
        vdd_off  {step 1.4 low 0.2 high 4}
        order    {step 1.4 low 0.3 high 4}
        mode     {step 1.4 low 0.5 high 6}
    }
    variable max_runs 600

    # Share of the edge limit, over the largest extraction margin of the
    # edge rows, that the switch alone is sized for: the rest is the drive's
    variable edge_share 0.85
    variable edge_rows {
        MN1 {unit_fall_vdd unit_fall_vdd2}
        MP1 {unit_rise_vdd2}
        MP3 {unit_rise_vdd}
    }

    # MN3 follows MP3. Drawn three times wider it lifts the pair's current
    # by only 1.24 at ss and raises the charge into VDD at the change back to
    # VDD mode from 360 to 544 fC (review row R6-5).
    variable mn3_ratio 1.0

    # Three stages are drawn whatever the chain's delay, which the record
    # gives with the taper, so the budget only keeps the count's check away
    variable chain_budget 1000
    variable corner_order {ss tt ff}
    variable run_count 0
}

# Sweeps and first cut: the tables, the switch, the two chains, the
# non-overlap delay and the MODE offset, each with its reasons
proc craftdrive::size::cut_from_tables {request tables margins} {
    variable edge_share
    variable edge_rows
    variable mn3_ratio
    set wiring [dict get $margins wiring]
    set per_um [expr {[dict get $wiring plate] / [dict get $wiring plate_width]}]

    # Each device alone gets a share of the edge that its rows leave after
    # extraction
    set limiting [lindex [dict get $request corners] 0]
    if {"ss" in [dict get $request corners]} {
        set limiting ss
    }
    set targets [dict create]
    foreach {device device_rows} $edge_rows {
        set ratio 1.0
        foreach row $device_rows {
            set ratio [expr {max($ratio, [dict get $margins margins $limiting $row max])}]
        }
        dict set targets $device [expr {round($edge_share * $craftdrive::firstcut::edge_limit / $ratio * 10) / 10.0}]
    }
    set switch [craftdrive::firstcut::switch_widths $request $tables \
        [list targets $targets plate_wiring 0 wiring_per_um [format %.4f $per_um] mn3_ratio $mn3_ratio]]
    set knobs [dict create]
    foreach name {MN1 MP1 MP3} {
        dict set knobs $name [dict get $switch $name w]
    }
    set chains [chains $request $tables $wiring $knobs]
    set nonoverlap [craftdrive::firstcut::nonoverlap $request $tables]
    set offset [craftdrive::firstcut::mode_offset $request $tables $switch]
    foreach knob $craftdrive::size::scale_knobs {
        dict set knobs $knob 1.0
    }
    return [dict create switch $switch chains $chains nonoverlap $nonoverlap \
        offset $offset knobs $knobs targets $targets plate_per_um $per_um tables $tables wiring $wiring]
}

# Driver chains of the MN1 and MP1 gates for the widths of a design: the
# gate's charge at ss over VDD2 and the gate net's wiring of the named run
proc craftdrive::size::chains {request tables wiring knobs} {
    variable chain_budget
    set vdd2 [dict get $request vdd2]
    set ss [craftdrive::oppoint::table $tables ss]
    set chains [dict create]
    foreach {chain device charge net} {down MN1 n5_qg gn1 up MP1 p5_qg gp1} {
        set gate [expr {[dict get $ss $charge] / $vdd2 * [dict get $knobs $device]}]
        set wire [expr {[dict exists $wiring $net] ? [dict get $wiring $net] : 0.0}]
        set result [craftdrive::firstcut::chain $request $tables [expr {$gate + $wire}] \
            [list counts 3 budget $chain_budget name "$device gate chain"]]
        dict set result load_fF [expr {$gate + $wire}]
        dict set chains $chain $result
    }
    return $chains
}

# Record text of one design: the switch and drive of the knobs, with the
# first cut's reasons and, after a refinement, the predicted figures
proc craftdrive::size::design_text {request_path request first knobs {predicted {}} {how {}}} {
    set chain_widths [dict create]
    set chains [chains $request [dict get $first tables] [dict get $first wiring] $knobs]
    dict set first chains $chains
    dict for {chain result} $chains {
        dict set chain_widths $chain [dict get $result widths]
    }
    set cut [design $knobs $chain_widths]
    dict for {name why} [switch_reasons $first $knobs] {
        dict set cut switch $name why $why
    }
    return [record_text $request_path $request $cut $first $knobs $predicted $how]
}

# Why of each switch width: the first cut's, and the refinement's move from it
proc craftdrive::size::switch_reasons {first knobs} {
    set reasons [dict create]
    foreach name {MN1 MP1 MP3} {
        set why [string map {\" '} [dict get $first switch $name why]]
        set start [dict get $first knobs $name]
        set drawn [dict get $knobs $name]
        if {abs($drawn - $start) > 0.005} {
            append why [format "; refined from %.2f to %.2f um" $start $drawn]
        }
        dict set reasons $name $why
    }
    return $reasons
}

proc craftdrive::size::record_text {request_path request cut first knobs predicted how} {
    set cell [dict get $request cell]
    set load [dict get $request load_fF]
    set caps {scpa_cap_100f {side 6.9} scpa_cap_50f {side 4.9} scpa_cap_25f {side 3.45}}
    set load_cell [dict get {100 scpa_cap_100f 50 scpa_cap_50f 25 scpa_cap_25f} [expr {round($load)}]]

    set lines [list "# Sizing record of $cell, generated by craftdrive size from $request_path. Do not edit." \
        "# $how" \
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
    lappend lines {*}[drive_lines [dict get $cut drive]]
    lappend lines "\}"

    # Chains, timing and knobs
    lappend lines "" "# Driver chains of the MN1 and MP1 gates: stage count and taper" "chains \{"
    dict for {chain result} [dict get $first chains] {
        lappend lines [format "    %-4s \{stages %d taper %.3f load_fF %.1f" $chain [dict get $result stages] \
            [dict get $result taper] [dict get $result load_fF]]
        lappend lines "        why [list [join [split [dict get $result why] \n] {; }]]\}"
    }
    lappend lines "\}" "" "timing \{"
    set nonoverlap [dict get $first nonoverlap]
    lappend lines [format "    nonoverlap_delay \{tt %.1f ss %.1f ff %.1f" \
        [dict get $nonoverlap tt] [dict get $nonoverlap ss] [dict get $nonoverlap ff]]
    lappend lines "        why [list [join [split [dict get $nonoverlap why] \n] {; }]]\}"
    set offset [dict get $first offset]
    lappend lines [format "    mode_offset \{draw %.1f tt %.1f ss %.1f ff %.1f" [dict get $offset draw] \
        [dict get $offset tt] [dict get $offset ss] [dict get $offset ff]]
    lappend lines "        why [list [join [split [dict get $offset why] \n] {; }]]\}"
    lappend lines "\}" "" "# Knobs: switch widths in um and the scales of each edge's devices" "knobs \{"
    dict for {name value} $knobs {
        lappend lines [format "    %-9s %.2f" $name $value]
    }
    lappend lines "\}"
    if {[dict size $predicted]} {
        lappend lines "" "# Predicted figures after extraction: schematic run times the margin" "predicted \{"
        dict for {corner figures} $predicted {
            set parts {}
            dict for {name value} $figures {
                lappend parts [format "%s %.2f" $name $value]
            }
            lappend lines "    $corner {[join $parts { }]}"
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

# Wiring of a candidate: the plate's per um of switch width on the plate, and
# every other net's by the candidate's total device width over the named
# run's, since the drawn cell grows in length with its devices and its
# channel tracks with it
proc craftdrive::size::scaled_wiring {wiring record first design} {
    set total 0.0
    dict for {name device} [dict get $record switch] {
        set total [expr {$total + [dict get $device w]}]
    }
    foreach device [craftdrive::drive::devices $record] {
        set total [expr {$total + [dict get $device w]}]
    }
    set scale 1.0
    if {[dict exists $wiring cell_width]} {
        set scale [expr {$total / [dict get $wiring cell_width]}]
    }
    set scaled [dict create]
    dict for {net farads} $wiring {
        if {$net in {plate_width cell_width}} continue
        dict set scaled $net [expr {$farads * $scale}]
    }
    dict set scaled plate [expr {[dict get $first plate_per_um] * ([dict get $design MN1] + [dict get $design MP1] + [dict get $design MP3])}]
    return $scaled
}

# Refinement runs: each design's record and the switching bench on its
# schematic netlist at one corner, every run in a folder of its own and the
# runs of a batch in parallel
proc craftdrive::size::evaluate {context items} {
    variable run_count
    dict with context {}
    set runs {}
    set started [clock milliseconds]
    foreach item $items {
        lassign $item design corner
        incr run_count
        set folder [file join $work runs [format %03d $run_count]]
        set record_path [file join $folder [dict get $request cell].tcl]
        craftdrive::util::write_file $record_path [design_text $request_path $request $first $design]
        set record [craftdrive::record::read $record_path]
        set deck [craftdrive::benches::switching $record [craftdrive::benches::source_name $record_path]]
        lappend runs [list [craftdrive::benches::schematic_deck $record_path $deck $corner \
            [scaled_wiring $wiring $record $first $design]] \
            [file join $folder $corner] -multi {gap backflow}]
    }
    set outcomes [craftdrive::spice::run_many $runs $jobs 1]
    set first_run [expr {$run_count - [llength $items] + 1}]
    set results {}
    foreach item $items outcome $outcomes {
        lassign $item design corner
        lassign $outcome status figures
        if {$status ne "ok"} {
            puts [format "run %3d at %s: not measured (%s)" $first_run $corner [lindex [split $figures \n] 0]]
            set figures [dict create failed $figures]
        } else {
            puts [format "run %3d at %s: energy_vdd2 %.2f pJ, rise_vdd2 %.1f ps, gaps %.0f to %.0f ps" \
                $first_run $corner [dict get $figures energy_vdd2] [dict get $figures rise_vdd2] \
                [tcl::mathfunc::min {*}[dict get $figures gap]] [tcl::mathfunc::max {*}[dict get $figures gap]]]
        }
        lappend results $figures
        incr first_run
    }
    puts [format "%d runs in %.1f s" [llength $items] [expr {([clock milliseconds] - $started) / 1000.0}]]
    flush stdout
    return $results
}

# craftdrive size REQUEST [-out RECORD] [-first-cut] [-margins FILE] [-work DIR] [-jobs N] [-runs N]
proc craftdrive::size::run {request_path words} {
    variable knob_ranges
    variable max_runs
    variable corner_order
    variable run_count
    set options [dict create -out "" -margins "" -work build/size -jobs 8 -runs $max_runs -first-cut 0]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$word eq "-first-cut"} {
            dict set options -first-cut 1
        } elseif {[dict exists $options $word]} {
            dict set options $word [lindex $words [incr i]]
        } else {
            error "size: unknown option $word ([join [dict keys $options] {, }])"
        }
    }
    set request [craftdrive::request::read $request_path]
    set cell [dict get $request cell]
    set load [dict get $request load_fF]
    if {$load != 100 && $load != 50 && $load != 25} {
        error "$request_path: no capacitor cell for a load of $load fF (100, 50 or 25)"
    }
    set source [craftdrive::benches::source_name $request_path]
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join sizing $cell.tcl]
    }
    set work [dict get $options -work]
    file delete -force [file join $work runs]

    # Margins and wiring of the named sign-off run
    set margins_path [dict get $options -margins]
    if {$margins_path eq ""} {
        set margins_path [file join sizing $cell.margins]
    }
    # A cell without switching rows of its own yet (the half and quarter
    # cells) takes its first cut with the unit cell's rows and margins
    set limits [file join $craftdrive::root signoff scpa_cells.limits.toml]
    if {[catch {craftdrive::refine::rows $limits $cell} rows]} {
        if {![dict get $options -first-cut]} {
            error $rows
        }
        set rows [craftdrive::refine::rows $limits scpa_unit]
    }
    set margins [craftdrive::margins::read $margins_path $rows]
    foreach key {plate plate_width} {
        if {![dict exists $margins wiring $key]} {
            error "$margins_path: no [expr {$key eq "plate" ? "wiring of plate" : "plate_width"}] line"
        }
    }

    # Sweeps and first cut
    set tables [craftdrive::oppoint::run $request_path -out [file join $work oppoint] -jobs [dict get $options -jobs]]
    set first [cut_from_tables $request $tables $margins]
    if {[dict get $options -first-cut]} {
        craftdrive::util::write_file $out [design_text $source $request $first [dict get $first knobs] {} \
            "First cut from the operating-point sweeps, not refined."]
        return $out
    }

    set run_count 0
    set context [dict create work $work request_path $source request $request first $first \
        jobs [dict get $options -jobs] wiring [dict get $margins wiring]]
    set corners [lmap corner $corner_order {
        if {$corner ni [dict get $request corners]} continue
        set corner
    }]
    set result [craftdrive::refine::search [dict get $first knobs] $knob_ranges \
        [list craftdrive::size::evaluate $context] $corners [dict get $options -runs] $rows [dict get $margins margins]]
    set log [file rootname $out].runs
    craftdrive::util::write_file $log [craftdrive::refine::log_text $result]

    # The best design is written even when it misses, so that it can be
    # drawn and extracted for the next margins, and the command then fails
    # naming every row it misses
    set runs [llength [dict get $result runs]]
    set how "First cut from the operating-point sweeps, refined in $runs schematic runs (each in [file tail $log]) with the wiring and margins of [file tail $margins_path]."
    if {![dict get $result meets]} {
        set missed [lsort -unique [lmap miss [dict get $result missed] {lindex $miss 0}]]
        append how " The best design misses [join $missed {, }] in its prediction."
    }
    craftdrive::util::write_file $out [design_text $source $request $first [dict get $result best] \
        [dict get $result predicted] $how]
    craftdrive::refine::require $result
    return $out
}

# A record's text with its drive block written again whole
proc craftdrive::size::with_drive {text drive path} {
    if {![regexp -indices {\ndrive \{\n.*?\n\}\n} $text block]} {
        error "$path: cannot find the drive block"
    }
    lassign $block first last
    return [string replace $text $first $last "\ndrive \{\n[join [drive_lines $drive] \n]\n\}\n"]
}

# Lines of a record's drive block, one gate a line
proc craftdrive::size::drive_lines {drive} {
    set lines {}
    dict for {name size} $drive {
        set parts {}
        dict for {role shape} $size {
            lappend parts "$role {$shape}"
        }
        lappend lines [format "    %-15s {%s}" $name [join $parts " "]]
    }
    return $lines
}

# Finger counts of a record set again from the largest fingers above, every
# width kept to the 10 nm finger grid. The record's sizing stands as it was.
proc craftdrive::size::refinger {path out} {
    variable finger
    set record [craftdrive::util::read_pairs $path]
    foreach key {switch drive} {
        if {![dict exists $record $key]} {
            error "$path: sizing record has no $key"
        }
    }
    set text [craftdrive::util::read_file $path]

    # Switch devices, in their own lines
    dict for {name device} [dict get $record switch] {
        lassign [shape [dict get $device w] switch] width fingers
        set pattern "(\n    $name \\x7bmodel \\S+ w )\\S+( l \\S+ fingers )\\d+"
        if {![regsub $pattern $text "\\1$width\\2$fingers" text]} {
            error "$path: cannot find the line of switch device $name"
        }
    }

    # Drive path block, written again whole
    set classes [dict create]
    foreach gate [craftdrive::drive::gate_list] {
        dict set classes [dict get $gate name] \
            [lindex [dict get $craftdrive::drive::kinds [dict get $gate kind]] 0]
    }
    set drive [dict create]
    dict for {name size} [dict get $record drive] {
        if {![dict exists $classes $name]} {
            error "$path: drive size for $name, which is no gate of the drive path"
        }
        dict for {role shape} $size {
            dict set drive $name $role [shape [lindex $shape 0] [dict get $classes $name]]
        }
    }
    set text [with_drive $text $drive $path]

    # Header line that says so
    set note [format "# Finger counts set again by craftdrive fingers, largest fingers %s um." \
        [join [lmap {class size} $finger {format "%s %.1f" $class $size}] ", "]]
    set lines [split $text \n]
    if {[string match "# Finger counts set again*" [lindex $lines 2]]} {
        lset lines 2 $note
    } else {
        set lines [linsert $lines 2 $note]
    }
    craftdrive::util::write_file $out [join $lines \n]
    return "$out: finger counts set for [dict size [dict get $record switch]] switch devices and [dict size [dict get $record drive]] drive gates"
}

# Sets each named gate again from the rules above at the record's knobs,
# drops the sizes of gates that the drive path no longer has, and keeps every
# other size of the record. The tapered stages need the sweeps, so they are
# refused.
proc craftdrive::size::resize {path gates out} {
    set record [craftdrive::util::read_pairs $path]
    foreach key {drive knobs} {
        if {![dict exists $record $key]} {
            error "$path: sizing record has no $key"
        }
    }
    if {![llength $gates]} {
        error "resize: name at least one gate"
    }
    set present [lmap gate [craftdrive::drive::gate_list] {dict get $gate name}]
    foreach gate $gates {
        if {$gate ni $present} {
            error "resize: $gate is no gate of the drive path"
        }
        if {$gate in {down_mid down_last up_mid up_last}} {
            error "resize: $gate is a stage of a tapered chain, so its size comes from the sweeps"
        }
    }
    set designed [dict get [design [dict get $record knobs]] drive]
    set drive [dict create]
    dict for {name size} [dict get $record drive] {
        if {$name ni $present} continue
        dict set drive $name [expr {$name in $gates ? [dict get $designed $name] : $size}]
    }
    foreach gate $gates {
        if {![dict exists $drive $gate]} {
            dict set drive $gate [dict get $designed $gate]
        }
    }

    set text [with_drive [craftdrive::util::read_file $path] $drive $path]

    # The header names every gate set again since the record was sized
    set lines [split $text \n]
    set at [lsearch -glob $lines "# Sizes of * set again by craftdrive resize*"]
    set named $gates
    if {$at >= 0 && [regexp {^# Sizes of (.*) set again by} [lindex $lines $at] -> earlier]} {
        foreach gate [split $earlier ,] {
            set gate [string trim $gate]
            if {$gate ni $named && [dict exists $drive $gate]} {
                lappend named $gate
            }
        }
    }
    set named [lsort $named]
    set note "# Sizes of [join $named {, }] set again by craftdrive resize from the rules of craftdrive size."
    if {$at >= 0} {
        lset lines $at $note
    } else {
        set after [lsearch -glob $lines "# Finger counts set again*"]
        set lines [linsert $lines [expr {$after >= 0 ? $after + 1 : 2}] $note]
    }
    craftdrive::util::write_file $out [join $lines \n]
    return "$out: sizes set for [llength $gates] gates"
}
