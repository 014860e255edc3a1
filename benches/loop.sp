Cerastep step DAC voltage-to-current loop

* Bias and DAC at word 7, reference at 1.2 V
vsupply vdd 0 {vdd}
vreference vref_drive 0 1.2
rreference vref_drive vref 1k
xbias vdd 0 vdd vcn vbn vcm vbuf iptat 0 vdd bias_gm
xdac vdd 0 vref vbn iptat s0 s1 s2 s3 s4 s5 s6 s7 n0 n1 n2 n3 n4 n5 n6 n7 vcn 0 vdd step_dac
rs0 s0 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 vdd 1k
rn0 n0 vdd 1k
rn1 n1 vdd 1k
rn2 n2 vdd 1k
rn3 n3 vdd 1k
rn4 n4 vdd 1k
rn5 n5 vdd 1k
rn6 n6 vdd 1k
rn7 n7 0 1k

* Inject across the DAC's series break at the amplifier input.
* A current across RPROBE is a series voltage between t and fb, and the amplifier
* gate loads fb with no DC current, so -v(t)/v(fb) is the loop gain.
iprobe xdac.t xdac.fb dc 0 ac 1

* record only what the control section reads
.save v(xdac.t) v(xdac.fb) v(xdac.vg) v(vref) v(vdd)

.control
* Show the loop regulating
op
let error = abs(v(xdac.t) - v(vref)) * 1000
let headroom = min(v(xdac.vg), v(vdd) - v(xdac.vg))
echo "vref_error_mv = $&error"
echo "amp_headroom_v = $&headroom"

* Loop gain and its phase margin
ac dec 40 1k 1g
let gain = -v(xdac.t) / v(xdac.fb)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_deg find phase at=crossover_hz
let low_gain = gain_db[0]
let margin = 180 + phase_deg
echo "loop_gain_1khz_db = $&low_gain"
echo "phase_margin_deg = $&margin"
.endc
.end
