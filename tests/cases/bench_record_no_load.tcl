# Sizing record without its load capacitor
cell    scpa_unit
request requests/scpa_unit.tcl

switch {
    MN1 {model nfet_g5v0d10v5 w 12 l 0.5 fingers 4}
}

caps {
    scpa_cap_100f {side 6.9}
}

drive {}
