# Drive path of scpa_unit: gates, their nets and the devices they expand to
namespace eval craftdrive::drive {
    variable ports {CLK EN MODE PLATE VDD DVDD VDD2 VSS}

    # Nets that a testbench probes, labelled in the top cell of the layout
    variable probed {
        CLK   "carrier clock input"
        EN    "enable input"
        MODE  "mode input, high for VDD2"
        PLATE "bottom plate of the array capacitor"
        VDD   "plate low supply, MN3 only"
        DVDD  "logic supply"
        VDD2  "plate high supply, shifters and drivers"
        VSS   "ground"
        GN1   "MN1 gate"
        GP1   "MP1 gate"
        GP3   "MP3 gate"
        E1    "first latch enable, high while it is transparent"
        E2    "second latch enable, high while it is transparent"
    }

    # Gates in signal order: name, kind, inputs, output, supply, ground, band.
    # A kind of 1.8 V devices sits in the logic band, g5v0d10v5 in the driver band.
    variable gates {
        clock_bar      inv_lv   {CLK}              CLKB     DVDD VSS
        enable1        nor2_lv  {E2D CLKB}         E1       DVDD VSS
        enable1_bar    inv_lv   {E1}               E1B      DVDD VSS
        enable2        nor2_lv  {E1 CLK}           E2       DVDD VSS
        enable2_bar    inv_lv   {E2}               E2B      DVDD VSS
        enable2_late   inv_lv   {E2B}              E2D      DVDD VSS
        latch1_en      latch    {EN E1 E1B}        EN1B     DVDD VSS
        latch1_mode    latch    {MODE E1 E1B}      MODE1B   DVDD VSS
        latch2_en      latch    {EN1B E2 E2B}      EN2      DVDD VSS
        latch2_mode    latch    {MODE1B E2 E2B}    MODE2    DVDD VSS
        gate           nand2_lv {EN2 CLK}          GB       DVDD VSS
        gate_bar       inv_lv   {GB}               G        DVDD VSS
        pull_down      nand2_lv {GB PUI}           PDN      DVDD VSS
        pull_up_bar    nand2_lv {G PDN}            PUN      DVDD VSS
        pull_up        inv_lv   {PUN}              PU       DVDD VSS
        pull_up_late   inv_lv   {PU}               PUI      DVDD VSS
        z_phase        oai21_lv {LATCH2_MODE_S ZLN_B GB} ZLN DVDD VSS
        shift_d_in     inv_lv   {PDN}              PDN_B    DVDD VSS
        shift_u_in     inv_lv   {PU}               PU_B     DVDD VSS
        shift_z_in     inv_lv   {ZLN}              ZLN_B    DVDD VSS
        shift_m_in     inv_lv   {MODE2}            MODE2_B  DVDD VSS
        shift_d        shifter  {PDN PDN_B}        LSD      VDD2 VSS
        shift_u        shifter  {PU PU_B}          LSU      VDD2 VSS
        shift_z        shifter  {ZLN ZLN_B}        LSZ      VDD2 VSS
        shift_m        shifter  {MODE2 MODE2_B}    LSM      VDD2 VSS
        mode_b         inv_hv   {LSM}              MB       VDD2 VSS
        mode_m         inv_hv   {MB}               M        VDD2 VSS
        mode_delay1    inv_hv   {M}                MLB      VDD2 VSS
        mode_delay     inv_hv   {MLB}              MD       VDD2 VSS
        mode_b_delay1  inv_hv   {MB}               MBL      VDD2 VSS
        mode_b_delay   inv_hv   {MBL}              MBD      VDD2 VSS
        well_h         nand2_hv {MD M}             GWH      VDD2 VSS
        well_v         nand2_hv {MBD MB}           GWV      VDD2 VSS
        mode_gn3       inv_hv   {MB}               MG       VDD2 VSS
        gn3_driver     inv_gn3  {MG}               GN3      VDD2 DVDD
        down_select    nand2_hv {VDD2 LSD}         D1       VDD2 VSS
        down_mid       inv_hv   {D1}               D2       VDD2 VSS
        down_last      inv_hv   {D2}               GN1      VDD2 VSS
        up_select      nand3_hv {VDD2 M LSU}       SEL2N    VDD2 VSS
        up_mid         inv_hv   {SEL2N}            U1       VDD2 VSS
        up_last        inv_hv   {U1}               GP1      VDD2 VSS
        y_select       nand2_hv {MB LSU}           SELYN    VDD2 VSS
        y_last         inv_hv   {SELYN}            Y        VDD2 VSS
        z_select       nand2_hv {VDD2 LSZ}         Z1       VDD2 VSS
        z_dummy        nand2_hv {VDD2 LSZ}         ZD       VDD2 VSS
        z_mid          nand2_hv {GWH Z1}           Z2       VDD2 VSS
        z_last         inv_hv   {Z2}               Z        VDD2 VSS
        gp3_down       nmos_hv  {Y VSS}            GP3      VDD2 VSS
        gp3_up         nmos_hv  {Z GP3}            DVDD     VDD2 VSS
        gp3_hold       pmos_hv  {GWH VDD2}         GP3      VDD2 VSS
    }

    # Switch ports, in the order of scpa_switch's subcircuit
    variable switch_nets {PLATE VDD VDD2 VSS GN1 GP1 GN3 GP3 GWV GWH DVDD}

    variable kinds {
        inv_lv   {lv 1} nor2_lv {lv 2} nor3_lv {lv 3} nand2_lv {lv 2} nand3_lv {lv 3} oai21_lv {lv 3} latch {lv 3}
        pmos_lv  {lv 2} shifter {mv 2} inv_hv  {mv 1} inv_ret {mv 1} nand2_hv {mv 2} nand3_hv {mv 3}
        nmos_hv  {mv 2} pmos_hv {mv 2} inv_gn3 {mv 1}
    }
}

# Block of a gate, for the energy deck that feeds each block on its own
proc craftdrive::drive::block {gate} {
    set name [dict get $gate name]
    set kind [dict get $gate kind]
    if {[string match *_lv $kind] || $kind eq "latch"} {
        return logic
    }
    if {$kind eq "shifter"} {
        return shift
    }
    foreach {pattern block} {mode_* mode well_* mode gn3_* mode down_* down up_* up y_* vdd z_* vdd gp3_* vdd} {
        if {[string match $pattern $name]} {
            return $block
        }
    }
    error "drive: gate $name belongs to no block"
}

proc craftdrive::drive::gate_list {} {
    variable gates
    set list {}
    foreach {name kind inputs output supply ground} $gates {
        lappend list [dict create name $name kind $kind inputs $inputs output $output \
            supply $supply ground $ground]
    }
    return $list
}

# Devices of one gate: a list of dicts with name, type (n or p), class (lv or
# mv), the size key in the record and the drain, gate, source and body nets
proc craftdrive::drive::gate_devices {gate} {
    dict with gate {}
    set inner [string toupper $name]
    set devices {}
    set body_p $supply
    set ground_body VSS
    switch -- $kind {
        inv_lv - inv_hv {
            lassign $inputs a
            lappend devices [list N n $output $a $ground $ground_body] [list P p $output $a $supply $body_p]
        }
        inv_ret {
            # Back to DVDD from the VDD2 domain; the PMOS sits in the VDD2 well
            lassign $inputs a
            lappend devices [list N n $output $a $ground VSS] [list P p $output $a $supply VDD2]
        }
        inv_gn3 {
            # Between VDD2 and DVDD: the NMOS source is DVDD, its body the substrate
            lassign $inputs a
            lappend devices [list N n $output $a $ground VSS] [list P p $output $a $supply $supply]
        }
        nand2_lv - nand2_hv {
            lassign $inputs a b
            lappend devices [list NA n [string toupper $name]_S $a $ground $ground_body] [list NB n $output $b [string toupper $name]_S $ground_body] \
                [list PA p $output $a $supply $body_p] [list PB p $output $b $supply $body_p]
        }
        nand3_lv - nand3_hv {
            lassign $inputs a b c
            lappend devices [list NA n ${inner}_S1 $a $ground $ground_body] \
                [list NB n ${inner}_S2 $b ${inner}_S1 $ground_body] [list NC n $output $c ${inner}_S2 $ground_body] \
                [list PA p $output $a $supply $body_p] [list PB p $output $b $supply $body_p] \
                [list PC p $output $c $supply $body_p]
        }
        oai21_lv {
            # NOT((a OR b) AND c), c nearest the output
            lassign $inputs a b c
            lappend devices [list NA n ${inner}_S $a $ground $ground_body] [list NB n ${inner}_S $b $ground $ground_body] \
                [list NC n $output $c ${inner}_S $ground_body] [list PA p ${inner}_T $a $supply $body_p] \
                [list PB p $output $b ${inner}_T $body_p] [list PC p $output $c $supply $body_p]
        }
        nor2_lv {
            lassign $inputs a b
            lappend devices [list NA n $output $a $ground $ground_body] [list NB n $output $b $ground $ground_body] \
                [list PA p ${inner}_S $a $supply $body_p] [list PB p $output $b ${inner}_S $body_p]
        }
        nor3_lv {
            lassign $inputs a b c
            lappend devices [list NA n $output $a $ground $ground_body] [list NB n $output $b $ground $ground_body] \
                [list NC n $output $c $ground $ground_body] [list PA p ${inner}_S1 $a $supply $body_p] \
                [list PB p ${inner}_S2 $b ${inner}_S1 $body_p] [list PC p $output $c ${inner}_S2 $body_p]
        }
        latch {
            # Transmission gate in, inverter out, clocked inverter back while closed
            lassign $inputs d e eb
            set store ${inner}_S
            lappend devices [list TN n $store $e $d $ground_body] [list TP p $store $eb $d $body_p] \
                [list IN n $output $store $ground $ground_body] [list IP p $output $store $supply $body_p] \
                [list FNA n ${inner}_F1 $output $ground $ground_body] [list FNB n $store $eb ${inner}_F1 $ground_body] \
                [list FPA p ${inner}_F2 $output $supply $body_p] [list FPB p $store $e ${inner}_F2 $body_p]
        }
        shifter {
            # Cross-coupled pair over an input pair; the output follows the input
            lassign $inputs a ab
            lappend devices [list NA n ${inner}_B $a $ground $ground_body] [list NB n $output $ab $ground $ground_body] \
                [list PA p ${inner}_B $output $supply $body_p] [list PB p $output ${inner}_B $supply $body_p]
        }
        nmos_hv {
            # A lone device: inputs are gate and source, the output is the drain
            lassign $inputs g s
            lappend devices [list N n $output $g $s VSS]
        }
        pmos_lv - pmos_hv {
            lassign $inputs g s
            lappend devices [list P p $output $g $s $supply]
        }
        default {
            error "drive: gate $name has an unknown kind $kind"
        }
    }
    set result {}
    foreach device $devices {
        lassign $device suffix type drain gate_net source body
        lappend result [dict create name [string toupper $name]_$suffix type $type \
            role [string tolower $suffix] drain $drain gate $gate_net source $source body $body]
    }
    return $result
}

# Every device of the drive path with its model and size from the record
proc craftdrive::drive::devices {record} {
    variable kinds
    if {![dict exists $record drive]} {
        error "sizing record has no drive section"
    }
    set sizes [dict get $record drive]
    set devices {}
    foreach gate [gate_list] {
        set name [dict get $gate name]
        if {![dict exists $sizes $name]} {
            error "sizing record has no drive size for $name"
        }
        set size [dict get $sizes $name]
        set class [lindex [dict get $kinds [dict get $gate kind]] 0]
        foreach device [gate_devices $gate] {
            set type [dict get $device type]
            set role [dict get $device role]
            # A latch and a shifter give each device role its own size
            if {[dict exists $size $role]} {
                set shape [dict get $size $role]
            } elseif {[dict exists $size $type]} {
                set shape [dict get $size $type]
            } else {
                error "drive size of $name has no $type or $role entry"
            }
            lassign $shape width fingers
            if {$fingers eq ""} {
                set fingers 1
            }
            set model [expr {$class eq "lv" ? "${type}fet_01v8" : "${type}fet_g5v0d10v5"}]
            set length [expr {$class eq "lv" ? 0.15 : 0.5}]
            dict set device model $model
            dict set device class $class
            dict set device w $width
            dict set device l $length
            dict set device fingers $fingers
            dict set device gate_name $name
            dict set device block [block $gate]
            lappend devices $device
        }
    }
    return $devices
}

# Probed nets as written next to the netlist: one net a line with what it is
proc craftdrive::drive::probed_text {source} {
    variable probed
    set lines [list "# Nets of scpa_unit that testbenches probe, labelled in the layout's top cell" \
        "# Generated by craftdrive netlist from $source. Do not edit."]
    foreach {net what} $probed {
        lappend lines [format "%-6s %s" $net $what]
    }
    return [join $lines \n]\n
}

proc craftdrive::drive::probed_nets {} {
    variable probed
    return [dict keys $probed]
}

# Probed-net list read back from a file that the netlist writer made
proc craftdrive::drive::read_probed {path} {
    if {![file readable $path]} {
        error "$path: no probed-net list"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^([A-Z][A-Z0-9_]*)\s+\S} $line -> net]} {
            error "$path: cannot read the line \"$line\""
        }
        lappend nets $net
    }
    if {![llength $nets]} {
        error "$path: the probed-net list is empty"
    }
    return $nets
}
