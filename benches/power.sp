Cerastep supply power at maximum gain

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* record only the supply
.save v(vdd) i(vsupply)

.control
* Settle from the operating point, then average the supply current. With no tone the circuit is
* quiescent, so a 50 ns step resolves all that moves.
tran 2n 4u 0 50n
meas tran supply_current avg i(vsupply) from = 2u to = 4u
meas tran supply_voltage avg v(vdd) from = 2u to = 4u
let power_mw = -1000 * supply_current * supply_voltage
echo "power_mw = $&power_mw"
.endc
.end
