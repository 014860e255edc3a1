Cerastep passband at maximum gain

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.options klu
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* record only the outputs
.save v(outp) v(outn)

.control
ac dec 40 1k 1g
let gain = vdb(outp, outn)
meas ac peak max gain
let edge = peak - 3
meas ac f_low when gain = edge rise = 1
meas ac f_high when gain = edge fall = last
let f_low_khz = f_low / 1e3
let f_high_mhz = f_high / 1e6
echo "f_low_khz = $&f_low_khz"
echo "f_high_mhz = $&f_high_mhz"
echo "peak_gain_db = $&peak"
wrdata passband.txt gain
.endc
.end
