# Sizing record whose switch lacks the well switch
cell    scpa_unit
request requests/scpa_unit.tcl
load    scpa_cap_100f
switch {
    MN1 {model nfet_g5v0d10v5 w 12 l 0.5 fingers 4}
    MP1 {model pfet_g5v0d10v5 w 28 l 0.5 fingers 4}
    MN3 {model nfet_g5v0d10v5 w 140 l 0.5 fingers 20}
    MP3 {model pfet_g5v0d10v5 w 140 l 0.5 fingers 20}
}
caps {scpa_cap_100f {side 6.9}}
drive {}
