Cerastep gain sweep over codes and step words

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.param code=0 word=0 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

.control
shell rm -f gains.txt

* sweep all codes at both step ends
foreach word 0 7
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam word = $word
    alterparam code = $code
    reset
    op
    if $code = 15
      let tail_vds = v(xdut.xs8a.xcell1.sink) - v(xdut.vss_cells)
      echo "tail_vds_w{$word}_v = $&tail_vds"
    end
    ac lin 1 1meg 1meg
    let gain_db = vdb(outp, outn)
    echo "$word $code $&gain_db" >> gains.txt
    destroy all
  end
end

* take the middle step words at full gain
foreach word 1 2 3 4 5 6
  alterparam word = $word
  alterparam code = 15
  reset
  op
  ac lin 1 1meg 1meg
  let gain_db = vdb(outp, outn)
  echo "$word 15 $&gain_db" >> gains.txt
  destroy all
end
.endc
.end
