Cerastep model comparison: whole circuit at 1 MHz, every code at both step ends

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.options klu
.param code=0 word=0 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* Start the bias core's cascode gate and the DAC loop's pass gate at the levels that the block
* runs found at this corner. From 0 V these loops need gmin stepping at every point, and one
* point at tt falls back to a transient operating point that costs three minutes.
.nodeset v(xdut.xbias.vpc)=$BIAS_CASCODE_V v(xdut.xdac.vg)=$DAC_PASS_V

* record only the inputs and outputs
.save v(outp) v(outn) v(inp) v(inn)

.control
shell rm -f transistor_gains.txt
let supply = @vsupply[dc]

* Change the words by altering their sources, because alterparam needs a reset that
* re-reads every model.
foreach word 0 7
  let step_value = $word
  alter vstep2 dc = supply * floor(step_value / 4)
  alter vstep1 dc = supply * (floor(step_value / 2) - 2 * floor(step_value / 4))
  alter vstep0 dc = supply * (step_value - 2 * floor(step_value / 2))
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let code_value = $code
    alter vgain3 dc = supply * floor(code_value / 8)
    alter vgain2 dc = supply * (floor(code_value / 4) - 2 * floor(code_value / 8))
    alter vgain1 dc = supply * (floor(code_value / 2) - 2 * floor(code_value / 4))
    alter vgain0 dc = supply * (code_value - 2 * floor(code_value / 2))
    ac lin 3 1meg 2meg
    let gain = vdb(outp, outn) - vdb(inp, inn)
    let point = gain[0]
    echo "$word $code $&point" >> transistor_gains.txt
    destroy
  end
end
.endc
.end
