Cerastep gain range at both step ends

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.options klu
.param code=0 word=0 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* record only the outputs
.save v(outp) v(outn)

.control
shell rm -f gains.txt
let supply = @vsupply[dc]

* codes 0 and 15 at step words 0 and 7, altering the word sources rather than resetting
foreach word 0 7
  let step_value = $word
  alter vstep2 dc = supply * floor(step_value / 4)
  alter vstep1 dc = supply * (floor(step_value / 2) - 2 * floor(step_value / 4))
  alter vstep0 dc = supply * (step_value - 2 * floor(step_value / 2))
  foreach code 0 15
    let code_value = $code
    alter vgain3 dc = supply * floor(code_value / 8)
    alter vgain2 dc = supply * (floor(code_value / 4) - 2 * floor(code_value / 8))
    alter vgain1 dc = supply * (floor(code_value / 2) - 2 * floor(code_value / 4))
    alter vgain0 dc = supply * (code_value - 2 * floor(code_value / 2))
    ac lin 1 1meg 1meg
    let gain_db = vdb(outp, outn)
    echo "$word $code $&gain_db" >> gains.txt
    destroy
  end
end
.endc
.end
