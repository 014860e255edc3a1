Cerastep input-referred noise at maximum gain

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

.control
* total and per-device noise at 1 MHz
noise v(outp, outn) vin lin 1 1meg 1meg 1
setplot noise1
let irn_nv = 1e9 * inoise_spectrum
echo "irn_nv = $&irn_nv"
print all > noise_parts.txt
.endc
.end
