Cerastep two-tone intermodulation at maximum gain

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

.control
* set each tone for 50 mV peak at the differential output
ac lin 1 10.5meg 10.5meg
let amplitude = 0.05 / mag(v(outp) - v(outn))
let amplitude_mv = 1000 * amplitude
echo "tone_input_mv = $&amplitude_mv"
alterparam tone_a = $&amplitude
reset

* record 2 us after 1 us of settling
tran 0.5n 3u 0 0.5n
let difference = v(outp) - v(outn)
wrdata two_tone.txt difference
.endc
.end
