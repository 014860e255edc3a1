Cerastep wake-up from power-down under a tone

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice

.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0.15m tone_f1=1meg tone_f2=1meg

* record only what the wake-up script reads
.save v(outp) v(outn) v(xdut.vbn) v(xdut.vcn)

.control
set wr_singlescale
shell rm -f wake.txt

* Raise settle and hold pd from the start, lower pd at 2 us and release settle 4 us later
let supply = @vsupply[dc]
let fall_start = 2e-6
let fall_end = 2.001e-6
let release_start = 6e-6
let release_end = 6.001e-6
alter @vpd[pwl] = [ 0 $&supply $&fall_start $&supply $&fall_end 0 ]
alter @vsettle[pwl] = [ 0 $&supply $&release_start $&supply $&release_end 0 ]
tran 20n 34u 0 50n
let output = v(outp) - v(outn)
let bias_n = v(xdut.vbn)
let control_n = v(xdut.vcn)
wrdata wake.txt output bias_n control_n
.endc
.end
