# Layout of scpa_unit. The drive path sits in two bands, the logic below and
# the drivers above, each an NMOS row under a routing channel and a mirrored
# PMOS row over it. The switch sits at the right under the driver channel, and
# a column left of the bands carries the supply spines, the trunks between the
# two channels and the input ports. Planning is plain Tcl; drawing needs Magic.
namespace eval craftdrive::layout {
    variable track_pitch 0.8
    variable track_width 0.44
    variable stub_width 0.34
    variable track_gap 0.5
    variable stub_gap 0.2
    variable column_pitch 1.0
    variable trunk_width 0.5
    variable band_gap 2.5

    # Gate order in each band, left to right. The non-overlap generator sits
    # under the shifters, and the last stages sit next to the switch.
    variable band_order {
        logic {
            gate gate_bar pull_down pull_up_bar pull_up pull_up_late shift_d_in shift_u_in
            z_phase shift_z_in mode_bar shift_m_in clock_bar
            enable2 enable2_bar enable2_late enable1 enable1_bar enable1_late
            latch2_en latch2_mode latch1_en latch1_mode
        }
        drivers {
            shift_d down_select z_dummy down_mid shift_u up_select y_select up_mid
            shift_z z_select z_mid shift_m mode_b mode_m mode_delay1 mode_delay
            mode_b_delay1 mode_b_delay well_h well_v down_last up_last y_last
            gp3_down z_last gp3_up gp3_hold mode_gn3 gn3_driver
        }
    }
}

# Extent of a device about its origin, and the x ranges of its stubs
proc craftdrive::layout::device_frame {device} {
    set l [dict get $device l]
    set fingers [dict get $device fingers]
    set pitch [expr {0.29 + $l}]
    set length [expr {$fingers * $l + ($fingers + 1) * 0.29}]
    set bar_right [expr {0.29 + ($fingers - 1) * $pitch + $l + 0.1}]
    set middle [expr {round((0.19 + $bar_right) * 100.0) / 200.0}]
    set stubs [dict create gate [list [expr {$middle - 0.17}] [expr {$middle + 0.17}]] \
        drain [list [expr {$length - 0.03}] [expr {$length + 0.31}]]]
    if {[dict get $device source] ne [dict get $device body]} {
        dict set stubs source {-0.37 -0.03}
    }
    return [dict create length $length span [expr {$length + 0.9}] \
        height [expr {double([dict get $device w]) / $fingers}] stubs $stubs]
}

# Rows of a band. Each gate's NMOS and PMOS devices start near the same x,
# but a device moves right until none of its stubs faces a stub from the
# other row, so that the channel needs no order between tracks. Devices in a
# row have no tap ring of their own; a tap strip runs along the row's rail.
proc craftdrive::layout::plan_rows {devices} {
    variable stub_gap
    set columns {}
    set gate ""
    foreach device $devices {
        if {[dict get $device gate_name] ne $gate} {
            set gate [dict get $device gate_name]
            lappend columns [dict create n {} p {}]
        }
        set column [lindex $columns end]
        dict lappend column [dict get $device type] $device
        lset columns end $column
    }
    set cursor [dict create n 0.0 p 0.0]
    set rows [dict create n {} p {}]
    set taken [dict create n {} p {}]
    foreach column $columns {
        set start [expr {max([dict get $cursor n], [dict get $cursor p])}]
        foreach type {n p} {
            set other [expr {$type eq "n" ? "p" : "n"}]
            set x [expr {max($start, [dict get $cursor $type])}]
            foreach device [dict get $column $type] {
                set frame [device_frame $device]
                for {set tries 0} {$tries < 200} {incr tries} {
                    set move 0.0
                    dict for {terminal range} [dict get $frame stubs] {
                        set a [expr {$x + 0.4 + [lindex $range 0]}]
                        set b [expr {$x + 0.4 + [lindex $range 1]}]
                        foreach stub [dict get $taken $other] {
                            lassign $stub stub_net u1 u2
                            if {$a < $u2 + $stub_gap && $u1 < $b + $stub_gap} {
                                set move [expr {max($move, $u2 + $stub_gap - $a + 0.01)}]
                            }
                        }
                    }
                    if {$move == 0.0} break
                    set x [expr {$x + $move}]
                }
                set x [expr {round($x * 100.0) / 100.0}]
                dict set device origin_x [expr {$x + 0.4}]
                dict set device frame $frame
                dict lappend rows $type $device
                dict for {terminal range} [dict get $frame stubs] {
                    dict lappend taken $type [list [dict get $device $terminal] \
                        [expr {$x + 0.4 + [lindex $range 0]}] [expr {$x + 0.4 + [lindex $range 1]}]]
                }
                set x [expr {$x + [dict get $frame span]}]
            }
            if {[llength [dict get $column $type]]} {
                dict set cursor $type $x
            }
        }
    }
    return $rows
}

# Pins that the rows of a band give its channel
proc craftdrive::layout::row_pins {rows} {
    set pins {}
    foreach {type side} {n bottom p top} {
        foreach device [dict get $rows $type] {
            set x [dict get $device origin_x]
            dict for {terminal range} [dict get $device frame stubs] {
                lassign $range a b
                lappend pins [dict create net [dict get $device $terminal] side $side \
                    x1 [expr {$x + $a}] x2 [expr {$x + $b}] device [dict get $device name] terminal $terminal]
            }
        }
    }
    return $pins
}

proc craftdrive::layout::row_extent {rows} {
    set left 1e9
    set right -1e9
    foreach type {n p} {
        foreach device [dict get $rows $type] {
            set x [dict get $device origin_x]
            set left [expr {min($left, $x - 0.6)}]
            set right [expr {max($right, $x + [dict get $device frame length] + 0.6)}]
        }
    }
    return [list $left $right]
}

proc craftdrive::layout::tallest {rows type} {
    set height 0.0
    foreach device [dict get $rows $type] {
        set height [expr {max($height, [dict get $device frame height])}]
    }
    return $height
}

proc craftdrive::layout::point {net x} {
    variable trunk_width
    return [dict create net $net side point x1 [expr {$x - $trunk_width / 2}] x2 [expr {$x + $trunk_width / 2}]]
}

# Whole plan of the unit: rows, the switch's place, channel pins, tracks and
# the heights that follow from them. `switch` gives the switch cell's size and
# pins in its own coordinates (top pins stub up, bottom pins need a drop).
proc craftdrive::layout::plan_unit {devices switch} {
    variable column_pitch
    variable track_gap
    variable stub_gap

    variable band_order
    set bands [dict create]
    foreach band {logic drivers} {
        set class [expr {$band eq "logic" ? "lv" : "mv"}]
        set ordered {}
        foreach gate [dict get $band_order $band] {
            foreach device $devices {
                if {[dict get $device gate_name] eq $gate} {
                    if {[dict get $device class] ne $class} {
                        error "layout: gate $gate of the $band band has a [dict get $device class] device"
                    }
                    lappend ordered $device
                }
            }
        }
        foreach device $devices {
            if {[dict get $device class] eq $class && [dict get $device gate_name] ni [dict get $band_order $band]} {
                error "layout: gate [dict get $device gate_name] has no place in the $band band"
            }
        }
        dict set bands $band [plan_rows $ordered]
    }
    set pins [dict create logic [row_pins [dict get $bands logic]] drivers [row_pins [dict get $bands drivers]]]

    # Switch to the right of both bands, its top pins under the driver channel
    set right 0.0
    foreach band {logic drivers} {
        set right [expr {max($right, [lindex [row_extent [dict get $bands $band]] 1])}]
    }
    lassign [dict get $switch size] switch_width switch_height
    set switch_x [expr {$right + 2.0}]
    set dx [expr {$switch_x - [lindex [dict get $switch origin] 0]}]
    foreach {name box} [dict get $switch top] {
        lassign $box a b c d
        dict lappend pins drivers [dict create net $name side bottom x1 [expr {$dx + $a}] \
            x2 [expr {$dx + $c}] device switch terminal $name]
    }
    foreach {name box} [dict get $switch bottom] {
        lassign $box a b c d
        dict lappend pins drivers [point $name [on_grid [expr {$dx + ($a + $c) / 2}]]]
    }

    # Left column: ports, spines and trunks, outermost first
    set channel_nets [dict create]
    foreach band {logic drivers} {
        foreach pin [dict get $pins $band] {
            dict set channel_nets $band [dict get $pin net] 1
        }
    }
    # Ports and supply spines go in a column left of the bands
    set column {}
    foreach port {CLK EN MODE} {
        lappend column [list port $port logic]
    }
    foreach net {VSS DVDD VDD2} {
        lappend column [list spine $net]
    }
    set x [expr {-[llength $column] * $column_pitch}]
    set placed_column {}
    foreach item $column {
        lassign $item kind net
        if {$kind eq "port"} {
            dict lappend pins logic [point $net $x]
        } else {
            # Supplies reach the driver channel for its own stubs and the switch
            dict lappend pins drivers [point $net $x]
            if {[dict exists $channel_nets logic $net]} {
                dict lappend pins logic [point $net $x]
            }
        }
        lappend placed_column [list $kind $net $x]
        set x [expr {$x + $column_pitch}]
    }

    # A net in both channels crosses between them on a metal4 trunk, placed
    # where its pins in the two channels overlap or come closest
    set spans [dict create]
    foreach band {logic drivers} {
        foreach pin [dict get $pins $band] {
            set net [dict get $pin net]
            set key [list $band $net]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] a b
                dict set spans $key [list [expr {min($a, [dict get $pin x1])}] [expr {max($b, [dict get $pin x2])}]]
            } else {
                dict set spans $key [list [dict get $pin x1] [dict get $pin x2]]
            }
        }
    }
    set taken {}
    foreach net [lsort [dict keys [dict get $channel_nets logic]]] {
        if {$net in {VSS DVDD VDD2} || ![dict exists $channel_nets drivers $net]} continue
        lassign [dict get $spans [list logic $net]] a1 b1
        lassign [dict get $spans [list drivers $net]] a2 b2
        set low [expr {max($a1, $a2)}]
        set high [expr {min($b1, $b2)}]
        if {$low <= $high} {
            set x [expr {($low + $high) / 2.0}]
        } elseif {$b1 < $a2} {
            set x [expr {($b1 + $a2) / 2.0}]
        } else {
            set x [expr {($b2 + $a1) / 2.0}]
        }
        set x [on_grid $x]
        for {set tries 0} {$tries < 400} {incr tries} {
            set clear 1
            foreach other $taken {
                if {abs($other - $x) < $column_pitch} {
                    set clear 0
                    break
                }
            }
            if {$clear} break
            set x [expr {$x + ($tries % 2 ? -1 : 1) * ($tries + 1) * $column_pitch / 2.0}]
        }
        lappend taken $x
        dict lappend pins logic [point $net $x]
        dict lappend pins drivers [point $net $x]
        lappend placed_column [list trunk $net $x]
    }

    set tracks [dict create]
    foreach band {logic drivers} {
        dict set tracks $band [craftdrive::route::channel [dict get $pins $band] $track_gap $stub_gap]
    }
    return [dict create bands $bands pins $pins tracks $tracks column $placed_column \
        switch_x $switch_x switch $switch left [expr {-[llength $column] * $column_pitch - 1.0}]]
}

# Heights of the two bands, bottom up, from the rows and the routed tracks
proc craftdrive::layout::plan_heights {plan} {
    variable track_pitch
    variable band_gap
    set y 0.0
    foreach band {logic drivers} {
        set rows [dict get $plan bands $band]
        set count [craftdrive::route::tracks [dict get $plan tracks $band]]
        set n_y [expr {$y + 1.8}]
        set channel_bottom [expr {$n_y + [tallest $rows n] + 0.53 + 0.4}]
        set channel_top [expr {$channel_bottom + 1.0 + ($count - 1) * $track_pitch}]
        set p_y [expr {$channel_top + 0.4 + [tallest $rows p] + 0.53}]
        set well_top [expr {$p_y + 1.8}]
        dict set plan heights $band [dict create n_y $n_y p_y $p_y channel_bottom $channel_bottom \
            channel_top $channel_top well_bottom [expr {$p_y - [tallest $rows p] - 0.73}] \
            well_top $well_top]
        set y [expr {$well_top + $band_gap}]
    }
    return $plan
}

proc craftdrive::layout::track_y {plan band net} {
    variable track_pitch
    set track [lindex [dict get $plan tracks $band $net] 0]
    return [expr {[dict get $plan heights $band channel_bottom] + 0.5 + $track * $track_pitch}]
}

proc craftdrive::layout::on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# A via of one level centred on x and y, of the given size
proc craftdrive::layout::via_at {cut x y size} {
    set half [expr {$size / 2.0}]
    wire $cut [list [on_grid [expr {$x - $half}]] [on_grid [expr {$y - $half}]] [on_grid [expr {$x + $half}]] [on_grid [expr {$y + $half}]]]
}

# Tap strip along a row, under its metal1 rail: diffusion contacted every
# 2 um, so that the extracted supply net stays small
proc craftdrive::layout::tap_strip {class type left right y1 y2} {
    variable layers
    set names [dict get $layers $class $type]
    wire [dict get $names tap] [list $left $y1 $right $y2]
    wire li [list $left [expr {$y1 + 0.04}] $right [expr {$y2 - 0.04}]]
    wire m1 [list $left [expr {$y1 + 0.02}] $right [expr {$y2 - 0.02}]]
    set middle [expr {($y1 + $y2) / 2.0}]
    for {set x [expr {$left + 0.3}]} {$x + 0.3 < $right} {set x [expr {$x + 2.0}]} {
        set box [list [on_grid $x] [on_grid [expr {$middle - 0.085}]] [on_grid [expr {$x + 0.17}]] [on_grid [expr {$middle + 0.085}]]]
        wire [dict get $names tapc] $box
        wire mcon $box
    }
}

# Draw the rows of one band, their tap strips, rails and well
proc craftdrive::layout::draw_rows {plan band} {
    set rows [dict get $plan bands $band]
    set heights [dict get $plan heights $band]
    lassign [row_extent $rows] left right
    set drawn {}
    foreach {type flip y} [list n 0 [dict get $heights n_y] p 1 [dict get $heights p_y]] {
        set sign [expr {$flip ? 1 : -1}]
        set rail [lsort -real [list [expr {$y + $sign * 1.45}] [expr {$y + $sign * 1.04}]]]
        set class ""
        foreach device [dict get $rows $type] {
            set class [dict get $device class]
            set tied [expr {[dict get $device source] eq [dict get $device body]}]
            set options [dict create type $type class $class w [dict get $device w] \
                l [dict get $device l] fingers [dict get $device fingers] flip $flip \
                stub_source [expr {!$tied}] stub_drain 1 with_ring 0]
            set shape [mos [dict get $device origin_x] $y $options]

            # A source on the body joins the rail on metal1
            if {$tied} {
                lassign [dict get $shape source] a b c d
                wire m1 [list $a [expr {min($b, [lindex $rail 0] + 0.02)}] $c [expr {max($d, [lindex $rail 1] - 0.02)}]]
            }

            # The planned stubs must be the drawn ones
            dict for {terminal range} [dict get $device frame stubs] {
                lassign [dict get $shape stubs $terminal] a b c d
                set planned [expr {[dict get $device origin_x] + [lindex $range 0]}]
                if {abs($a - $planned) > 0.003} {
                    error "layout: [dict get $device name] $terminal stub drawn at $a, planned at $planned"
                }
            }
            lappend drawn [dict merge $device [dict create shape $shape]]
        }
        if {$class ne ""} {
            tap_strip $class $type $left $right {*}$rail
        }
    }
    wire nwell [list [expr {$left - 0.4}] [dict get $heights well_bottom] [expr {$right + 0.4}] [dict get $heights well_top]]
    return $drawn
}

# Tracks of one channel and every stub that lands on them
proc craftdrive::layout::draw_channel {plan band stubs} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    dict for {net entry} [dict get $plan tracks $band] {
        lassign $entry track x1 x2
        set y [track_y $plan $band $net]
        wire m3 [list [on_grid [expr {$x1 - 0.05}]] [on_grid [expr {$y - $half}]] [on_grid [expr {$x2 + 0.05}]] [on_grid [expr {$y + $half}]]]
    }
    foreach stub $stubs {
        lassign $stub net box
        lassign $box a b c d
        set y [track_y $plan $band $net]
        wire m2 [list $a [on_grid [expr {min($b, $y - $half)}]] $c [on_grid [expr {max($d, $y + $half)}]]]
        via_at via2 [expr {($a + $c) / 2.0}] $y 0.3
    }
}

# Metal4 from a track of one channel to a y, landing with a via on the track
proc craftdrive::layout::riser {plan band net x y} {
    variable trunk_width
    set track [track_y $plan $band $net]
    set half [expr {$trunk_width / 2.0}]
    wire m4 [list [on_grid [expr {$x - $half}]] [on_grid [expr {min($y, $track) - $half}]] \
        [on_grid [expr {$x + $half}]] [on_grid [expr {max($y, $track) + $half}]]]
    via_at via3 $x $track 0.36
}

# Via stack from metal1 to metal4 centred on x and y
proc craftdrive::layout::stack {x y} {
    set box [list [on_grid [expr {$x - 0.35}]] [on_grid [expr {$y - 0.35}]] [on_grid [expr {$x + 0.35}]] [on_grid [expr {$y + 0.35}]]]
    vias $box m1 m4
}

# The unit cell: both bands, the switch, the left column and the labels
proc craftdrive::layout::draw_unit {record switch probed} {
    variable trunk_width
    set plan [plan_heights [plan_unit [craftdrive::drive::devices $record] $switch]]

    # Rows and channels
    foreach band {logic drivers} {
        set drawn [draw_rows $plan $band]
        set stubs {}
        foreach device $drawn {
            dict for {terminal box} [dict get $device shape stubs] {
                lappend stubs [list [dict get $device $terminal] $box]
            }
        }
        if {$band eq "drivers"} {
            set driver_stubs $stubs
        } else {
            draw_channel $plan $band $stubs
        }
    }

    # Switch under the driver channel, its top pins reaching into it
    lassign [dict get $switch size] width height
    lassign [dict get $switch origin] origin_x origin_y
    set switch_x [dict get $plan switch_x]
    set switch_y [expr {[dict get $plan heights drivers channel_bottom] - 0.3 - $height}]
    box [internal $switch_x] [internal $switch_y] [internal $switch_x] [internal $switch_y]
    getcell scpa_switch
    set dx [expr {$switch_x - $origin_x}]
    set dy [expr {$switch_y - $origin_y}]
    foreach {net box} [dict get $switch top] {
        lassign $box a b c d
        lappend driver_stubs [list $net [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]]
    }
    draw_channel $plan drivers $driver_stubs

    # Switch bottom pins: a via stack under the edge and metal4 up to the track
    foreach {net box} [dict get $switch bottom] {
        lassign $box a b c d
        set x [on_grid [expr {($a + $c) / 2.0 + $dx}]]
        set y [expr {$b + $dy - 0.3}]
        set y [expr {$b + $dy - 0.45}]
        wire m2 [list [on_grid [expr {$x - 0.35}]] [on_grid [expr {$y - 0.35}]] [on_grid [expr {$x + 0.35}]] [on_grid [expr {$d + $dy}]]]
        vias [list [on_grid [expr {$x - 0.35}]] [on_grid [expr {$y - 0.35}]] [on_grid [expr {$x + 0.35}]] [on_grid [expr {$y + 0.35}]]] m2 m4
        riser $plan drivers $net $x $y
    }

    # Left column
    set bottom [expr {[dict get $plan heights logic n_y] - 1.25}]
    set top [expr {[dict get $plan heights drivers p_y] + 1.25}]
    set rails [dict create VSS [list [expr {[dict get $plan heights logic n_y] - 1.43}] [expr {[dict get $plan heights drivers n_y] - 1.43}]] \
        DVDD [list [expr {[dict get $plan heights logic p_y] + 1.06}]] VDD2 [list [expr {[dict get $plan heights drivers p_y] + 1.06}]]]
    set labels {}
    foreach item [dict get $plan column] {
        lassign $item kind net x
        switch -- $kind {
            port {
                set y [track_y $plan logic $net]
                lappend labels [list $net m3 [list [on_grid [expr {$x - 0.25}]] [on_grid [expr {$y - 0.22}]] [on_grid [expr {$x + 0.25}]] [on_grid [expr {$y + 0.22}]]]]
            }
            trunk {
                riser $plan logic $net $x [track_y $plan drivers $net]
                via_at via3 $x [track_y $plan drivers $net] 0.36
            }
            spine {
                set ys [dict get $rails $net]
                foreach band {logic drivers} {
                    if {[dict exists $plan tracks $band $net]} {
                        lappend ys [track_y $plan $band $net]
                        via_at via3 $x [track_y $plan $band $net] 0.36
                    }
                }
                set low [tcl::mathfunc::min {*}$ys]
                set high [tcl::mathfunc::max {*}$ys]
                set half [expr {$trunk_width / 2.0}]
                set spine [list [on_grid [expr {$x - $half}]] [on_grid [expr {$low - $half}]] [on_grid [expr {$x + $half}]] [on_grid [expr {$high + $half}]]]
                wire m4 $spine
                foreach y [dict get $rails $net] {
                    wire m1 [list [on_grid [expr {$x - 0.35}]] [on_grid [expr {$y - 0.16}]] [on_grid [expr {$x + 0.35}]] [on_grid [expr {$y + 0.54}]]]
                    wire m1 [list [on_grid [expr {$x - 0.35}]] $y 0.0 [on_grid [expr {$y + 0.37}]]]
                    stack $x [expr {$y + 0.19}]
                }
                lappend labels [list $net m4 $spine]
            }
        }
    }

    # Labels: ports in the port order, then the probed nets on their tracks
    foreach label $labels {
        lassign $label net layer box
        pin $net $layer $box 1
    }
    set plate [dict get $switch plate]
    set vdd [dict get $switch vdd]
    foreach {net box} [list PLATE $plate VDD $vdd] {
        lassign $box a b c d
        set moved [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        wire m3 $moved
        pin $net m3 $moved 1
    }
    foreach net $probed {
        if {$net in $craftdrive::drive::ports} continue
        set band ""
        foreach name {drivers logic} {
            if {[dict exists $plan tracks $name $net]} {
                set band $name
                break
            }
        }
        if {$band eq ""} {
            error "probed net $net has no track in either channel"
        }
        lassign [dict get $plan tracks $band $net] track x1 x2
        set y [track_y $plan $band $net]
        pin $net m3 [list [on_grid [expr {$x1 - 0.05}]] [on_grid [expr {$y - 0.22}]] [on_grid [expr {$x1 + 0.3}]] [on_grid [expr {$y + 0.22}]]]
    }
    return $plan
}
