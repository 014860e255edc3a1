* Cerastep top level

.subckt cerastep vdd vss inp inn outp outn vref gain3 gain2 gain1 gain0 step2 step1 step0 load rst_n
+ pd settle

* supply wiring estimates, metal 3 at about 0.047 Ohm/sq
* The cells' share is a pessimistic 3 Ohm and 1.5 Ohm, because their current grows with the code
* and any drop between the string top and the load gates would bend the gain line.
Rvdd_cells vdd vdd_cells sky130_fd_pr__res_generic_m3 w=10 l=640
Rvss_cells vss vss_cells sky130_fd_pr__res_generic_m3 w=10 l=320
Rvdd_analog vdd vdd_analog sky130_fd_pr__res_generic_m3 w=10 l=106
Rvss_analog vss vss_analog sky130_fd_pr__res_generic_m3 w=10 l=106
Rvdd_logic vdd vdd_logic sky130_fd_pr__res_generic_m3 w=4 l=43
Rvss_logic vss vss_logic sky130_fd_pr__res_generic_m3 w=4 l=43

* load-gate line from the string top, carrying gate current only
Rvtop vdd_analog vtop sky130_fd_pr__res_generic_m3 w=1 l=200

* control
xctrl vdd_logic vss_logic gain3 gain2 gain1 gain0 step2 step1 step0 load rst_n pd settle
+ en3 en2 en1 en0 en_n3 en_n2 en_n1 en_n0
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
+ pd_on pd_off settle_on settle_off
+ cerastep_ctrl

* bias and step DAC
xbias vdd_analog vss_analog vtop vcn vbn vcm vbuf iptat pd_on pd_off bias_gm
xdac vdd_analog vss_analog vref vbn iptat sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vcn pd_on pd_off step_dac

* gain chain, largest group first
xs8a vdd_cells vss_cells vtop inp inn s8ap s8an vcn vbn vcm en3 en_n3 settle_off pga_group4
xs8b vdd_cells vss_cells vtop s8ap s8an s8bp s8bn vcn vbn vcm en3 en_n3 settle_off pga_group4
xs4 vdd_cells vss_cells vtop s8bp s8bn s4p s4n vcn vbn vcm en2 en_n2 settle_off pga_group4
xs2 vdd_cells vss_cells vtop s4p s4n s2p s2n vcn vbn vcm en1 en_n1 settle_off pga_group2
xs1 vdd_cells vss_cells vtop s2p s2n s1p s1n vcn vbn vcm en0 en_n0 settle_off pga_group1

* output coupling and buffer
xcpl vss_cells s1p s1n bufp bufn vbuf settle_off out_couple
xbuf vdd_cells vss_cells bufp bufn outp outn vbn pd_on out_buffer

* bias line wire estimates across the chain
Cw_vbn vbn vss_analog 0.2p
Cw_vcn vcn vdd_analog 0.3p
Cw_vcm vcm vss_analog 0.2p
Cw_vtop vtop vss_analog 0.2p
.ends
