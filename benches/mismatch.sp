Cerastep mismatch sample at the 3 dB step

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.options klu

* Keep the operating point of each ac analysis, so that code 15 needs no .op of its own
.options keepopinfo

.param code=0 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* record only the outputs
.save v(outp) v(outn)

.control
shell rm -f gains.txt
let supply = @vsupply[dc]

* sweep all codes at step word 7, altering the word sources rather than resetting
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code_value = $code
  alter vgain3 dc = supply * floor(code_value / 8)
  alter vgain2 dc = supply * (floor(code_value / 4) - 2 * floor(code_value / 8))
  alter vgain1 dc = supply * (floor(code_value / 2) - 2 * floor(code_value / 4))
  alter vgain0 dc = supply * (code_value - 2 * floor(code_value / 2))
  ac lin 1 1meg 1meg
  let gain_db = vdb(outp, outn)
  echo "7 $code $&gain_db" >> gains.txt
  if $code = 15
    let offset = 1000 * abs(op1.v(outp) - op1.v(outn))
    echo "offset_mv = $&offset"
  end
  destroy all
end
.endc
.end
