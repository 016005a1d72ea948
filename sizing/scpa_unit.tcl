# Sizing record of scpa_unit: first cut, written before `craftdrive size` exists.
# The widths are the smallest set that met all four rise and fall rows at ss in the
# design review's bare-switch runs with ideal 50 ps gate ramps.
cell    scpa_unit
request requests/scpa_unit.tcl
load    scpa_cap_100f

switch {
    MN1 {model nfet_g5v0d10v5 w 12 l 0.5 fingers 4
        why "pulls 124 fF from VDD2 to 10 % within 200 ps at ss with the gate at VDD2"}
    MP1 {model pfet_g5v0d10v5 w 28 l 0.5 fingers 4
        why "charges 124 fF to 90 % of VDD2 within 200 ps at ss, with about 2.3 times MN1 for the hole mobility"}
    MN3 {model nfet_g5v0d10v5 w 140 l 0.5 fingers 20
        why "in series with MP3 with only VDD of overdrive, so it matches MP3 to keep X near VDD during the VDD-mode rise"}
    MP3 {model pfet_g5v0d10v5 w 140 l 0.5 fingers 20
        why "meets the VDD-mode rise at ss with its well on W, where 500 um would be needed with the well at VDD2"}
    MWV {model pfet_g5v0d10v5 w 4 l 0.5 fingers 2
        why "ties W to VDD in VDD mode and has a whole low phase to charge the W well"}
    MWH {model pfet_g5v0d10v5 w 4 l 0.5 fingers 2
        why "ties W to VDD2 in VDD2 mode, sized like MWV"}
}

caps {
    scpa_cap_100f {side 6.9}
    scpa_cap_50f  {side 4.9}
    scpa_cap_25f  {side 3.45}
}

# VDD-domain inverter, the first part of the drive path to be drawn
inverter {
    MN {model nfet_01v8 w 2 l 0.15 fingers 2
        why "drives a level-shifter input pair; fingers of 1 um leave room for the drain strap and its via"}
    MP {model pfet_01v8 w 4 l 0.15 fingers 2
        why "twice MN for the hole mobility, for equal rise and fall"}
}
