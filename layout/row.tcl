# Gain cell row interface

# Cell outline (um), origin at the lower left
set row(width)  34.0
set row(height) 41.5

# Substrate tie ring on vss, ptap and li at every edge, metal 1 along the bottom.
# Its p+ implant reaches 0.125 um past the outline, so a neighbour puts only its own
# vss ptap, or no diffusion, within 0.4 um of the shared edge.
set row(ring) 0.5

# Strap centre heights and widths (um), metal 2 from edge to edge.
# In pga_cell, en keeps its height only at the edges and carries a vss shield between.
array set row_y {vss 0.5 vbn 6.4 en 22.3 vcn 23.1 vtop 36.0 vdd 39.5}
array set row_w {vss 1.0 vbn 0.5 en 0.4 vcn 0.4 vtop 0.8 vdd 1.0}

# Signal pins on metal 2, inputs at the left edge and outputs at the right edge.
# outp leaves at the height of inp and outn at the height of inn, so cells abut.
array set row_y {inp 20.7 inn 21.5 outp 20.7 outn 21.5}
array set row_w {inp 0.4 inn 0.4 outp 0.4 outn 0.4}
