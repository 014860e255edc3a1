* Cerastep four-cell section

.subckt pga_group4 vdd vss vtop inp inn outp outn vcn vbn vcm en en_n settle_n

* Couple the input to vcm
xcouple vss inp inn cp cn vcm settle_n pga_couple

* Cascade the gain cells
xcell1 vdd vss vtop cp cn c1p c1n vcn vbn en pga_cell
xcell2 vdd vss vtop c1p c1n c2p c2n vcn vbn en pga_cell
xcell3 vdd vss vtop c2p c2n c3p c3n vcn vbn en pga_cell
xcell4 vdd vss vtop c3p c3n c4p c4n vcn vbn en pga_cell

* Pass the cells or the section input
xmux vdd vss c4p c4n inp inn outp outn en en_n pga_mux

.ends pga_group4
