# Sizing record for the bench writer, on a request unlike the unit cell's
cell    scpa_half
request tests/cases/bench_request.tcl
load    scpa_cap_50f

switch {
    MN1 {model nfet_g5v0d10v5 w 6 l 0.5 fingers 2}
    MP1 {model pfet_g5v0d10v5 w 14 l 0.5 fingers 2}
    MN3 {model nfet_g5v0d10v5 w 70 l 0.5 fingers 10}
    MP3 {model pfet_g5v0d10v5 w 70 l 0.5 fingers 10}
    MWV {model pfet_g5v0d10v5 w 4 l 0.5 fingers 2}
    MWH {model pfet_g5v0d10v5 w 4 l 0.5 fingers 2}
}

caps {
    scpa_cap_50f {side 4.9}
}
