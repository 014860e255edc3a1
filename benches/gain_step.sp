Cerastep gain change under a tone

.include $ROOT/benches/dut.spice
.param code=0 word=7 cm_high=0 vcm_in={0.3+cm_high*(vdd-0.6)} tone_a=0.15m tone_f1=1meg tone_f2=1meg
.param code_from=0 code_to=15 switch=2u span=62u

.include $ROOT/benches/word_change.spice

* power-down and fast settling off
vpd pd_drive 0 0
rpd pd_drive pd 1k
vsettle settle_drive 0 0
rsettle settle_drive settle 1k

* Tighten the truncation error test, so that the steps resolve the 20 ns glitch at the word change.
* At the default trtol of 7 the glitch of a 7 to 8 change at slow_hot read 81 mV against 9.4 mV with
* a 0.5 ns cap, and its tail set that record's tone-swing figure. The run time is unchanged.
.options trtol=1

* record only what the settling script reads
.save v(outp) v(outn) v(xdut.vbn) v(xdut.vcn)

.control
set wr_singlescale
shell rm -f step_*.txt

* both word changes at both ends of the input common-mode range
foreach common 0 1
  alterparam cm_high = $common
  foreach change 0 1
    if $change = 0
      alterparam code_from = 0
      alterparam code_to = 15
    else
      alterparam code_from = 7
      alterparam code_to = 8
    end
    reset

    * Cap the step at 62.5 ns, 16 points a tone period. With trtol 1 the settling figures read within
    * 0.06 us of a 20 ns cap at tt, slow_hot, fast_hot and slow_cold sample 4.
    tran 20n 62u 0 62.5n
    let output = v(outp) - v(outn)
    let bias_n = v(xdut.vbn)
    let control_n = v(xdut.vcn)
    wrdata step_{$common}_{$change}.txt output bias_n control_n
    destroy all
  end
end
.endc
.end
