Cerastep settle pairs of the four couplings, each into its own load

.param diff=0.1

* supply, reference, bias and step DAC at step word 7
vsupply vdd 0 {vdd}
vreference vref 0 1.2
xbias vdd 0 vdd vcn vbn vcm vbuf iptat 0 vdd bias_gm
xdac vdd 0 vref vbn iptat s0 s1 s2 s3 s4 s5 s6 s7 n0 n1 n2 n3 n4 n5 n6 n7 vcn 0 vdd step_dac
rs0 s0 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 vdd 1k
rn0 n0 vdd 1k
rn1 n1 vdd 1k
rn2 n2 vdd 1k
rn3 n3 vdd 1k
rn4 n4 vdd 1k
rn5 n5 vdd 1k
rn6 n6 vdd 1k
rn7 n7 0 1k

* cell enables and settle_n through 1 kOhm
venable enable_drive 0 {vdd}
renable enable_drive en 1k
vsettle settle_drive 0 {vdd}
rsettle settle_drive settle_n 1k

* differential drive, 50 Ohm a side at the section common mode
vcommon common 0 {vdd-0.8}
vin drive 0 dc 0 ac 1
epositive source_p common drive 0 0.5
enegative source_n common drive 0 -0.5

* four-cell section coupling into its first cell, loaded by the second
rsource4_p source_p in4p 50
rsource4_n source_n in4n 50
xcouple4 0 in4p in4n k4p k4n vcm settle_n pga_couple
xfirst4 vdd 0 vdd k4p k4n a4p a4n vcn vbn en pga_cell
xload4 vdd 0 vdd a4p a4n b4p b4n vcn vbn en pga_cell

* two-cell section coupling
rsource2_p source_p in2p 50
rsource2_n source_n in2n 50
xcouple2 0 in2p in2n k2p k2n vcm settle_n pga_couple2
xfirst2 vdd 0 vdd k2p k2n a2p a2n vcn vbn en pga_cell
xload2 vdd 0 vdd a2p a2n b2p b2n vcn vbn en pga_cell

* one-cell section coupling
rsource1_p source_p in1p 50
rsource1_n source_n in1n 50
xcouple1 0 in1p in1n k1p k1n vcm settle_n pga_couple1
xfirst1 vdd 0 vdd k1p k1n a1p a1n vcn vbn en pga_cell
xload1 vdd 0 vdd a1p a1n b1p b1n vcn vbn en pga_cell

* output coupling into the buffer and its filter load
rsourceo_p source_p inop 50
rsourceo_n source_n inon 50
xcoupleo 0 inop inon bufp bufn vbuf settle_n out_couple
xbuffer vdd 0 bufp bufn outp outn vbn 0 out_buffer
cload_p outp 0 2p
rload_p outp 0 10k
cload_n outn 0 2p
rload_n outn 0 10k

* Hold the outputs of a second copy of each coupling 0.2 V apart around its own bias, with
* settle_n high, because the in-circuit outputs sit at equal levels and would show no leakage.
ecopy_cm leak_cm 0 vcm 0 1
ecopy_buf leak_buf 0 vbuf 0 1
vleak_cp leak_cp leak_cm {diff}
vleak_cn leak_cn leak_cm {-diff}
vleak_bp leak_bp leak_buf {diff}
vleak_bn leak_bn leak_buf {-diff}
xleak4 0 leak_cp leak_cn leak_cp leak_cn leak_cm vdd pga_couple
xleak2 0 leak_cp leak_cn leak_cp leak_cn leak_cm vdd pga_couple2
xleak1 0 leak_cp leak_cn leak_cp leak_cn leak_cm vdd pga_couple1
xleako 0 leak_bp leak_bn leak_bp leak_bn leak_buf vdd out_couple

.control
* Keep figures in variables, because each analysis starts a new plot
* differential corner with settle off (0), then on (1)
foreach settle 0 1
  if $settle = 1
    alter vsettle dc = 0
  end
  ac dec 50 100 100meg
  let g4 = db((v(k4p) - v(k4n)) / (v(in4p) - v(in4n)))
  let g2 = db((v(k2p) - v(k2n)) / (v(in2p) - v(in2n)))
  let g1 = db((v(k1p) - v(k1n)) / (v(in1p) - v(in1n)))
  let go = db((v(bufp) - v(bufn)) / (v(inop) - v(inon)))
  let t4 = vecmax(g4) - 3.0103
  let t2 = vecmax(g2) - 3.0103
  let t1 = vecmax(g1) - 3.0103
  let to = vecmax(go) - 3.0103
  meas ac corner4 when g4 = $&t4 cross = 1
  meas ac corner2 when g2 = $&t2 cross = 1
  meas ac corner1 when g1 = $&t1 cross = 1
  meas ac corner_out when go = $&to cross = 1
  set couple4_{$settle} = $&corner4
  set couple2_{$settle} = $&corner2
  set couple1_{$settle} = $&corner1
  set out_couple_{$settle} = $&corner_out
  destroy all
end

* Read the switches by their schematic names, so this deck runs with --schematic
* switch resistance at the operating point with settle on
op
set couple4_switch = $&@m.xcouple4.xms.msky130_fd_pr__pfet_01v8_lvt[gds]
set couple2_switch = $&@m.xcouple2.xms.msky130_fd_pr__pfet_01v8_lvt[gds]
set couple1_switch = $&@m.xcouple1.xms.msky130_fd_pr__pfet_01v8_lvt[gds]
set out_couple_switch = $&@m.xcoupleo.xms.msky130_fd_pr__pfet_01v8_lvt[gds]
destroy all

* Take the leakage as the channel and junction currents of each off switch, with either output high
foreach level 0.1 -0.1
  alterparam diff = $level
  reset
  op
  let switch4 = abs(@m.xleak4.xms.msky130_fd_pr__pfet_01v8_lvt[id])
  let switch4 = switch4 + abs(@m.xleak4.xms.msky130_fd_pr__pfet_01v8_lvt[ibd]) + abs(@m.xleak4.xms.msky130_fd_pr__pfet_01v8_lvt[ibs])
  let switch2 = abs(@m.xleak2.xms.msky130_fd_pr__pfet_01v8_lvt[id])
  let switch2 = switch2 + abs(@m.xleak2.xms.msky130_fd_pr__pfet_01v8_lvt[ibd]) + abs(@m.xleak2.xms.msky130_fd_pr__pfet_01v8_lvt[ibs])
  let switch1 = abs(@m.xleak1.xms.msky130_fd_pr__pfet_01v8_lvt[id])
  let switch1 = switch1 + abs(@m.xleak1.xms.msky130_fd_pr__pfet_01v8_lvt[ibd]) + abs(@m.xleak1.xms.msky130_fd_pr__pfet_01v8_lvt[ibs])
  let switcho = abs(@m.xleako.xms.msky130_fd_pr__pfet_01v8_lvt[id])
  let switcho = switcho + abs(@m.xleako.xms.msky130_fd_pr__pfet_01v8_lvt[ibd]) + abs(@m.xleako.xms.msky130_fd_pr__pfet_01v8_lvt[ibs])
  set couple4_leak_{$level} = $&switch4
  set couple2_leak_{$level} = $&switch2
  set couple1_leak_{$level} = $&switch1
  set out_couple_leak_{$level} = $&switcho
  destroy all
end

* Report each coupling and the worst of the four
define larger(a, b) 0.5 * (a + b + abs(a - b))
define smaller(a, b) 0.5 * (a + b - abs(a - b))
let f_off = $couple4_0 / 1e3
let f_on = $couple4_1 / 1e3
let couple4_ratio = $couple4_1 / $couple4_0
let r_on = 1e-3 / $couple4_switch
let couple4_leak = 1e9 * larger($couple4_leak_0.1, $couple4_leak_-0.1)
echo "couple4_off_khz = $&f_off"
echo "couple4_on_khz = $&f_on"
echo "couple4_ratio = $&couple4_ratio"
echo "couple4_switch_kohm = $&r_on"
echo "couple4_leak_na = $&couple4_leak"

let f_off = $couple2_0 / 1e3
let f_on = $couple2_1 / 1e3
let couple2_ratio = $couple2_1 / $couple2_0
let r_on = 1e-3 / $couple2_switch
let couple2_leak = 1e9 * larger($couple2_leak_0.1, $couple2_leak_-0.1)
echo "couple2_off_khz = $&f_off"
echo "couple2_on_khz = $&f_on"
echo "couple2_ratio = $&couple2_ratio"
echo "couple2_switch_kohm = $&r_on"
echo "couple2_leak_na = $&couple2_leak"

let f_off = $couple1_0 / 1e3
let f_on = $couple1_1 / 1e3
let couple1_ratio = $couple1_1 / $couple1_0
let r_on = 1e-3 / $couple1_switch
let couple1_leak = 1e9 * larger($couple1_leak_0.1, $couple1_leak_-0.1)
echo "couple1_off_khz = $&f_off"
echo "couple1_on_khz = $&f_on"
echo "couple1_ratio = $&couple1_ratio"
echo "couple1_switch_kohm = $&r_on"
echo "couple1_leak_na = $&couple1_leak"

let f_off = $out_couple_0 / 1e3
let f_on = $out_couple_1 / 1e3
let out_couple_ratio = $out_couple_1 / $out_couple_0
let r_on = 1e-3 / $out_couple_switch
let out_couple_leak = 1e9 * larger($out_couple_leak_0.1, $out_couple_leak_-0.1)
echo "out_couple_off_khz = $&f_off"
echo "out_couple_on_khz = $&f_on"
echo "out_couple_ratio = $&out_couple_ratio"
echo "out_couple_switch_kohm = $&r_on"
echo "out_couple_leak_na = $&out_couple_leak"

let ratio_min = smaller(smaller(couple4_ratio, couple2_ratio), smaller(couple1_ratio, out_couple_ratio))
let leak_max_na = larger(larger(couple4_leak, couple2_leak), larger(couple1_leak, out_couple_leak))
echo "ratio_min = $&ratio_min"
echo "leak_max_na = $&leak_max_na"
.endc
.end
