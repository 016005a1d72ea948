* Wiring without a single device
.subckt scpa_unit PLATE VDD2 VSS
Cw0 PLATE__a_1t0 VSS 2f
Cw1 gp1__a_3t0 VDD2 1f
.ends scpa_unit
