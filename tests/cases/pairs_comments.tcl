# Comment lines are dropped
cell scpa_unit
  # indented comment
load_fF 100
