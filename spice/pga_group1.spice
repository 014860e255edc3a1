* Cerastep one-cell section

.subckt pga_group1 vdd vss vtop inp inn outp outn vcn vbn vcm en en_n settle_n

* Couple the input to vcm
xcouple vss inp inn cp cn vcm settle_n pga_couple1

* Amplify
xcell1 vdd vss vtop cp cn c1p c1n vcn vbn en pga_cell

* Pass the cells or the section input
xmux vdd vss c1p c1n inp inn outp outn en en_n pga_mux

.ends pga_group1
