# Study variant of sizing/scpa_unit.tcl with W tracking the plate in VDD mode (MWR, MWT, MWK).
# A hand-made copy for doc/well_tracking.rst, not a product record: only the switch
# section differs, and the rest must be copied again when the product record changes.
cell    scpa_unit
request requests/scpa_unit.tcl
load    scpa_cap_100f

switch {
    MN1 {model nfet_g5v0d10v5 w 18.99 l 0.5 fingers 3
        why "pulls the plate from VDD2 to 10 % within the target at ss"}
    MP1 {model pfet_g5v0d10v5 w 49.12 l 0.5 fingers 8
        why "charges the plate to 90 % of VDD2 within the target at ss"}
    MN3 {model nfet_g5v0d10v5 w 169.75 l 0.5 fingers 25
        why "in series with MP3 with only VDD of overdrive, so it matches MP3"}
    MP3 {model pfet_g5v0d10v5 w 169.75 l 0.5 fingers 25
        why "charges the plate to 90 % of VDD within the target at ss, its well on W"}
    MWV {model pfet_g5v0d10v5 w 24.28 l 0.5 fingers 4
        why "feeds rail WV from DVDD in VDD mode, as in the product record"}
    MWH {model pfet_g5v0d10v5 w 24.28 l 0.5 fingers 4
        why "holds W at VDD2, sized like MWV"}
    MWR {model pfet_g5v0d10v5 w 24.28 l 0.5 fingers 4
        why "passes WV to W while the plate is low, in series with MWV, and lets go as it rises"}
    MWT {model pfet_g5v0d10v5 w 6.07 l 0.5 fingers 1
        why "pulls W up to the plate once the plate is a threshold above WV"}
    MWK {model pfet_g5v0d10v5 w 6.07 l 0.5 fingers 1
        why "ties WV to W in VDD2 mode"}
}

caps {
    scpa_cap_100f {side 6.9}
    scpa_cap_50f {side 4.9}
    scpa_cap_25f {side 3.45}
}

# Drive path: width and fingers of each device, by gate
drive {
    down_select     {n {3.18 1} p {4.24 2}}
    down_mid        {n {4.24 2} p {8.49 3}}
    down_last       {n {8.49 3} p {17.0 5}}
    z_dummy         {n {3.18 1} p {4.24 2}}
    up_select       {n {4.24 2} p {4.24 2}}
    up_mid          {n {4.24 2} p {8.49 3}}
    up_last         {n {10.6 4} p {29.7 9}}
    y_select        {n {3.18 1} p {4.24 2}}
    y_last          {n {12.72 4} p {21.21 7}}
    gp3_down        {n {63.65 19}}
    z_select        {n {3.18 1} p {4.24 2}}
    z_mid           {n {4.24 2} p {8.49 3}}
    z_last          {n {8.49 3} p {12.72 4}}
    gp3_up          {n {42.51 13}}
    gp3_hold        {p {34.0 10}}
    shift_d         {n {17.0 5} p {3.18 1}}
    shift_u         {n {17.0 5} p {3.18 1}}
    shift_z         {n {17.0 5} p {3.18 1}}
    shift_m         {n {16.8 5} p {3.5 1}}
    shift_d_in      {n {4.23 3} p {8.5 5}}
    shift_u_in      {n {4.23 3} p {8.5 5}}
    shift_z_in      {n {4.23 3} p {8.5 5}}
    shift_m_in      {n {4.2 3} p {8.4 5}}
    mode_b          {n {5.6 2} p {11.2 4}}
    mode_m          {n {2.8 1} p {5.6 2}}
    mode_gn3        {n {6.36 2} p {12.72 4}}
    mode_delay1     {n {0.7 1} p {1.4 1}}
    mode_delay      {n {0.7 1} p {1.4 1}}
    mode_b_delay1   {n {0.7 1} p {1.4 1}}
    mode_b_delay    {n {0.7 1} p {1.4 1}}
    well_h          {n {8.49 3} p {12.72 4}}
    well_v          {n {6.36 2} p {8.49 3}}
    gn3_driver      {n {42.51 13} p {17.0 5}}
    clock_bar       {n {1.4 1} p {2.8 2}}
    enable1         {n {1.4 1} p {5.61 3}}
    enable1_bar     {n {1.4 1} p {2.8 2}}
    enable1_late    {n {1.4 1} p {2.8 2}}
    enable2         {n {1.4 1} p {8.4 5}}
    enable2_bar     {n {1.4 1} p {2.8 2}}
    enable2_late    {n {1.4 1} p {2.8 2}}
    mode_bar        {n {1.4 1} p {2.8 2}}
    gate            {n {5.61 3} p {5.61 3}}
    gate_bar        {n {2.8 2} p {5.61 3}}
    pull_down       {n {8.4 5} p {5.61 3}}
    pull_up_bar     {n {5.61 3} p {5.61 3}}
    pull_up         {n {5.61 3} p {11.22 6}}
    pull_up_late    {n {1.4 1} p {2.8 2}}
    z_phase         {n {5.61 3} p {4.2 3}}
    latch1_en       {tn {1.4 1} tp {1.4 1} in {1.4 1} ip {2.8 2} fna {0.7 1} fnb {0.7 1} fpa {0.7 1} fpb {0.7 1}}
    latch1_mode     {tn {1.4 1} tp {1.4 1} in {1.4 1} ip {2.8 2} fna {0.7 1} fnb {0.7 1} fpa {0.7 1} fpb {0.7 1}}
    latch2_en       {tn {1.4 1} tp {1.4 1} in {1.4 1} ip {2.8 2} fna {0.7 1} fnb {0.7 1} fpa {0.7 1} fpb {0.7 1}}
    latch2_mode     {tn {1.4 1} tp {1.4 1} in {4.2 3} ip {8.4 5} fna {0.7 1} fnb {0.7 1} fpa {0.7 1} fpb {0.7 1}}
}
