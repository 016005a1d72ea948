# Sizing record without its switch devices
cell scpa_unit
request requests/scpa_unit.tcl
caps {scpa_cap_100f {side 6.9}}
drive {}
