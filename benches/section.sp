Cerastep four-cell section gain with the bias and step DAC

.include $ROOT/build/netlist/bias_gm.spice
.include $ROOT/build/netlist/dac_amp.spice
.include $ROOT/build/netlist/step_dac.spice
.param enable=1

* bias and DAC from the supply, reference at 1.2 V, load gates on the string top
vsupply vdd 0 {vdd}
vreference vref 0 1.2
xbias vdd 0 vdd vcn vbn vcm vbuf iptat 0 vdd bias_gm
xdac vdd 0 vref vbn iptat s0 s1 s2 s3 s4 s5 s6 s7 n0 n1 n2 n3 n4 n5 n6 n7 vcn 0 vdd step_dac

* step word 7 through 1 kOhm
rs7 s7 vdd 1k
rn7 n7 0 1k
rs0 s0 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rn0 n0 vdd 1k
rn1 n1 vdd 1k
rn2 n2 vdd 1k
rn3 n3 vdd 1k
rn4 n4 vdd 1k
rn5 n5 vdd 1k
rn6 n6 vdd 1k

* section enable and its complement through 1 kOhm
venable enable_drive 0 {vdd*enable}
venable_n enable_n_drive 0 {vdd*(1-enable)}
renable enable_drive en 1k
renable_n enable_n_drive en_n 1k

* differential input from 50 Ohm a side at the section's common mode
vcommon common 0 {vdd-0.8}
vin drive 0 dc 0 ac 1
epositive source_p common drive 0 0.5
enegative source_n common drive 0 -0.5
rsource_p source_p inp 50
rsource_n source_n inn 50

* the section under test, loaded by the next four-cell section, enabled
xdut vdd 0 vdd inp inn outp outn vcn vbn vcm en en_n vdd pga_group4
xnext vdd 0 vdd outp outn nextp nextn vcn vbn vcm vdd 0 vdd pga_group4

.control
* gain at 1 MHz with the section enabled, then bypassed
ac lin 1 1meg 1meg
let gain_db = vdb(outp, outn)
echo "gain_db = $&gain_db"
destroy
alter venable dc = 0
alter venable_n dc = @vsupply[dc]
ac lin 1 1meg 1meg
let bypass_db = vdb(outp, outn)
echo "bypass_db = $&bypass_db"
.endc
.end
