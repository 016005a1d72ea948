namespace eval craftdrive::oppoint {
    # Every name begins with its device class
    variable figures {
        n5_id_fall2   {uA/um "switch nfet_g5v0d10v5 at vgs = vdd2, mean current as the drain falls from 90 to 10 % of vdd2"}
        n5_id_fall1   {uA/um "switch nfet_g5v0d10v5 at vgs = vdd2, mean current as the drain falls from 90 to 10 % of vdd"}
        n5_id_drive   {uA/um "driver nfet_g5v0d10v5 at vgs = vdd2, mean current as vds falls from vdd2 to vdd2/2"}
        n5_id_mid     {uA/um "driver nfet_g5v0d10v5 current at vgs = vdd2 and vds = vdd2/2"}
        n5_qg         {fC/um "switch nfet_g5v0d10v5 gate charge, gate 0 to vdd2 while the drain falls from vdd2 to 0"}
        n5_qg_static  {fC/um "switch nfet_g5v0d10v5 gate charge, gate 0 to vdd2 with the drain at 0"}
        n5_cj         {fF/um "off switch nfet_g5v0d10v5 drain capacitance over a 0 to vdd2 swing"}
        p5_id_rise2   {uA/um "switch pfet_g5v0d10v5 from vdd2 at vgs = -vdd2, mean current as the drain rises from 10 to 90 % of vdd2"}
        p5_id_low     {uA/um "switch pfet_g5v0d10v5 from vdd at vgs = -vdd, mean current as the drain rises from 10 to 90 % of vdd"}
        p5_id_drive   {uA/um "driver pfet_g5v0d10v5 at vgs = -vdd2, mean current as |vds| falls from vdd2 to vdd2/2"}
        p5_qg         {fC/um "switch pfet_g5v0d10v5 gate charge, gate vdd2 to 0 while the drain rises from 0 to vdd2"}
        p5_qg_static  {fC/um "switch pfet_g5v0d10v5 gate charge, gate vdd2 to 0 with the drain at vdd2"}
        p5_qg_low     {fC/um "switch pfet_g5v0d10v5 from vdd, gate vdd to 0 while the drain rises from 0 to vdd"}
        p5_cj         {fF/um "off switch pfet_g5v0d10v5 drain capacitance over a vdd2 to 0 swing"}
        pair_id_rise1 {uA/um "MN3 and MP3 in series from vdd, mean current as the plate rises from 10 to 90 % of vdd"}
        n18_id_drive  {uA/um "logic nfet_01v8 at vgs = vdd, mean current as vds falls from vdd to vdd/2"}
        n18_qg        {fC/um "logic nfet_01v8 gate charge, gate 0 to vdd with the drain at 0"}
        p18_id_drive  {uA/um "logic pfet_01v8 at vgs = -vdd, mean current as |vds| falls from vdd to vdd/2"}
        p18_qg        {fC/um "logic pfet_01v8 gate charge, gate vdd to 0 with the drain at vdd"}
        mim_load      {fF "load capacitor cap_mim_m3_1 of the request, charged over 0 to vdd2"}
    }

    # Every test device is 10 um wide, in the fingers the cell draws
    variable width 10
    variable shapes {
        switch {l 0.5 fingers 1}
        driver {l 0.5 fingers 2}
        logic  {l 0.15 fingers 3}
    }

    # Side in um of the MIM capacitor cell of each load, as the sizing record draws it
    variable sides {100 6.9 50 4.9 25 3.45}

    variable ramp 100p
    variable stop 500p

    # Each corner runs in a child tclsh of its own, so that the corners run
    # in parallel while every ngspice keeps to one thread
    variable child {
        lappend auto_path @root@
        package require craftdrive
        set folder @folder@
        if {[catch {craftdrive::spice::run [craftdrive::util::read_file [file join $folder run.sp]] $folder} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    variable output
    variable finished {}
}

proc craftdrive::oppoint::classes {} {
    variable figures
    set classes [dict create]
    foreach name [dict keys $figures] {
        dict set classes $name [lindex [split $name _] 0]
    }
    return $classes
}

# One test device of 10 um
proc craftdrive::oppoint::fet {name model shape terminals} {
    variable width
    variable shapes
    set options [dict merge [dict get $shapes $shape] [dict create model $model w $width]]
    return [craftdrive::netlist::device $name $options $terminals]
}

proc craftdrive::oppoint::circuits {side} {
    variable ramp
    set n5 nfet_g5v0d10v5
    set p5 pfet_g5v0d10v5
    set lines {}

    # The DC circuits share one sweep from 0 to 1, scaled to each drain by an E source
    lappend lines "vsweep sweep 0 0" ""

    lappend lines "* switch nfet from vdd2 and from vdd" \
        "vfall_g fall_g 0 {vdd2}" \
        "efall2 fall2_d 0 sweep 0 {vdd2}" \
        [fet fall2 $n5 switch {fall2_d fall_g 0 0}] \
        "efall1 fall1_d 0 sweep 0 {vdd}" \
        [fet fall1 $n5 switch {fall1_d fall_g 0 0}] ""

    lappend lines "* switch pfet from vdd2" \
        "vrise2_s rise2_s 0 {vdd2}" \
        "erise2 rise2_d 0 sweep 0 {vdd2}" \
        [fet rise2 $p5 switch {rise2_d 0 rise2_s rise2_s}] ""

    lappend lines "* isolation pair MN3 and MP3 of the vdd path" \
        "vpair_vdd pair_vdd 0 {vdd}" \
        "vpair_g pair_g 0 {vdd2}" \
        "epair pair_plate 0 sweep 0 {vdd}" \
        [fet pair_n $n5 switch {pair_vdd pair_g pair_x 0}] \
        [fet pair_p $p5 switch {pair_plate 0 pair_x pair_vdd}] ""

    lappend lines "* MP3 alone with its own gate swing" \
        "vlow_s low_s 0 {vdd}" \
        "elow low_d 0 sweep 0 {vdd}" \
        [fet low $p5 switch {low_d 0 low_s low_s}] ""

    lappend lines "* drivers" \
        "vdrive_n_g drive_n_g 0 {vdd2}" \
        "edrive_n drive_n_d 0 sweep 0 {vdd2}" \
        [fet drive_n $n5 driver {drive_n_d drive_n_g 0 0}] \
        "vdrive_p_s drive_p_s 0 {vdd2}" \
        "edrive_p drive_p_d 0 sweep 0 {vdd2}" \
        [fet drive_p $p5 driver {drive_p_d 0 drive_p_s drive_p_s}] ""

    lappend lines "* logic" \
        "vlogic_n_g logic_n_g 0 {vdd}" \
        "elogic_n logic_n_d 0 sweep 0 {vdd}" \
        [fet logic_n nfet_01v8 logic {logic_n_d logic_n_g 0 0}] \
        "vlogic_p_s logic_p_s 0 {vdd}" \
        "elogic_p logic_p_d 0 sweep 0 {vdd}" \
        [fet logic_p pfet_01v8 logic {logic_p_d 0 logic_p_s logic_p_s}] ""

    # Every transient ramp starts at 0 and lasts the ramp time
    lappend lines "* switch nfet gate charge, against a falling drain and with the drain at 0" \
        "vqn_g qn_g 0 pwl(0 0 $ramp {vdd2})" \
        "vqn_d qn_d 0 pwl(0 {vdd2} $ramp 0)" \
        [fet qn $n5 switch {qn_d qn_g 0 0}] \
        "vqn_static_g qn_static_g 0 pwl(0 0 $ramp {vdd2})" \
        [fet qn_static $n5 switch {0 qn_static_g 0 0}] ""

    lappend lines "* switch pfet gate charge, against a rising drain and with the drain at vdd2" \
        "vqp_s qp_s 0 {vdd2}" \
        "vqp_g qp_g 0 pwl(0 {vdd2} $ramp 0)" \
        "vqp_d qp_d 0 pwl(0 0 $ramp {vdd2})" \
        [fet qp $p5 switch {qp_d qp_g qp_s qp_s}] \
        "vqp_static_g qp_static_g 0 pwl(0 {vdd2} $ramp 0)" \
        [fet qp_static $p5 switch {qp_s qp_static_g qp_s qp_s}] ""

    lappend lines "* MP3 gate charge with its own swing" \
        "vqlow_s qlow_s 0 {vdd}" \
        "vqlow_g qlow_g 0 pwl(0 {vdd} $ramp 0)" \
        "vqlow_d qlow_d 0 pwl(0 0 $ramp {vdd})" \
        [fet qlow $p5 switch {qlow_d qlow_g qlow_s qlow_s}] ""

    lappend lines "* logic gate charge" \
        "vqlogic_n_g qlogic_n_g 0 pwl(0 0 $ramp {vdd})" \
        [fet qlogic_n nfet_01v8 logic {0 qlogic_n_g 0 0}] \
        "vqlogic_p_s qlogic_p_s 0 {vdd}" \
        "vqlogic_p_g qlogic_p_g 0 pwl(0 {vdd} $ramp 0)" \
        [fet qlogic_p pfet_01v8 logic {qlogic_p_s qlogic_p_g qlogic_p_s qlogic_p_s}] ""

    lappend lines "* drain junctions of off switch devices" \
        "vjn_d jn_d 0 pwl(0 0 $ramp {vdd2})" \
        [fet jn $n5 switch {jn_d 0 0 0}] \
        "vjp_s jp_s 0 {vdd2}" \
        "vjp_d jp_d 0 pwl(0 {vdd2} $ramp 0)" \
        [fet jp $p5 switch {jp_d jp_s jp_s jp_s}] ""

    lappend lines "* load capacitor, charged from its bottom plate" \
        "vmim mim_bottom 0 pwl(0 0 $ramp {vdd2})" \
        "xmim 0 mim_bottom sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" ""
    return $lines
}

proc craftdrive::oppoint::measures {} {
    variable width
    variable stop
    set current [format %g [expr {1e6 / $width}]]
    set charge [format %g [expr {1e15 / $width}]]

    # Drain currents
    set lines [list "dc vsweep 0 1 0.005"]
    foreach {name source sign from to} {
        n5_id_fall2   efall2   - 0.1 0.9
        n5_id_fall1   efall1   - 0.1 0.9
        p5_id_rise2   erise2   + 0.1 0.9
        pair_id_rise1 epair    + 0.1 0.9
        p5_id_low     elow     + 0.1 0.9
        n5_id_drive   edrive_n - 0.5 1
        p5_id_drive   edrive_p + 0   0.5
        n18_id_drive  elogic_n - 0.5 1
        p18_id_drive  elogic_p + 0   0.5
    } {
        lappend lines {*}[figure $name dc "avg i($source) from=$from to=$to" $sign $current]
    }
    lappend lines {*}[figure n5_id_mid dc "find i(edrive_n) at=0.5" - $current]

    # Gate charges
    lappend lines "" "tran 1p $stop 0 1p"
    foreach {name source sign} {
        n5_qg        vqn_g        -
        n5_qg_static vqn_static_g -
        p5_qg        vqp_g        +
        p5_qg_static vqp_static_g +
        p5_qg_low    vqlow_g      +
        n18_qg       vqlogic_n_g  -
        p18_qg       vqlogic_p_g  +
    } {
        lappend lines {*}[figure $name tran "integ i($source) from=0 to=$stop" $sign $charge]
    }

    # Capacitances
    foreach {name source sign} {n5_cj vjn_d - p5_cj vjp_d +} {
        lappend lines {*}[figure $name tran "integ i($source) from=0 to=$stop" $sign $charge/vdd2_level]
    }
    lappend lines {*}[figure mim_load tran "integ i(vmim) from=0 to=$stop" - 1e15/vdd2_level]
    return $lines
}

# A figure from one meas, scaled to its unit. ngspice counts a source's
# current from its positive node through the source, so a source that feeds
# a device reads negative and takes the sign -.
proc craftdrive::oppoint::figure {name analysis measure sign scale} {
    set value ${name}_raw*$scale
    if {$sign eq "-"} {
        set value -$value
    }
    return [list "meas $analysis ${name}_raw $measure" "let $name = $value" "echo \"$name = \$&$name\""]
}

# One corner's deck, at the request's supplies
proc craftdrive::oppoint::deck {request corner} {
    variable sides
    set load [dict get $request load_fF]
    if {![dict exists $sides [expr {round($load)}]] || $load != round($load)} {
        error "no capacitor cell for a load of $load fF ([join [dict keys $sides] {, }])"
    }
    set side [dict get $sides [expr {round($load)}]]
    dict set corner vdd [dict get $request vdd]
    dict set corner vdd2 [dict get $request vdd2]

    set lines [list "[dict get $request cell] device operating points at [dict get $corner name]"]
    lappend lines [string trimright [craftdrive::spice::corner_header [dict get $request kit] $corner]]

    # .csparam gives the control block vdd2 as a vector
    lappend lines ".csparam vdd2_level={vdd2}" ".options klu method=gear" ""
    lappend lines {*}[circuits $side]
    lappend lines ".control" {*}[measures] ".endc" ".end"
    return [join $lines \n]\n
}

# Figures printed by one deck. Every figure must be there and positive, and
# when a whole device class is missing, the error names the class.
proc craftdrive::oppoint::read {text source} {
    variable figures
    set names [dict keys $figures]
    if {[catch {craftdrive::spice::parse $text -expect $names} printed]} {
        if {![catch {craftdrive::spice::parse $text} partial]} {
            set seen [dict create]
            dict for {name class} [classes] {
                dict lappend seen $class [dict exists $partial $name]
            }
            dict for {class flags} $seen {
                if {1 ni $flags} {
                    error "$source: no figures of device class $class"
                }
            }
        }
        error "$source: $printed"
    }

    set result [dict create]
    foreach name $names {
        set value [dict get $printed $name]
        if {$value <= 0} {
            error "$source: figure $name is $value, but it must be positive"
        }
        dict set result $name $value
    }
    return $result
}

proc craftdrive::oppoint::read_log {path} {
    if {![file readable $path]} {
        error "$path: ngspice left no log"
    }
    return [read [craftdrive::util::read_file $path] $path]
}

proc craftdrive::oppoint::table {tables corner} {
    if {![dict exists $tables $corner]} {
        error "no operating-point figures for corner $corner (corners: [join [dict keys $tables] {, }])"
    }
    return [dict get $tables $corner]
}

proc craftdrive::oppoint::text {tables} {
    variable figures
    set corners [dict keys $tables]
    set lines [list [format "%-14s %-6s" figure unit][join [lmap corner $corners {format %10s $corner}] ""]]
    dict for {name about} $figures {
        set row [format "%-14s %-6s" $name [lindex $about 0]]
        foreach corner $corners {
            append row [format %10.3f [dict get [table $tables $corner] $name]]
        }
        lappend lines $row
    }
    return [join $lines \n]\n
}

proc craftdrive::oppoint::start {folder} {
    variable child
    variable output
    set script [string map [list @root@ [list $craftdrive::root] @folder@ [list $folder]] $child]
    set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
    chan configure $channel -blocking 0
    set output($channel) ""
    chan event $channel readable [list [namespace current]::collect $channel]
    return $channel
}

proc craftdrive::oppoint::collect {channel} {
    variable output
    variable finished
    append output($channel) [::read $channel]
    if {[chan eof $channel]} {
        chan event $channel readable {}
        lappend finished $channel
    }
}

# Output of a finished child, or an error with it
proc craftdrive::oppoint::finish {channel} {
    variable output
    set text [string trim $output($channel)]
    unset output($channel)
    chan configure $channel -blocking 1
    if {[catch {close $channel} message]} {
        if {$text eq ""} {
            set text $message
        }
        error $text
    }
    return $text
}

proc craftdrive::oppoint::run {request_path args} {
    variable finished
    set options [craftdrive::spice::take_options $args {-out -jobs}]
    foreach {name default} {-out build/size/oppoint -jobs 8} {
        if {[dict get $options $name] eq ""} {
            dict set options $name $default
        }
    }
    set jobs [dict get $options -jobs]
    if {![string is digit -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of at least 1, got \"$jobs\""
    }
    set out [file normalize [dict get $options -out]]

    set request [craftdrive::request::read $request_path]
    set limits [file join $craftdrive::root signoff scpa_cells.limits.toml]
    set corners [craftdrive::spice::corners $limits]
    foreach corner [dict get $request corners] {
        if {![dict exists $corners $corner]} {
            error "$request_path: corner $corner is not in $limits (corners: [join [dict keys $corners] {, }])"
        }
    }
    foreach corner [dict get $request corners] {
        if {[catch {deck $request [dict get $corners $corner]} text]} {
            error "$request_path: $text"
        }
        file delete [file join $out $corner run.log]
        craftdrive::util::write_file [file join $out $corner run.sp] $text
    }

    # Running children finish after a failure, but no new one starts
    set waiting [dict get $request corners]
    set running [dict create]
    set tables [dict create]
    set failures {}
    while {[llength $waiting] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $waiting] && ![llength $failures]} {
            set waiting [lassign $waiting corner]
            set channel [start [file join $out $corner]]
            dict set running $channel [list $corner [clock milliseconds]]
        }
        if {![dict size $running]} break

        set finished {}
        vwait [namespace current]::finished
        foreach channel $finished {
            lassign [dict get $running $channel] corner began
            dict unset running $channel
            set log [file join $out $corner run.log]
            if {[catch {finish $channel} message] || [catch {read_log $log} message]} {
                lappend failures "corner $corner: $message"
                continue
            }
            dict set tables $corner $message
            puts [format "oppoint %s: %d figures in %.1f s" $corner [dict size $message] \
                [expr {([clock milliseconds] - $began) / 1000.0}]]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    set result [dict create]
    foreach corner [dict get $request corners] {
        dict set result $corner [table $tables $corner]
    }
    return $result
}
