# Layout of scpa_unit as a compact block. The switch runs along the bottom
# edge, where PLATE leaves for its capacitor. Above it sit bands of gates, two
# of g5v0d10v5 drivers and then two of 1.8 V logic, each an NMOS row under a
# routing channel and a mirrored PMOS row over it. Nets that two bands share
# climb on metal4 trunks, and the supplies run on metal1 rails under metal3
# straps, tied to metal4 straps that cross the whole cell. The planning runs
# in plain Tcl, and the drawing needs Magic.
namespace eval craftdrive::layout {
    variable track_pitch 0.8
    variable track_width 0.44
    variable stub_width 0.34
    variable track_gap 0.4
    variable stub_gap 0.2
    variable trunk_width 0.5
    variable trunk_pitch 1.0
    variable band_gap 2.5
    variable supply_width 1.2
    variable supply_pitch 12.0
    variable edge_margin 1.0

    # Room between the switch's top edge and the driver band's VSS tap strip,
    # for the gate jogs and their stacks to metal4
    variable switch_gap 1.6

    # Bands from the switch up, each with its device class and its gates
    # left to right. The last stages sit in the band over the switch, in the
    # switch's own order (MN3, MP3 and MWV, MWH and MP1, MN1), so that each
    # sits over the fingers it drives. Their shifters, selects and the mode
    # signals come next, then the 1.8 V gates, and the latches at the top.
    variable bands {
        drivers {mv {
            mode_gn3 gn3_driver z_mid z_last gp3_up y_last gp3_down gp3_hold
            well_v well_h up_mid up_last down_mid down_last
        }}
        selects {mv {
            shift_m mode_b mode_m shift_z z_select z_dummy y_select
            mode_b_delay1 mode_b_delay mode_delay1 mode_delay
            shift_u up_select shift_d down_select
        }}
        logic {lv {
            latch2_en gate gate_bar pull_down pull_up_bar pull_up pull_up_late
            shift_u_in shift_d_in
        }}
        latches {lv {
            latch1_mode latch2_mode shift_m_in z_phase shift_z_in
            clock_bar enable1 enable1_bar enable2 enable2_bar enable2_late
            latch1_en
        }}
    }

    # Switch gates, in the switch's order
    variable switch_gates {GN3 GP3 GWV GWH GP1 GN1}
}

proc craftdrive::layout::on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Extent of a device about its origin, and where its stubs may stand: the
# gate stub anywhere along the gate bar, the drain stub anywhere along the
# drain strap (which reaches 0.31 um past the diffusion) and the source stub,
# for a source off the body, left of the diffusion. Each range holds the
# stub's middle, and the first entry is the default.
proc craftdrive::layout::device_frame {device} {
    set l [dict get $device l]
    set fingers [dict get $device fingers]
    set pitch [expr {0.29 + $l}]
    set length [expr {$fingers * $l + ($fingers + 1) * 0.29}]
    set bar_right [expr {0.29 + ($fingers - 1) * $pitch + $l + 0.1}]
    set middle [on_grid [expr {(0.19 + $bar_right) / 2.0}]]
    set first_drain [expr {$pitch + 0.06 - 0.045}]
    set ranges [dict create \
        gate [list $middle [expr {0.19 + 0.17}] [expr {$bar_right - 0.17}]] \
        drain [list [expr {$length + 0.14}] [expr {$first_drain + 0.17}] [expr {$length + 0.22}]]]
    if {[dict get $device source] ne [dict get $device body]} {
        dict set ranges source {-0.2 -0.2 -0.2}
    }

    # A drain on a supply carries that supply's current through its stub, so
    # it gets two stubs, each with its own via
    if {[dict get $device drain] in {VSS VDD2 DVDD} && $fingers >= 2} {
        dict set ranges drain2 [list [expr {$first_drain + 0.17}] [expr {$first_drain + 0.17}] [expr {$length + 0.22}]]
    }

    # A device with a source stub keeps 0.9 um from the drain stub of the one
    # before it, any other device 0.5 um (the g5v0d10v5 diffusion spacing and
    # the drain stub's metal2 with room)
    set lead [expr {[dict exists $ranges source] ? 0.9 : 0.5}]
    return [dict create length $length lead $lead ranges $ranges \
        height [expr {double([dict get $device w]) / $fingers}]]
}

# Rows of a band, packed left to right in gate order. Devices in a row have
# no tap ring of their own; a tap strip runs along the row's rail. A stub of
# the bottom row that faces a stub of another net from the top row orders
# their tracks, and such orders can close a cycle, so each device takes the
# first place along its row where every one of its stubs can stand clear of
# the other row's stubs of other nets. The two rows are packed together,
# device by device from the left, so that each device meets every stub
# placed before it.
proc craftdrive::layout::plan_rows {devices {extra {}}} {
    set queue [dict create n {} p {}]
    foreach device $devices {
        dict lappend queue [dict get $device type] $device
    }
    set cursor [dict create n -0.9 p -0.9]
    set rows [dict create n {} p {}]
    set placed {}
    while {[llength [dict get $queue n]] || [llength [dict get $queue p]]} {
        set next ""
        foreach type {n p} {
            if {![llength [dict get $queue $type]]} continue
            set device [lindex [dict get $queue $type] 0]
            set frame [device_frame $device]
            set lead [dict get $frame lead]
            if {[dict exists $extra [dict get $device name]]} {
                set lead [expr {$lead + [dict get $extra [dict get $device name]]}]
            }
            set x [on_grid [expr {[dict get $cursor $type] + $lead}]]
            if {$next eq "" || $x < [lindex $next 1]} {
                set next [list $type $x $device $frame]
            }
        }
        lassign $next type start device frame
        dict set queue $type [lrange [dict get $queue $type] 1 end]
        if {[dict exists $frame ranges drain2]} {
            dict set device drain2 [dict get $device drain]
        }

        # First place along the row where every stub stands clear
        set chosen ""
        for {set step 0} {$step <= 400 && $chosen eq ""} {incr step} {
            set x [on_grid [expr {$start + $step * 0.05}]]
            set chosen [stub_places $device $frame $x $type $placed 1]
        }
        if {$chosen eq ""} {
            set x $start
            set chosen [stub_places $device $frame $x $type $placed 0]
            if {$chosen eq ""} {
                error "layout: the stubs of [dict get $device name] have no room"
            }
        }

        set stubs [dict create]
        dict for {terminal centre} $chosen {
            dict set stubs $terminal [list [expr {$centre - 0.17}] [expr {$centre + 0.17}]]
            dict set device at_$terminal [expr {$centre - $x}]
            lappend placed [list $centre $type [dict get $device $terminal]]
        }
        dict set device origin_x $x
        dict set device frame $frame
        dict set device stubs $stubs
        dict lappend rows $type $device
        dict set cursor $type [expr {$x + [dict get $frame length]}]
    }
    return $rows
}

# Places of one device's stubs with its origin at x, nearest their defaults,
# or an empty list when one of them has no room. When strict, no stub faces a
# stub of another net from the other row; stubs of one net may stand close,
# because the channel joins them where they meet their track.
proc craftdrive::layout::stub_places {device frame x type placed strict} {
    variable stub_gap
    variable stub_width
    set chosen [dict create]
    set ranges [lsort -real -index 1 [lmap {terminal range} [dict get $frame ranges] {list $terminal {*}$range}]]
    foreach entry $ranges {
        lassign $entry terminal default low high
        set net [dict get $device $terminal]
        set best ""
        set count [expr {2 * int(($high - $low) / 0.05) + 2}]
        for {set step 0} {$step <= $count} {incr step} {
            set offset [expr {$default + (($step + 1) / 2) * 0.05 * ($step % 2 ? 1 : -1)}]
            if {$offset < $low - 1e-9 || $offset > $high + 1e-9} continue
            set centre [on_grid [expr {$x + $offset}]]
            set clear 1
            dict for {other mine} $chosen {
                if {abs($mine - $centre) < $stub_width + 0.14} {
                    set clear 0
                }
            }
            if {$clear && $strict} {
                foreach stub $placed {
                    lassign $stub other_centre other_type other_net
                    if {$other_type ne $type && $other_net ne $net \
                            && abs($other_centre - $centre) < $stub_width + $stub_gap} {
                        set clear 0
                        break
                    }
                }
            }
            if {$clear} {
                set best $centre
                break
            }
        }
        if {$best eq ""} {
            return {}
        }
        dict set chosen $terminal $best
    }
    return $chosen
}

# Pins that the rows of a band give its channel
proc craftdrive::layout::row_pins {rows} {
    set pins {}
    foreach {type side} {n bottom p top} {
        foreach device [dict get $rows $type] {
            dict for {terminal range} [dict get $device stubs] {
                lassign $range a b
                lappend pins [dict create net [dict get $device $terminal] side $side \
                    x1 $a x2 $b device [dict get $device name] terminal $terminal]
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

proc craftdrive::layout::point {net x {width 0.5}} {
    return [dict create net $net side point x1 [expr {$x - $width / 2.0}] x2 [expr {$x + $width / 2.0}]]
}

# Rows of every band, with the devices of each gate in the band's order. A
# gate that the drive path no longer has is passed over, and one that no band
# names goes at the end of the first band of its devices' class.
proc craftdrive::layout::plan_bands {devices {extra {}}} {
    variable bands
    set named [concat {*}[lmap entry [dict values $bands] {lindex $entry 1}]]
    set orders [dict create]
    dict for {band entry} $bands {
        lassign $entry class order
        dict set orders $band $order
    }
    foreach device $devices {
        set gate [dict get $device gate_name]
        if {$gate in $named} continue
        dict for {band entry} $bands {
            if {[lindex $entry 0] eq [dict get $device class]} {
                dict lappend orders $band $gate
                lappend named $gate
                break
            }
        }
        if {$gate ni $named} {
            error "layout: no band takes the [dict get $device class] devices of gate $gate"
        }
    }

    set planned [dict create]
    dict for {band entry} $bands {
        set class [lindex $entry 0]
        set ordered {}
        foreach gate [dict get $orders $band] {
            foreach device $devices {
                if {[dict get $device gate_name] ne $gate} continue
                if {[dict get $device class] ne $class} {
                    error "layout: gate $gate of the $band band has a [dict get $device class] device"
                }
                lappend ordered $device
            }
        }
        dict set planned $band [plan_rows $ordered $extra]
    }
    return $planned
}

# x of the device whose drain is a net, in any band's rows
proc craftdrive::layout::driver_x {rows net} {
    dict for {band band_rows} $rows {
        foreach type {n p} {
            foreach device [dict get $band_rows $type] {
                if {[dict get $device drain] eq $net} {
                    return [expr {[dict get $device origin_x] + [dict get $device frame length] / 2.0}]
                }
            }
        }
    }
    error "layout: no device drives $net"
}

# A free x for a vertical metal4 line of the given width near a wanted x,
# searched outwards on the 5 nm grid between two bounds
proc craftdrive::layout::free_x {wanted width taken low high} {
    variable trunk_pitch
    set step [expr {$trunk_pitch / 4.0}]
    for {set tries 0} {$tries < 2000} {incr tries} {
        set offset [expr {(($tries + 1) / 2) * $step * ($tries % 2 ? -1 : 1)}]
        set x [on_grid [expr {$wanted + $offset}]]
        if {$x - $width / 2.0 < $low || $x + $width / 2.0 > $high} continue
        set clear 1
        foreach other $taken {
            lassign $other centre other_width
            if {abs($x - $centre) < ($width + $other_width) / 2.0 + 0.3} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "layout: no free metal4 track near x = $wanted"
}

# Whole plan of the unit: band rows, the switch's place, the supply straps,
# the trunks between bands and to the switch gates, and each channel's tracks.
# `switch` gives the switch cell's size, origin, gate pins and supply pads in
# its own coordinates.
proc craftdrive::layout::plan_unit {devices switch} {
    variable stub_width
    variable stub_gap
    set extra [dict create]
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        try {
            return [plan_attempt $devices $switch $extra]
        } trap {ROUTE CYCLE} {message options} {
            lassign [dict get $options -errorcode] - - nets
            lassign [dict get $options -pins] band pins
        }

        # Move the rightmost stub of a facing pair in the cycle along by a
        # stub and its gap, which takes that pair's order away
        set worst ""
        foreach low $pins {
            if {[dict get $low side] ne "bottom" || [dict get $low net] ni $nets} continue
            foreach high $pins {
                if {[dict get $high side] ne "top" || [dict get $high net] ni $nets} continue
                if {[dict get $low net] eq [dict get $high net]} continue
                if {[dict get $low x1] < [dict get $high x2] + $stub_gap && [dict get $high x1] < [dict get $low x2] + $stub_gap} {
                    set mover [expr {[dict get $low x1] > [dict get $high x1] ? $low : $high}]
                    if {$worst eq "" || [dict get $mover x1] > [dict get $worst x1]} {
                        set worst $mover
                    }
                }
            }
        }
        if {$worst eq ""} {
            error "layout: the cycle of [join $nets {, }] in the $band channel has no facing stubs to move"
        }
        set name [dict get $worst device]
        set moved [expr {[dict exists $extra $name] ? [dict get $extra $name] : 0.0}]
        dict set extra $name [expr {$moved + $stub_width + $stub_gap + 0.1}]
    }
    error "layout: the channels still hold a cycle after 100 moves"
}

proc craftdrive::layout::plan_attempt {devices switch extra} {
    variable bands
    variable switch_gates
    variable track_gap
    variable stub_gap
    variable supply_width
    variable supply_pitch
    variable trunk_width
    variable edge_margin

    set rows [plan_bands $devices $extra]

    # Cell width from the longest band and the switch
    lassign [dict get $switch size] switch_width switch_height
    lassign [dict get $switch origin] switch_x0 switch_y0
    set widest $switch_width
    dict for {band entry} $bands {
        lassign [row_extent [dict get $rows $band]] left right
        set widest [expr {max($widest, $right - $left)}]
    }
    set cell_width [on_grid [expr {$widest + 2 * $edge_margin + 1.0}]]

    # Bands from the left margin; the switch where its gates best meet their
    # last stages
    set shift [dict create]
    dict for {band entry} $bands {
        lassign [row_extent [dict get $rows $band]] left right
        dict set shift $band [expr {$edge_margin + 0.5 - $left}]
    }
    set rows [shift_rows $rows $shift]
    set pins [dict create]
    dict for {band entry} $bands {
        dict set pins $band [row_pins [dict get $rows $band]]
    }
    set best ""
    set low [expr {$edge_margin}]
    set high [expr {$cell_width - $edge_margin - $switch_width}]
    for {set x $low} {$x <= $high + 1e-9} {set x [expr {$x + 0.5}]} {
        set cost 0.0
        foreach net $switch_gates {
            lassign [dict get $switch gates $net] a b c d
            set exit [expr {$x - $switch_x0 + ($a + $c) / 2.0}]
            set cost [expr {$cost + abs($exit - [driver_x $rows $net])}]
        }
        if {$best eq "" || $cost < [lindex $best 1] - 1e-9} {
            set best [list $x $cost]
        }
    }
    set dx [on_grid [expr {[lindex $best 0] - $switch_x0}]]

    # Supply straps: one over each of the switch's supply pads, then more of
    # each supply across the cell where the pitch leaves room
    set taken {}
    set straps {}
    dict for {net pad} [dict get $switch pads] {
        lassign $pad a b c d
        set x [on_grid [expr {$dx + ($a + $c) / 2.0}]]
        lappend straps [list $net $x]
        lappend taken [list $x $supply_width]
    }
    set order {VSS VDD2 DVDD}
    set count [expr {int(($cell_width - 2 * $edge_margin) / $supply_pitch)}]
    for {set index 0} {$index <= $count} {incr index} {
        set net [lindex $order [expr {$index % 3}]]
        set wanted [expr {$edge_margin + $supply_width + $index * $supply_pitch}]
        set near 0
        foreach strap $straps {
            lassign $strap other x
            if {$other eq $net && abs($x - $wanted) < $supply_pitch / 2.0} {
                set near 1
            }
        }
        if {$near} continue
        set x [free_x $wanted $supply_width $taken $edge_margin [expr {$cell_width - $edge_margin}]]
        lappend straps [list $net $x]
        lappend taken [list $x $supply_width]
    }

    # Supply nets that a channel needs take a track across every strap of
    # their own, each with its own via
    set channel_nets [dict create]
    dict for {band band_pins} $pins {
        foreach pin $band_pins {
            dict set channel_nets $band [dict get $pin net] 1
        }
    }
    dict for {band band_pins} $pins {
        foreach net {VSS VDD2 DVDD} {
            if {![dict exists $channel_nets $band $net]} continue
            foreach strap $straps {
                lassign $strap other x
                if {$other eq $net} {
                    dict lappend pins $band [point $net $x]
                }
            }
        }
    }

    # Trunks: every switch gate from its exit up to the highest band that
    # holds it, then every other net that two or more bands hold, placed
    # where its pins in those bands overlap or come closest
    set band_names [dict keys $bands]
    set trunks {}
    foreach net $switch_gates {
        lassign [dict get $switch gates $net] a b c d
        set exit [expr {$dx + ($a + $c) / 2.0}]

        # room for the stack from the jog, wider than the trunk
        set x [free_x $exit 0.7 $taken $edge_margin [expr {$cell_width - $edge_margin}]]
        lappend taken [list $x 0.7]
        set holding [lmap band $band_names {
            if {![dict exists $channel_nets $band $net]} continue
            set band
        }]
        if {![llength $holding]} {
            error "layout: no band holds the switch gate $net"
        }
        lappend trunks [list $net $x switch $holding $exit]
        foreach band $holding {
            dict lappend pins $band [point $net $x]
        }
    }
    set shared [dict create]
    foreach band $band_names {
        foreach net [dict keys [dict get $channel_nets $band]] {
            if {$net in {VSS DVDD VDD2} || $net in $switch_gates} continue
            dict lappend shared $net $band
        }
    }
    foreach net [lsort [dict keys $shared]] {
        set holding [dict get $shared $net]
        if {[llength $holding] < 2} continue
        set low -1e9
        set high 1e9
        set centres {}
        foreach band $holding {
            lassign [net_span [dict get $pins $band] $net] a b
            set low [expr {max($low, $a)}]
            set high [expr {min($high, $b)}]
            lappend centres [expr {($a + $b) / 2.0}]
        }
        if {$low <= $high} {
            set wanted [expr {($low + $high) / 2.0}]
        } else {
            set wanted [expr {([tcl::mathfunc::min {*}$centres] + [tcl::mathfunc::max {*}$centres]) / 2.0}]
        }
        set x [free_x $wanted $trunk_width $taken $edge_margin [expr {$cell_width - $edge_margin}]]
        lappend taken [list $x $trunk_width]
        lappend trunks [list $net $x band $holding {}]
        foreach band $holding {
            dict lappend pins $band [point $net $x]
        }
    }

    set tracks [dict create]
    dict for {band band_pins} $pins {
        try {
            dict set tracks $band [craftdrive::route::channel $band_pins $track_gap $stub_gap]
        } trap {ROUTE CYCLE} {message options} {
            return -code error -errorcode [dict get $options -errorcode] -pins [list $band $band_pins] $message
        }
    }
    return [dict create rows $rows pins $pins tracks $tracks trunks $trunks straps $straps \
        switch $switch switch_dx $dx width $cell_width]
}

# Rows moved right by each band's shift
proc craftdrive::layout::shift_rows {rows shift} {
    set moved [dict create]
    dict for {band band_rows} $rows {
        set offset [dict get $shift $band]
        foreach type {n p} {
            set list {}
            foreach device [dict get $band_rows $type] {
                dict set device origin_x [expr {[dict get $device origin_x] + $offset}]
                dict for {terminal range} [dict get $device stubs] {
                    lassign $range a b
                    dict set device stubs $terminal [list [expr {$a + $offset}] [expr {$b + $offset}]]
                }
                lappend list $device
            }
            dict set moved $band $type $list
        }
    }
    return $moved
}

# Leftmost and rightmost x of a net's pins in a channel
proc craftdrive::layout::net_span {pins net} {
    set low 1e9
    set high -1e9
    foreach pin $pins {
        if {[dict get $pin net] ne $net} continue
        set low [expr {min($low, [dict get $pin x1])}]
        set high [expr {max($high, [dict get $pin x2])}]
    }
    if {$low > $high} {
        error "layout: no pin of $net in the channel"
    }
    return [list $low $high]
}

# Heights, bottom up: the switch, its gap, then each band with its rows and
# routed tracks
proc craftdrive::layout::plan_heights {plan} {
    variable track_pitch
    variable band_gap
    variable switch_gap
    variable bands
    lassign [dict get $plan switch size] switch_width switch_height
    set y [expr {$switch_height + $switch_gap}]
    foreach band [dict keys $bands] {
        set rows [dict get $plan rows $band]
        set count [craftdrive::route::tracks [dict get $plan tracks $band]]
        set n_y [expr {$y + 1.8}]
        set channel_bottom [expr {$n_y + [tallest $rows n] + 0.53 + 0.4}]
        set channel_top [expr {$channel_bottom + 1.0 + ($count - 1) * $track_pitch}]
        set p_y [expr {$channel_top + 0.4 + [tallest $rows p] + 0.53}]
        set well_top [expr {$p_y + 1.8}]
        dict set plan heights $band [dict create bottom $y n_y $n_y p_y $p_y \
            channel_bottom $channel_bottom channel_top $channel_top \
            well_bottom [expr {$p_y - [tallest $rows p] - 0.73}] well_top $well_top]
        set y [expr {$well_top + $band_gap}]
    }
    dict set plan height [expr {$y - $band_gap}]
    return $plan
}

proc craftdrive::layout::track_y {plan band net} {
    variable track_pitch
    set track [lindex [dict get $plan tracks $band $net] 0]
    return [expr {[dict get $plan heights $band channel_bottom] + 0.5 + $track * $track_pitch}]
}

# A via of one level centred on x and y, of the given size
proc craftdrive::layout::via_at {cut x y size} {
    set half [expr {$size / 2.0}]
    wire $cut [list [on_grid [expr {$x - $half}]] [on_grid [expr {$y - $half}]] [on_grid [expr {$x + $half}]] [on_grid [expr {$y + $half}]]]
}

# Tap strip along a row, under its metal1 rail, contacted every 4 um
proc craftdrive::layout::tap_strip {class type left right y1 y2} {
    variable layers
    set names [dict get $layers $class $type]
    wire [dict get $names tap] [list $left $y1 $right $y2]
    wire li [list $left [expr {$y1 + 0.04}] $right [expr {$y2 - 0.04}]]
    wire m1 [list $left $y1 $right $y2]
    set middle [expr {($y1 + $y2) / 2.0}]
    for {set x [expr {$left + 0.3}]} {$x + 0.3 < $right} {set x [expr {$x + 4.0}]} {
        set box [list [on_grid $x] [on_grid [expr {$middle - 0.085}]] [on_grid [expr {$x + 0.17}]] [on_grid [expr {$middle + 0.085}]]]
        wire [dict get $names tapc] $box
        wire mcon $box
    }
}

# Rails of one band: the tap strip of each row and the metal3 strap over it
# and the source buses, both from one cell edge to the other, so that cells
# in a row of the array share them. Returns net and strap box of each rail.
proc craftdrive::layout::band_rails {plan band} {
    variable bands
    set heights [dict get $plan heights $band]
    set class [lindex [dict get $bands $band] 0]
    set left 0.0
    set right [dict get $plan width]
    set rails {}
    foreach {type net y sign} [list n VSS [dict get $heights n_y] -1 \
            p [expr {$class eq "lv" ? "DVDD" : "VDD2"}] [dict get $heights p_y] 1] {
        set strip [lsort -real [list [expr {$y + $sign * 1.45}] [expr {$y + $sign * 1.04}]]]
        set strap [lsort -real [list [expr {$y + $sign * 1.45}] [expr {$y + $sign * 0.3}]]]
        lappend rails [dict create type $type net $net strip $strip \
            strap [list $left [lindex $strap 0] $right [lindex $strap 1]]]
    }
    return $rails
}

# Draw the rows of one band, their tap strips, rails and well
proc craftdrive::layout::draw_rows {plan band} {
    variable bands
    set rows [dict get $plan rows $band]
    set heights [dict get $plan heights $band]
    set class [lindex [dict get $bands $band] 0]
    set left 0.0
    set right [dict get $plan width]
    set drawn {}
    foreach rail [band_rails $plan $band] {
        dict with rail {}
        set flip [expr {$type eq "p"}]
        set taken_stacks {}
        set y [dict get $heights ${type}_y]
        foreach device [dict get $rows $type] {
            set tied [expr {[dict get $device source] eq [dict get $device body]}]
            set options [dict create type $type class $class w [dict get $device w] \
                l [dict get $device l] fingers [dict get $device fingers] flip $flip \
                stub_source [expr {!$tied}] stub_drain 1 with_ring 0 source_stacks $tied stack_reach -1.45 \
                gate_at [dict get $device at_gate] drain_at [dict get $device at_drain]]
            if {[dict exists $device at_drain2]} {
                dict set options drain2_at [dict get $device at_drain2]
            }
            set shape [mos [dict get $device origin_x] $y $options]
            foreach stack [dict get $shape stacks] {
                lappend taken_stacks [lindex $stack 0] [lindex $stack 2]
            }

            # A source on the body joins the rail on metal1
            if {$tied} {
                lassign [dict get $shape source] a b c d
                wire m1 [list $a [expr {min($b, [lindex $strip 0] + 0.02)}] $c [expr {max($d, [lindex $strip 1] - 0.02)}]]
            }

            # The planned stubs must be the drawn ones
            dict for {terminal range} [dict get $device stubs] {
                lassign [dict get $shape stubs $terminal] a b c d
                set planned [lindex $range 0]
                if {abs($a - $planned) > 0.003} {
                    error "layout: [dict get $device name] $terminal stub drawn at $a, planned at $planned"
                }
            }
            lappend drawn [dict merge $device [dict create shape $shape]]
        }
        # An n-tap strip keeps inside its well, which ends at the cell edge; a
        # p-tap strip runs to the edge, so that the HV marker over it meets
        # the neighbour's
        set inset [expr {$type eq "p" ? 0.4 : 0.0}]
        tap_strip $class $type [expr {$left + $inset}] [expr {$right - $inset}] {*}$strip
        wire m1 [list $left [lindex $strip 0] $right [lindex $strip 1]]

        # Metal3 strap over strip and buses, stacked down to the strip every
        # 3.2 um where no source stack stands
        wire m3 $strap
        for {set x [expr {$left + 0.2}]} {$x + 0.6 < $right} {set x [expr {$x + 3.2}]} {
            set clear 1
            foreach {a c} $taken_stacks {
                if {$x < $c + 0.4 && $a < $x + 0.8} {
                    set clear 0
                }
            }
            if {$clear} {
                vias [list [on_grid $x] [lindex $strip 0] [on_grid [expr {$x + 0.4}]] [lindex $strip 1]] m1 m3
            }
        }
    }
    wire nwell [list $left [dict get $heights well_bottom] $right [dict get $heights well_top]]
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
    set landings [dict create]
    foreach stub $stubs {
        lassign $stub net box
        lassign $box a b c d
        set y [track_y $plan $band $net]
        wire m2 [list $a [on_grid [expr {min($b, $y - $half)}]] $c [on_grid [expr {max($d, $y + $half)}]]]
        dict lappend landings $net [list $a $c]
    }

    # Stubs of one net that land close together share one metal2 piece and
    # one via area on their track
    dict for {net spans} $landings {
        set y [track_y $plan $band $net]
        set group {}
        foreach span [concat [lsort -real -index 0 $spans] {{1e9 1e9}}] {
            lassign $span a c
            if {[llength $group] && $a > [lindex $group 1] + 0.4} {
                lassign $group x1 x2
                wire m2 [list $x1 [on_grid [expr {$y - $half}]] $x2 [on_grid [expr {$y + $half}]]]
                wire via2 [list [on_grid [expr {$x1 + 0.02}]] [on_grid [expr {$y - 0.15}]] [on_grid [expr {$x2 - 0.02}]] [on_grid [expr {$y + 0.15}]]]
                set group {}
            }
            if {$a >= 1e9} break
            if {[llength $group]} {
                set group [list [lindex $group 0] [expr {max([lindex $group 1], $c)}]]
            } else {
                set group [list $a $c]
            }
        }
    }
}

# Metal4 line from one y to another at x
proc craftdrive::layout::trunk {x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    wire m4 [list [on_grid [expr {$x - $half}]] [on_grid [expr {min($y1, $y2) - 0.25}]] \
        [on_grid [expr {$x + $half}]] [on_grid [expr {max($y1, $y2) + 0.25}]]]
}

# The unit cell: switch, bands, supply grid, trunks and labels
proc craftdrive::layout::draw_unit {record switch probed} {
    variable bands
    variable supply_width
    set plan [plan_heights [plan_unit [craftdrive::drive::devices $record] $switch]]
    set width [dict get $plan width]
    set height [dict get $plan height]

    # Switch along the bottom edge
    lassign [dict get $switch origin] origin_x origin_y
    set dx [dict get $plan switch_dx]
    set dy [expr {-$origin_y}]
    set switch_x [expr {$origin_x + $dx}]
    box [internal $switch_x] 0 [internal $switch_x] 0
    getcell scpa_switch
    set switch_top [expr {[dict get $switch top_edge] + $dy}]

    # Rows, rails and channels
    set rails {}
    foreach band [dict keys $bands] {
        set drawn [draw_rows $plan $band]
        set stubs {}
        foreach device $drawn {
            dict for {terminal box} [dict get $device shape stubs] {
                lappend stubs [list [dict get $device $terminal] $box]
            }
        }
        draw_channel $plan $band $stubs
        foreach rail [band_rails $plan $band] {
            lappend rails $rail
        }
    }

    # Supply straps on metal4 from the switch to the top, stacked onto the
    # metal3 strap of every rail of their own net and onto the channel tracks
    # that take that supply
    set top [expr {$height + 0.3}]
    set labels {}
    foreach strap [dict get $plan straps] {
        lassign $strap net x
        set bottom [expr {$switch_top + 0.3}]
        dict for {pad_net pad} [dict get $switch pads] {
            lassign $pad a b c d
            if {$pad_net eq $net && abs($dx + ($a + $c) / 2.0 - $x) < 0.01} {
                set bottom [expr {$b + $dy}]
            }
        }
        set half [expr {$supply_width / 2.0}]
        set line [list [on_grid [expr {$x - $half}]] [on_grid $bottom] [on_grid [expr {$x + $half}]] [on_grid $top]]
        wire m4 $line
        foreach rail $rails {
            if {[dict get $rail net] ne $net} continue
            lassign [dict get $rail strap] a b c d
            vias [list [lindex $line 0] $b [lindex $line 2] $d] m3 m4
        }
        foreach band [dict keys $bands] {
            if {[dict exists $plan tracks $band $net]} {
                lassign [dict get $plan tracks $band $net] track x1 x2
                if {$x >= $x1 - 0.3 && $x <= $x2 + 0.3} {
                    via_at via3 $x [track_y $plan $band $net] 0.36
                }
            }
        }
        if {![dict exists $labels $net]} {
            dict set labels $net [list [lindex $line 0] [expr {$switch_top + 0.4}] [lindex $line 2] [expr {$switch_top + 1.0}]]
        }
    }

    # Trunks: switch gates jog on metal2 above the switch to a stack and
    # climb to their tracks, other nets join their tracks in every band
    foreach trunk [dict get $plan trunks] {
        lassign $trunk net x from holding exit
        set ys [lmap band $holding {track_y $plan $band $net}]
        if {$from eq "switch"} {
            set y [expr {$switch_top + 0.35}]
            set low [expr {min($x, $exit) - 0.35}]
            set high [expr {max($x, $exit) + 0.35}]
            foreach other [dict get $plan trunks] {
                lassign $other other_net other_x other_from - other_exit
                if {$other_from ne "switch" || $other_net eq $net} continue
                if {$other_exit > $low - 0.5 && $other_exit < $high + 0.5} {
                    error "layout: the jog of $net from its exit at $exit to x = $x would cross the exit of $other_net"
                }
            }
            wire m2 [list [on_grid $low] [on_grid [expr {$switch_top - 0.3}]] [on_grid $high] [on_grid [expr {$y + 0.35}]]]
            vias [list [on_grid [expr {$x - 0.35}]] [on_grid [expr {$y - 0.35}]] [on_grid [expr {$x + 0.35}]] [on_grid [expr {$y + 0.35}]]] m2 m4
            lappend ys $y
        }
        trunk $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        foreach band $holding {
            via_at via3 $x [track_y $plan $band $net] 0.36
        }
    }

    # Labels: supplies on their first strap, PLATE and VDD from the switch,
    # inputs at the left of their tracks, then the probed nets
    foreach net {VSS DVDD VDD2} {
        pin $net m4 [dict get $labels $net] 1
    }
    lassign [dict get $switch plate] a b c d
    set moved [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    wire m3 $moved
    pin PLATE m3 $moved 1

    # VDD on a metal5 rail across the cell, over MN3's drain
    lassign [dict get $switch vdd_pad] a b c d
    set middle [expr {($b + $d) / 2.0 + $dy}]
    set rail [list 0.0 [on_grid [expr {$middle - 0.8}]] $width [on_grid [expr {$middle + 0.8}]]]
    wire m5 $rail
    vias [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]] m4 m5
    pin VDD m5 [list [expr {$a + $dx}] [lindex $rail 1] [expr {$c + $dx}] [lindex $rail 3]] 1
    foreach net [concat {CLK EN MODE} $probed] {
        if {$net in $craftdrive::drive::ports && $net ni {CLK EN MODE}} continue
        if {[info exists labelled($net)]} continue
        set labelled($net) 1
        set band ""
        foreach name [dict keys $bands] {
            if {[dict exists $plan tracks $name $net]} {
                set band $name
                break
            }
        }
        if {$band eq ""} {
            error "layout: net $net has no track in any channel"
        }
        lassign [dict get $plan tracks $band $net] track x1 x2
        set y [track_y $plan $band $net]
        pin $net m3 [list [on_grid [expr {$x1 - 0.05}]] [on_grid [expr {$y - 0.22}]] [on_grid [expr {$x1 + 0.3}]] [on_grid [expr {$y + 0.22}]]] \
            [expr {$net in {CLK EN MODE}}]
    }
    return $plan
}
