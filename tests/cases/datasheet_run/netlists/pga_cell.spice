* pga_cell, extracted by Magic
.subckt pga_cell a b
.ends
