# Deliberately gives one field twice
cell scpa_unit
load_fF 100
load_fF 50
