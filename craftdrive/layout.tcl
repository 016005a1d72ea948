# Layout procedures, run inside Magic with the sky130A technology
namespace eval craftdrive::layout {
    # Placement of the part being drawn: origin in um and a mirror about the x axis
    variable origin_x 0.0
    variable origin_y 0.0
    variable mirror 0

    # Layer names by device class
    variable layers {
        mv {n {diff mvndiff contact mvndc fet mvnmos tap mvpsd tapc mvpsc}
            p {diff mvpdiff contact mvpdc fet mvpmos tap mvnsd tapc mvnsc}}
        lv {n {diff ndiff contact ndc fet nmos tap psd tapc psc}
            p {diff pdiff contact pdc fet pmos tap nsd tapc nsc}}
    }

    # Distances in um that the drawing keeps (sky130 rule names in brackets)
    variable contact 0.17
    variable contact_gate 0.06
    variable diff_contact 0.06
    variable poly_endcap 0.13
    variable tap_width 0.41
    variable well_margin 0.33
}

proc craftdrive::layout::internal {value} {
    return [expr {round($value * 200.0)}]
}

# Paint one rectangle, given in the coordinates of the part being drawn
proc craftdrive::layout::rect {layer x1 y1 x2 y2} {
    variable origin_x
    variable origin_y
    variable mirror
    if {$mirror} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    set x1 [internal [expr {$x1 + $origin_x}]]
    set x2 [internal [expr {$x2 + $origin_x}]]
    set y1 [internal [expr {$y1 + $origin_y}]]
    set y2 [internal [expr {$y2 + $origin_y}]]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "layout: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    magic::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A rectangle given in local coordinates, returned in cell coordinates
proc craftdrive::layout::place {x1 y1 x2 y2} {
    variable origin_x
    variable origin_y
    variable mirror
    if {$mirror} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    return [list [expr {$x1 + $origin_x}] [expr {$y1 + $origin_y}] \
                [expr {$x2 + $origin_x}] [expr {$y2 + $origin_y}]]
}

proc craftdrive::layout::at {x y {flip 0}} {
    variable origin_x $x
    variable origin_y $y
    variable mirror $flip
}

# Cell-coordinate paint, for routing
proc craftdrive::layout::wire {layer box} {
    at 0 0 0
    rect $layer {*}$box
}

proc craftdrive::layout::pin {name layer box {port 0}} {
    lassign $box x1 y1 x2 y2
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    magic::label $name c $layer
    if {$port} {
        magic::port make
    }
}

# A via stack between two metal levels over a rectangle, with the cut
# areas shrunk so that each metal surrounds them as the rules ask.
proc craftdrive::layout::vias {box from to} {
    set levels {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    # sizes: smallest cut area width and inset from the rectangle
    set inset {mcon 0.06 via1 0.03 via2 0.045 via3 0.06 via4 0.12}
    set smallest {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    if {$first < 0 || $last < 0 || $last <= $first} {
        error "layout: no via stack from $from to $to"
    }
    lassign $box x1 y1 x2 y2
    at 0 0 0
    for {set level $first} {$level < $last} {incr level} {
        set cut [lindex $cuts $level]
        set pad [dict get $inset $cut]
        set size [dict get $smallest $cut]
        if {$x2 - $x1 - 2 * $pad < $size - 1e-6 || $y2 - $y1 - 2 * $pad < $size - 1e-6} {
            error "layout: $cut does not fit in $box"
        }
        rect [lindex $levels $level] $x1 $y1 $x2 $y2
        rect [lindex $levels $level+1] $x1 $y1 $x2 $y2
        rect $cut [expr {$x1 + $pad}] [expr {$y1 + $pad}] [expr {$x2 - $pad}] [expr {$y2 - $pad}]
    }
}

# Fingered MOSFET with its tap ring.  Diffusion runs along x with the gate
# fingers across it; sources take the even contact columns and drains the odd
# ones.  Sources meet on a metal1 bus below the diffusion, drains on a metal2
# strap across it, gates on a poly and metal1 bar above it.  With flip set the
# whole device is mirrored, so the bus faces up.  strap_at places the drain
# strap's middle as a share of the finger (or of the ring's height, so that
# devices of one row line up), and source_stacks puts a via stack to metal3
# on the bus at every source column, reaching down to stack_reach where the
# rail beyond the bus is the source's own net.  Returns the terminal
# rectangles in cell coordinates.
proc craftdrive::layout::mos {x y options} {
    variable layers
    variable contact
    variable contact_gate
    variable diff_contact
    variable poly_endcap
    variable tap_width
    variable well_margin

    set flip 0
    set stub_source 0
    set stub_drain 0
    set ring_width 0.0
    set with_ring 1
    set strap_at 0.5
    set source_stacks 0
    set stack_reach ""
    set gate_at ""
    set drain_at ""
    set drain2_at ""
    dict with options {}
    at $x $y $flip
    set names [dict get $layers $class $type]
    set diff [dict get $names diff]

    set width [expr {double($w) / $fingers}]
    set sd [expr {$contact_gate + $contact + $contact_gate}]
    set pitch [expr {$sd + $l}]
    set length [expr {$fingers * $l + ($fingers + 1) * $sd}]

    # diffusion, gates, poly
    rect $diff 0 0 $length $width
    set bar_bottom [expr {$width + 0.25}]
    set bar_top [expr {$width + 0.52}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$sd + $finger * $pitch}]
        set right [expr {$left + $l}]
        rect poly $left -$poly_endcap $right $bar_bottom
        rect [dict get $names fet] $left 0 $right $width
    }
    set first_gate $sd
    set last_gate [expr {$sd + ($fingers - 1) * $pitch + $l}]
    set bar_left [expr {$first_gate - 0.1}]
    set bar_right [expr {$last_gate + 0.1}]
    rect poly $bar_left $bar_bottom $bar_right $bar_top
    rect pc [expr {$bar_left + 0.08}] [expr {$bar_bottom + 0.05}] \
        [expr {$bar_right - 0.08}] [expr {$bar_top - 0.05}]
    rect li $bar_left [expr {$bar_bottom + 0.05}] $bar_right [expr {$bar_top - 0.05}]
    set gate_box [list [expr {$bar_left + 0.02}] [expr {$bar_bottom + 0.02}] \
                      [expr {$bar_right - 0.02}] [expr {$bar_top + 0.01}]]
    rect m1 {*}$gate_box
    rect mcon [expr {$bar_left + 0.08}] [expr {$bar_bottom + 0.05}] \
        [expr {$bar_right - 0.08}] [expr {$bar_top - 0.05}]

    # source and drain columns. The drains meet on a narrow metal2 strap across
    # the fingers rather than a plate over the whole device, to keep the drain
    # net's coupling to the source columns small.
    set strap [expr {max(0.26, min(0.8, $width - 0.2))}]
    set middle [expr {min(max(max($width, $ring_width) * $strap_at, 0.1 + $strap / 2.0), $width - 0.1 - $strap / 2.0)}]
    set strap_bottom [expr {round(($middle - $strap / 2.0) * 200.0) / 200.0}]
    set strap_top [expr {$strap_bottom + $strap}]
    set bus_bottom -0.75
    set bus_top -0.3
    set stack_bottom [expr {$stack_reach eq "" ? $bus_bottom : min($stack_reach, $bus_bottom)}]
    set stacks {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set left [expr {$column * $pitch + $contact_gate}]
        set right [expr {$left + $contact}]
        rect [dict get $names contact] $left $diff_contact $right [expr {$width - $diff_contact}]
        rect li $left [expr {$diff_contact - 0.08}] $right [expr {$width - $diff_contact + 0.08}]
        rect mcon $left $diff_contact $right [expr {$width - $diff_contact}]
        set metal_left [expr {$left - 0.045}]
        set metal_right [expr {$right + 0.045}]
        if {$column % 2 == 0} {
            rect m1 $metal_left $bus_bottom $metal_right $width
            set centre [expr {($left + $right) / 2.0}]
            lappend stacks [place [expr {$centre - 0.2}] $stack_bottom [expr {$centre + 0.2}] $bus_top]
        } else {
            rect m1 $metal_left 0 $metal_right $width
            rect via1 $metal_left $strap_bottom $metal_right $strap_top
        }
    }
    set bus_left 0.015
    set bus_right [expr {$fingers * $pitch + $contact_gate + $contact + 0.045}]
    set bus_box [list $bus_left $bus_bottom $bus_right $bus_top]
    rect m1 {*}$bus_box
    set plate_box [list $bus_left $strap_bottom $bus_right $strap_top]

    # Stubs for routing: the source leaves from a bus extension left of the
    # diffusion, the drain from a strap extension right of it, the gate from
    # the middle of its bar. All three run on metal2 past the bar's side.
    set stubs [dict create]
    if {$stub_source} {
        rect m1 -0.36 $bus_bottom $bus_left $bus_top
        set bus_middle [expr {($bus_bottom + $bus_top) / 2.0}]
        rect via1 -0.33 [expr {$bus_middle - 0.13}] -0.07 [expr {$bus_middle + 0.13}]
        dict set stubs source [list -0.37 $bus_bottom -0.03 $bus_top]
    }
    if {$stub_drain} {
        if {$drain_at eq ""} {
            set drain_at [expr {$length + 0.14}]
        }
        set first_drain [expr {$pitch + $contact_gate - 0.095}]
        set plate_box [list $first_drain $strap_bottom [expr {max($bus_right, $drain_at + 0.17)}] $strap_top]
        dict set stubs drain [list [expr {$drain_at - 0.17}] $strap_bottom [expr {$drain_at + 0.17}] $strap_top]
        if {$drain2_at ne ""} {
            dict set stubs drain2 [list [expr {$drain2_at - 0.17}] $strap_bottom [expr {$drain2_at + 0.17}] $strap_top]
        }
    }
    rect m2 {*}$plate_box

    # tap ring, or for a device in a row only its outline
    set inner_left -0.45
    set inner_right [expr {$length + 0.45}]
    set inner_bottom -1.05
    set inner_top [expr {max($width, $ring_width) + 0.8}]
    if {$with_ring} {
        set ring [ring $names $inner_left $inner_bottom $inner_right $inner_top]
    } else {
        set ring [dict create outer [list -0.4 $bus_bottom [expr {$length + 0.4}] [expr {$width + 0.53}]] metal {}]
    }

    set middle [expr {$gate_at eq "" ? round(($bar_left + $bar_right) * 100.0) / 200.0 : $gate_at}]
    if {$stub_source || $stub_drain} {
        rect m1 [expr {$middle - 0.16}] [lindex $gate_box 1] [expr {$middle + 0.16}] [lindex $gate_box 3]
        rect via1 [expr {$middle - 0.13}] [lindex $gate_box 1] [expr {$middle + 0.13}] [lindex $gate_box 3]
        dict set stubs gate [list [expr {$middle - 0.17}] [lindex $gate_box 1] [expr {$middle + 0.17}] [lindex $gate_box 3]]
    }
    set placed_stubs [dict create]
    dict for {terminal box} $stubs {
        dict set placed_stubs $terminal [place {*}$box]
    }

    set result [dict create \
        source [place {*}$bus_box] drain [place {*}$plate_box] gate [place {*}$gate_box] \
        ring [place {*}[dict get $ring outer]] ring_metal [dict get $ring metal] \
        length $length width $width stubs $placed_stubs stacks [expr {$source_stacks ? $stacks : {}}]]
    if {$type eq "p"} {
        set outer [dict get $ring outer]
        lassign $outer x1 y1 x2 y2
        dict set result well [place [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
                                  [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]]
    }
    at 0 0 0

    # Stacks to metal3 on the bus, each on its own source column
    if {$source_stacks} {
        foreach stack $stacks {
            vias $stack m1 m3
        }
    }
    return $result
}

# Rectangular frame of one layer between an outer and an inner rectangle
proc craftdrive::layout::frame {layer outer inner} {
    lassign $outer a b c d
    lassign $inner e f g h
    rect $layer $a $b $c $f
    rect $layer $a $h $c $d
    rect $layer $a $f $e $h
    rect $layer $g $f $c $h
}

# Tap ring whose inside edge is the given rectangle, in local coordinates.
# Contact stripes stop short of the corners so that the cuts keep their spacing.
proc craftdrive::layout::ring {names x1 y1 x2 y2} {
    variable tap_width
    set tap [dict get $names tap]
    set tapc [dict get $names tapc]
    set t $tap_width
    set X1 [expr {$x1 - $t}]
    set Y1 [expr {$y1 - $t}]
    set X2 [expr {$x2 + $t}]
    set Y2 [expr {$y2 + $t}]

    frame $tap [list $X1 $Y1 $X2 $Y2] [list $x1 $y1 $x2 $y2]

    # contacts on each side
    set stripes [list \
        [list [expr {$X1 + 0.12}] [expr {$Y1 + 0.12}] [expr {$X2 - 0.12}] [expr {$y1 - 0.12}]] \
        [list [expr {$X1 + 0.12}] [expr {$y2 + 0.12}] [expr {$X2 - 0.12}] [expr {$Y2 - 0.12}]] \
        [list [expr {$X1 + 0.12}] [expr {$y1 + 0.3}] [expr {$x1 - 0.12}] [expr {$y2 - 0.3}]] \
        [list [expr {$x2 + 0.12}] [expr {$y1 + 0.3}] [expr {$X2 - 0.12}] [expr {$y2 - 0.3}]]]
    foreach stripe $stripes {
        rect $tapc {*}$stripe
    }

    # local interconnect and metal1 over the ring
    foreach {layer inset} {li 0.04 m1 0.06} {
        frame $layer [grow [list $X1 $Y1 $X2 $Y2] -$inset] [grow [list $x1 $y1 $x2 $y2] $inset]
    }
    foreach stripe $stripes {
        rect mcon {*}$stripe
    }

    # metal1 of the bottom side, in cell coordinates, for the body connection
    set metal [place [expr {$X1 + 0.06}] [expr {$Y1 + 0.06}] [expr {$X2 - 0.06}] [expr {$y1 - 0.06}]]
    return [dict create outer [list $X1 $Y1 $X2 $Y2] metal $metal]
}

# Metal1 joining a device's source bus to its tap ring, for a source on the body
proc craftdrive::layout::tie {device} {
    lassign [dict get $device source] x1 y1 x2 y2
    lassign [dict get $device ring_metal] a b c d
    if {$b < $y1} {
        wire m1 [list $x1 $d $x2 $y1]
    } else {
        wire m1 [list $x1 $y2 $x2 $b]
    }
}

proc craftdrive::layout::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc craftdrive::layout::span {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# Start a new cell in Magic, empty
proc craftdrive::layout::start {name} {
    load $name -force
    select top cell
    erase *
    snap internal
    box 0 0 0 0
}

# Write GDS and LEF of the edited cell
proc craftdrive::layout::finish {name outdir} {
    file mkdir [file join $outdir gds] [file join $outdir lef]
    select top cell
    feedback clear
    gds write [file join $outdir gds $name.gds]
    for {set entry 1} {$entry <= [feedback count]} {incr entry} {
        feedback find $entry
        puts "layout: $name: [feedback why] at [lmap value [box values] {expr {$value / 200.0}}]"
    }
    lef write [file join $outdir lef $name.lef]
}

# Outer extent of a device's tap ring about its origin, without drawing it
proc craftdrive::layout::extent {options} {
    variable contact
    variable contact_gate
    set flip 0
    set ring_width 0.0
    dict with options {}
    set width [expr {max(double($w) / $fingers, $ring_width)}]
    set sd [expr {2 * $contact_gate + $contact}]
    set length [expr {$fingers * $l + ($fingers + 1) * $sd}]
    set bottom -1.46
    set top [expr {$width + 1.21}]
    if {$flip} {
        lassign [list [expr {-$top}] [expr {-$bottom}]] bottom top
    }
    return [list -0.86 $bottom [expr {$length + 0.86}] $top]
}

# Metal2 strip from a device's gate bar out to a given y, with the via on the bar
proc craftdrive::layout::gate_exit {device edge} {
    lassign [dict get $device gate] x1 y1 x2 y2
    set middle [expr {round(($x1 + $x2) * 100.0) / 200.0}]
    set via [list [expr {$middle - 0.13}] $y1 [expr {$middle + 0.13}] $y2]
    wire via1 $via
    if {$edge > $y2} {
        set strip [list [expr {$middle - 0.16}] $y1 [expr {$middle + 0.16}] $edge]
        set pin [list [expr {$middle - 0.16}] [expr {$edge - 0.3}] [expr {$middle + 0.16}] $edge]
    } else {
        set strip [list [expr {$middle - 0.16}] $edge [expr {$middle + 0.16}] $y2]
        set pin [list [expr {$middle - 0.16}] $edge [expr {$middle + 0.16}] [expr {$edge + 0.3}]]
    }
    wire m2 $strip
    return $pin
}

# Bottom-plate switch in one row along the edge where PLATE leaves: MN3, the
# W well with MP3 and MWV, the VDD2 well with MWH and MP1, then MN1. Every
# gate bar faces up to the drivers, every source bus faces the plate edge
# and carries a metal3 strap with a via stack on each source column, and the
# drain straps sit high on the plate's devices and low on the others, so
# that the PLATE band on metal3 crosses no other drain.
proc craftdrive::layout::draw_switch {record} {
    variable well_margin
    set devices [dict get $record switch]
    foreach name {MWR MWK MWT} {
        if {[dict exists $devices $name]} {
            error "layout: the switch is drawn without the W-tracking devices, and the record has $name"
        }
    }
    set names {MN3 MP3 MWV MWH MP1 MN1}
    set tallest 0.0
    foreach name $names {
        set options [dict get $devices $name]
        set tallest [expr {max($tallest, double([dict get $options w]) / [dict get $options fingers])}]
    }
    foreach name $names {
        set options [dict get $devices $name]
        set spec($name) [dict create type [string index [dict get $options model] 0] class mv \
            w [dict get $options w] l [dict get $options l] fingers [dict get $options fingers] \
            ring_width $tallest source_stacks 1 \
            strap_at [expr {$name in {MN1 MP1 MP3} ? 0.75 : 0.25}]]
        # Sources on their body stack down to the ring's metal too
        if {$name in {MN1 MP1 MWH}} {
            dict set spec($name) stack_reach -1.4
        }
        set size($name) [extent $spec($name)]
    }

    # Columns: a ring-to-ring gap where the substrate meets a well, rings
    # shared inside a well, and the well spacing between the two wells
    set np_gap [expr {0.5 + $well_margin}]
    set well_gap [expr {2.1 + 2 * $well_margin}]
    set x(MN3) [expr {-[lindex $size(MN3) 0]}]
    set x(MP3) [expr {$x(MN3) + [lindex $size(MN3) 2] + $np_gap - [lindex $size(MP3) 0]}]
    set x(MWV) [expr {$x(MP3) + [lindex $size(MP3) 2] - 0.41 - [lindex $size(MWV) 0]}]
    set x(MWH) [expr {$x(MWV) + [lindex $size(MWV) 2] + $well_gap - [lindex $size(MWH) 0]}]
    set x(MP1) [expr {$x(MWH) + [lindex $size(MWH) 2] - 0.41 - [lindex $size(MP1) 0]}]
    set x(MN1) [expr {$x(MP1) + [lindex $size(MP1) 2] + $np_gap - [lindex $size(MN1) 0]}]
    foreach name $names {
        set drawn($name) [mos [on_grid $x($name)] 0.0 $spec($name)]
    }

    # wells, and sources on their bodies
    wire nwell [grow [span [dict get $drawn(MP3) ring] [dict get $drawn(MWV) ring]] $well_margin]
    wire nwell [grow [span [dict get $drawn(MWH) ring] [dict get $drawn(MP1) ring]] $well_margin]
    foreach name {MN1 MP1 MWH} {
        tie $drawn($name)
    }

    # Metal3 over each source bus, down over the ring's bottom side
    set ring_bottom [lindex [dict get $drawn(MN3) ring] 1]
    foreach name $names {
        lassign [dict get $drawn($name) source] a b c d
        set strap($name) [list $a $ring_bottom $c $d]
        wire m3 $strap($name)
    }

    # X on metal3 from MN3's sources to MP3's, and VDD2 from MWH's to MP1's
    foreach {from to} {MN3 MP3 MWH MP1} {
        lassign $strap($from) a b c d
        lassign $strap($to) e f g h
        wire m3 [list $c $b $e $d]
    }

    # VSS along the bottom from MN3's ring to MN1's, under the wells
    lassign [dict get $drawn(MN3) ring] a b c d
    lassign [dict get $drawn(MN1) ring] e f g h
    set vss_line [list [expr {$a + 0.06}] [expr {$b - 0.7}] [expr {$g - 0.06}] [expr {$b - 0.3}]]
    wire m1 $vss_line
    wire m1 [list [expr {$a + 0.06}] [expr {$b - 0.7}] [expr {$a + 0.6}] [expr {$b + 0.35}]]
    wire m1 [list [expr {$g - 0.6}] [expr {$b - 0.7}] [expr {$g - 0.06}] [expr {$b + 0.35}]]

    # VDD on metal3 over MN3's drain strap, and a metal4 pad in its middle
    # for the VDD rail on metal5 that the unit cell runs across
    set vdd_plate [dict get $drawn(MN3) drain]
    vias $vdd_plate m2 m3
    lassign $vdd_plate a b c d
    set middle [on_grid [expr {($a + $c) / 2.0}]]
    set height [expr {($b + $d) / 2.0}]
    set vdd_pad [list [expr {$middle - 1.2}] [on_grid [expr {$height - 0.8}]] [expr {$middle + 1.2}] [on_grid [expr {$height + 0.8}]]]
    vias [list [expr {$middle - 1.1}] $b [expr {$middle + 1.1}] $d] m3 m4
    wire m4 $vdd_pad

    # W: MWV's and MWH's drain straps on metal2 to the W ring's right side
    lassign [dict get $drawn(MWV) ring] p q r t
    lassign [dict get $drawn(MWV) drain] a b c d
    lassign [dict get $drawn(MWH) drain] e f g h
    set w_strap [list $a $b $e $d]
    wire m2 $w_strap
    wire via1 [list [expr {$r - 0.34}] $b [expr {$r - 0.08}] $d]

    # PLATE: a metal3 band over the high drain straps, and a drop on metal3
    # to the bottom edge in the gap between MP1 and MN1
    lassign [dict get $drawn(MP3) drain] a b c d
    lassign [dict get $drawn(MN1) drain] e f g h
    set plate_band [list $a $b $g $d]
    wire m3 $plate_band
    foreach name {MP3 MP1 MN1} {
        vias [dict get $drawn($name) drain] m2 m3
        lassign [dict get $drawn($name) drain] a b c d
        wire m3 [list $a [expr {min($b, [lindex $plate_band 1])}] $c [expr {max($d, [lindex $plate_band 3])}]]
    }
    lassign [dict get $drawn(MP1) ring] a b c d
    lassign [dict get $drawn(MN1) ring] e f g h
    set middle [on_grid [expr {($c + $e) / 2.0}]]
    set bottom_edge [expr {[lindex $vss_line 1] - 0.3}]
    set plate_drop [list [expr {$middle - 0.5}] $bottom_edge [expr {$middle + 0.5}] [lindex $plate_band 3]]
    wire m3 $plate_drop

    # Gates up to the top edge
    set top_edge [expr {[lindex [dict get $drawn(MN3) ring] 3] + 0.6}]
    set pins [dict create]
    foreach {name gate} {MN1 GN1 MP1 GP1 MN3 GN3 MP3 GP3 MWV GWV MWH GWH} {
        dict set pins $gate [gate_exit $drawn($name) $top_edge]
    }

    # Supply pads on metal4, clear of the gate exits: VDD2 over the ring
    # column that MWH and MP1 share, DVDD in the gap between the wells and VSS
    # right of MN1, each on its source strap drawn out to it
    set pads [dict create]
    lassign [dict get $drawn(MWH) ring] a b c d
    set centre(VDD2) [on_grid [expr {$c - 0.205}]]
    lassign [dict get $drawn(MWV) ring] a b c d
    lassign [dict get $drawn(MWH) ring] e f g h
    set centre(DVDD) [on_grid [expr {($c + $e) / 2.0}]]
    lassign [dict get $drawn(MN1) ring] a b c d
    set centre(VSS) [on_grid [expr {$c + 0.6}]]
    foreach {net name} {VDD2 MWH DVDD MWV VSS MN1} {
        lassign $strap($name) a b c d
        set pad [list [expr {$centre($net) - 0.4}] $b [expr {$centre($net) + 0.4}] $d]
        wire m3 [span $strap($name) $pad]
        vias $pad m3 m4
        dict set pads $net $pad
    }

    # labels: ports on metal in the top cell, then the inner nets
    foreach name {GN1 GP1 GN3 GP3 GWV GWH} {
        pin $name m2 [dict get $pins $name] 1
    }
    dict for {net pad} $pads {
        pin $net m4 $pad 1
    }
    lassign $plate_drop a b c d
    set plate_pin [list $a $b $c [expr {$b + 0.6}]]
    pin PLATE m3 $plate_pin 1
    pin VDD m3 $vdd_plate 1
    pin X m3 $strap(MN3)
    pin W m2 $w_strap

    return [dict create gates $pins pads $pads plate $plate_pin plate_band $plate_band vdd $vdd_plate \
        vdd_pad $vdd_pad top_edge $top_edge bottom_edge $bottom_edge]
}

# MIM capacitor cell: metal3 bottom plate (BOT) with a tab for its pin, the
# capm top plate (TOP) reached through mimcc to metal4
proc craftdrive::layout::capacitor {side} {
    set margin 0.14
    set tab 1.0
    at 0 0 0
    rect m3 -$margin -$margin [expr {$side + $margin + $tab}] [expr {$side + $margin}]
    rect mimcap 0 0 $side $side
    rect mimcc 0.3 0.3 [expr {$side - 0.3}] [expr {$side - 0.3}]
    rect m4 0 0 $side $side
    pin TOP m4 [list 0 0 $side $side] 1
    pin BOT m3 [list [expr {$side + $margin}] -$margin [expr {$side + $margin + $tab}] [expr {$side + $margin}]] 1
}


# Draw every cell of a sizing record and write GDS and LEF under outdir
proc craftdrive::layout::build {record outdir probed} {
    set cells {}
    start scpa_switch
    set switch [draw_switch $record]
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set switch origin [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    dict set switch size [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    finish scpa_switch $outdir
    lappend cells scpa_switch
    dict for {name options} [dict get $record caps] {
        start $name
        capacitor [dict get $options side]
        finish $name $outdir
        lappend cells $name
    }
    start scpa_unit
    draw_unit $record $switch $probed
    select top cell
    lassign [box values] x1 y1 x2 y2
    set area [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]
    puts [format "layout: scpa_unit is %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    puts "layout: [craftdrive::floor::report $record $area]"
    finish scpa_unit $outdir
    lappend cells scpa_unit
    return $cells
}

# Entry point inside Magic: draw the cells of one record
proc craftdrive::layout::main {record_path outdir probed_path} {
    set record [craftdrive::record::read $record_path]
    set cells [build $record $outdir [craftdrive::drive::read_probed $probed_path]]
    puts "layout: wrote [join $cells {, }] under $outdir"
}
