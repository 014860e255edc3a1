Cerastep gain sweep over codes and step words

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.options klu

* Keep the operating point of each ac analysis, so that the headroom needs no .op of its own
.options keepopinfo

.param code=0 word=0 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* record only the outputs and the first tail, which the control section reads
.save v(outp) v(outn) v(xdut.xs8a.xcell1.sink) v(xdut.vss_cells)

.control
shell rm -f gains.txt
let supply = @vsupply[dc]

* Change the words by altering their sources, because alterparam needs a reset that
* re-reads every model and costs more than the analysis itself.
foreach word 0 7 1 2 3 4 5 6
  let step_value = $word
  alter vstep2 dc = supply * floor(step_value / 4)
  alter vstep1 dc = supply * (floor(step_value / 2) - 2 * floor(step_value / 4))
  alter vstep0 dc = supply * (step_value - 2 * floor(step_value / 2))

  * all codes at both step ends, code 15 alone at the middle step words
  if ($word = 0) | ($word = 7)
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  else
    set codes = ( 15 )
  end
  foreach code $codes
    let code_value = $code
    alter vgain3 dc = supply * floor(code_value / 8)
    alter vgain2 dc = supply * (floor(code_value / 4) - 2 * floor(code_value / 8))
    alter vgain1 dc = supply * (floor(code_value / 2) - 2 * floor(code_value / 4))
    alter vgain0 dc = supply * (code_value - 2 * floor(code_value / 2))

    ac lin 1 1meg 1meg
    let gain_db = vdb(outp, outn)
    echo "$word $code $&gain_db" >> gains.txt

    * first cell's tail headroom at full gain, both step ends
    if ($code = 15) & (($word = 0) | ($word = 7))
      let tail_vds = op1.v(xdut.xs8a.xcell1.sink) - op1.v(xdut.vss_cells)
      echo "tail_vds_w{$word}_v = $&tail_vds"
    end
    destroy all
  end
end
.endc
.end
