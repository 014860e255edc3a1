# Slow bias current after power-down with vbuf pulled to vss

The CI run of the power-down change failed bias_startup at slow_cold: 10.13 us against 10, in the startup bench's case where pd falls with the supply up. The bias core itself had settled within about 1.3 us. What was left was the current through RBUF into out_couple.

The node voltages below come from copies of the startup deck's pd case at slow_cold, schematic, with a 0 V source in out_couple's bias line, run by ngspice with the start-up file that signoff writes. In power-down, vbuf was pulled to vss so that the follower gates followed it down, while the cells' outputs rose to about vdd - Vt. Each of out_couple's capacitors then held about 1.2 V, against about -0.5 V in operation. When pd fell, that 1.7 V of difference had to pass through the 0.88 MOhm bias resistors, so about 2 uA kept flowing from vbuf for 10 us, which is more than 1% of the 44 uA bias current. When vbuf was released, it also pushed the floating cell outputs up to 2.8 V through the coupling capacitors.

vbuf now rests at vdd in power-down. Its sink is off, so RBUF carries no current, and the switch at RBUF's top and the pull-down on vbuf are gone. A pfet_01v8 of W=40 and L=0.35 in out_buffer opens both follower drains instead, so the loads still carry no current. The capacitors then hold about -0.4 V in power-down, close to their working charge. With that change (`signoff sim signoff/cerastep.toml startup --corner slow_cold`, schematic), the pd case settles in 4.68 us and the worst case, the fast supply ramp, in 5.79 us. wake_up fell from 12 to 5.3 us at slow_cold, and the current in power-down is 0.003 uA at tt and 0.038 uA at fast_hot.

The drain switch kicks the follower gates when pd falls, and the same transient briefly lifts the cell 15 outputs to about 2.2 V at slow_cold, down from 2.8 V.
