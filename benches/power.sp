Cerastep supply power at maximum gain

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

.control
* settle from the operating point, then average the supply current
tran 2n 4u
meas tran supply_current avg i(vsupply) from = 2u to = 4u
meas tran supply_voltage avg v(vdd) from = 2u to = 4u
let power_mw = -1000 * supply_current * supply_voltage
echo "power_mw = $&power_mw"
.endc
.end
