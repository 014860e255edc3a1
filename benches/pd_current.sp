Cerastep supply current in power-down

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* record only the supply current
.save i(vsupply)

.control
* Raise pd to the supply before the operating point
let supply = @vsupply[dc]
echo "pd raised to $&supply V"
alter @vpd[pwl] = [ 0 $&supply 1 $&supply ]

* Let the nodes settle, then average the supply current
tran 5n 4u 0 50n
meas tran supply_current avg i(vsupply) from = 2u to = 4u
let pd_current_ua = -1e6 * supply_current
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
