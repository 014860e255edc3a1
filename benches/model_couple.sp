Cerastep model block run: each coupling into its first cell at every step word, settle open and closed

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model_bias.sp
.options klu

* cell enables and the settle switches' gate line through 1 kOhm, and a 0 V sense source in
* the positive input of each coupling
venable enable_drive 0 {vdd}
renable enable_drive en 1k
vsettle settle_drive 0 {vdd}
rsettle settle_drive settle_n 1k

* four-cell section coupling, its first cell and that cell's load
rsource4_p source_p in4p_sense 50
vsense4 in4p_sense in4p 0
rsource4_n source_n in4n 50
xcouple4 0 in4p in4n k4p k4n vcm settle_n pga_couple
xfirst4 vdd 0 vdd k4p k4n a4p a4n vcn vbn en pga_cell
xload4 vdd 0 vdd a4p a4n b4p b4n vcn vbn en pga_cell

* two-cell section coupling
rsource2_p source_p in2p_sense 50
vsense2 in2p_sense in2p 0
rsource2_n source_n in2n 50
xcouple2 0 in2p in2n k2p k2n vcm settle_n pga_couple2
xfirst2 vdd 0 vdd k2p k2n a2p a2n vcn vbn en pga_cell
xload2 vdd 0 vdd a2p a2n b2p b2n vcn vbn en pga_cell

* one-cell section coupling
rsource1_p source_p in1p_sense 50
vsense1 in1p_sense in1p 0
rsource1_n source_n in1n 50
xcouple1 0 in1p in1n k1p k1n vcm settle_n pga_couple1
xfirst1 vdd 0 vdd k1p k1n a1p a1n vcn vbn en pga_cell
xload1 vdd 0 vdd a1p a1n b1p b1n vcn vbn en pga_cell

* output coupling into the buffer and its filter load
rsourceo_p source_p inop_sense 50
vsenseo inop_sense inop 0
rsourceo_n source_n inon 50
xoutcouple 0 inop inon bufp bufn vbuf settle_n out_couple
xbuffer vdd 0 bufp bufn outp outn vbn 0 out_buffer
cload_p outp 0 2p
rload_p outp 0 10k
cload_n outn 0 2p
rload_n outn 0 10k

* record only what the control section reads
.save v(in4p) v(in4n) v(k4p) v(k4n) v(in2p) v(in2n) v(k2p) v(k2n) v(in1p) v(in1n) v(k1p) v(k1n) v(inop) v(inon) v(bufp) v(bufn) i(vsense4) i(vsense2) i(vsense1) i(vsenseo)

.control
shell rm -f model_couple.txt

* gain at the corner probe (first point) and at 1 MHz, every step word
foreach word 0 1 2 3 4 5 6 7
  alter vword dc = $word
  ac lin 3 20k 1meg
  let gain4 = db((v(k4p) - v(k4n)) / (v(in4p) - v(in4n)))
  let gain2 = db((v(k2p) - v(k2n)) / (v(in2p) - v(in2n)))
  let gain1 = db((v(k1p) - v(k1n)) / (v(in1p) - v(in1n)))
  let gaino = db((v(bufp) - v(bufn)) / (v(inop) - v(inon)))
  let low4 = gain4[0]
  let high4 = gain4[2]
  let low2 = gain2[0]
  let high2 = gain2[2]
  let low1 = gain1[0]
  let high1 = gain1[2]
  let lowo = gaino[0]
  let higho = gaino[2]
  echo "couple4 $word $&low4 $&high4" >> model_couple.txt
  echo "couple2 $word $&low2 $&high2" >> model_couple.txt
  echo "couple1 $word $&low1 $&high1" >> model_couple.txt
  echo "out_couple $word $&lowo $&higho" >> model_couple.txt
  let load4 = real(i(vsense4) / (v(in4p) - v(in4n)))
  let load2 = real(i(vsense2) / (v(in2p) - v(in2n)))
  let load1 = real(i(vsense1) / (v(in1p) - v(in1n)))
  let loado = real(i(vsenseo) / (v(inop) - v(inon)))
  let on4 = load4[2]
  let on2 = load2[2]
  let on1 = load1[2]
  let ono = loado[2]
  echo "couple4_load_on $word $&on4" >> model_couple.txt
  echo "couple2_load_on $word $&on2" >> model_couple.txt
  echo "couple1_load_on $word $&on1" >> model_couple.txt
  echo "out_couple_load $word $&ono" >> model_couple.txt
  destroy
end

* the same gains with every settle switch closed
let supply = @vsupply[dc]
alter vsettle dc = 0
foreach word 0 1 2 3 4 5 6 7
  alter vword dc = $word
  ac lin 3 20k 1meg
  let gain4 = db((v(k4p) - v(k4n)) / (v(in4p) - v(in4n)))
  let gain2 = db((v(k2p) - v(k2n)) / (v(in2p) - v(in2n)))
  let gain1 = db((v(k1p) - v(k1n)) / (v(in1p) - v(in1n)))
  let gaino = db((v(bufp) - v(bufn)) / (v(inop) - v(inon)))
  let low4 = gain4[0]
  let high4 = gain4[2]
  let low2 = gain2[0]
  let high2 = gain2[2]
  let low1 = gain1[0]
  let high1 = gain1[2]
  let lowo = gaino[0]
  let higho = gaino[2]
  echo "couple4_settle $word $&low4 $&high4" >> model_couple.txt
  echo "couple2_settle $word $&low2 $&high2" >> model_couple.txt
  echo "couple1_settle $word $&low1 $&high1" >> model_couple.txt
  echo "out_couple_settle $word $&lowo $&higho" >> model_couple.txt
  destroy
end
alter vsettle dc = supply

* input conductance at 1 MHz with the first cells off
alter venable dc = 0
ac lin 3 20k 1meg
let load4 = real(i(vsense4) / (v(in4p) - v(in4n)))
let load2 = real(i(vsense2) / (v(in2p) - v(in2n)))
let load1 = real(i(vsense1) / (v(in1p) - v(in1n)))
let off4 = load4[2]
let off2 = load2[2]
let off1 = load1[2]
echo "couple_load_off $&off4 $&off2 $&off1" >> model_couple.txt
.endc
.end
