* Cerastep model block runs: supply, bias and step DAC with a tap-select drive

* Go straight to gmin stepping. Plain Newton iterations fail at every point of the block runs, and
* the stepping clears every node before it begins.
.options noopiter

* supply, reference, bias and step DAC
vsupply vdd 0 {vdd}
vreference vref 0 1.2
xbias vdd 0 vdd vcn vbn vcm vbuf iptat 0 vdd bias_gm
xdac vdd 0 vref vbn iptat s0 s1 s2 s3 s4 s5 s6 s7 n0 n1 n2 n3 n4 n5 n6 n7 vcn 0 vdd step_dac

* Decode the step word held on node word into tap selects, each through 1 kOhm, so that
* one alter of vword sets a step word.
vword word 0 7
bs0 s0_drive 0 v = {vdd} * (abs(v(word) - 0) < 0.5 ? 1 : 0)
bs1 s1_drive 0 v = {vdd} * (abs(v(word) - 1) < 0.5 ? 1 : 0)
bs2 s2_drive 0 v = {vdd} * (abs(v(word) - 2) < 0.5 ? 1 : 0)
bs3 s3_drive 0 v = {vdd} * (abs(v(word) - 3) < 0.5 ? 1 : 0)
bs4 s4_drive 0 v = {vdd} * (abs(v(word) - 4) < 0.5 ? 1 : 0)
bs5 s5_drive 0 v = {vdd} * (abs(v(word) - 5) < 0.5 ? 1 : 0)
bs6 s6_drive 0 v = {vdd} * (abs(v(word) - 6) < 0.5 ? 1 : 0)
bs7 s7_drive 0 v = {vdd} * (abs(v(word) - 7) < 0.5 ? 1 : 0)
bn0 n0_drive 0 v = {vdd} * (abs(v(word) - 0) < 0.5 ? 0 : 1)
bn1 n1_drive 0 v = {vdd} * (abs(v(word) - 1) < 0.5 ? 0 : 1)
bn2 n2_drive 0 v = {vdd} * (abs(v(word) - 2) < 0.5 ? 0 : 1)
bn3 n3_drive 0 v = {vdd} * (abs(v(word) - 3) < 0.5 ? 0 : 1)
bn4 n4_drive 0 v = {vdd} * (abs(v(word) - 4) < 0.5 ? 0 : 1)
bn5 n5_drive 0 v = {vdd} * (abs(v(word) - 5) < 0.5 ? 0 : 1)
bn6 n6_drive 0 v = {vdd} * (abs(v(word) - 6) < 0.5 ? 0 : 1)
bn7 n7_drive 0 v = {vdd} * (abs(v(word) - 7) < 0.5 ? 0 : 1)
rs0 s0_drive s0 1k
rs1 s1_drive s1 1k
rs2 s2_drive s2 1k
rs3 s3_drive s3 1k
rs4 s4_drive s4 1k
rs5 s5_drive s5 1k
rs6 s6_drive s6 1k
rs7 s7_drive s7 1k
rn0 n0_drive n0 1k
rn1 n1_drive n1 1k
rn2 n2_drive n2 1k
rn3 n3_drive n3 1k
rn4 n4_drive n4 1k
rn5 n5_drive n5 1k
rn6 n6_drive n6 1k
rn7 n7_drive n7 1k

* differential drive, 50 Ohm a side at the section common mode
vcommon common 0 {vdd-0.8}
vin drive 0 dc 0 ac 1
epositive source_p common drive 0 0.5
enegative source_n common drive 0 -0.5
