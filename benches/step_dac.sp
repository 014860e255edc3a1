Cerastep step DAC against the supply

.param word7=0

* Bias and DAC from one supply, reference held at 1.2 V
vsupply vdd 0 {vdd}
vreference vref 0 1.2
xbias vdd 0 vdd vcn vbn vcm vbuf iptat 0 vdd bias_gm
xdac vdd 0 vref vbn iptat s0 s1 s2 s3 s4 s5 s6 s7 n0 n1 n2 n3 n4 n5 n6 n7 vcn 0 vdd step_dac

* Select word 0 or word 7 through 1 kOhm, following the supply
rs0 s0 vdd {1k + word7*1e12}
rs0off s0 0 {1k + (1-word7)*1e12}
rn0 n0 0 {1k + word7*1e12}
rn0off n0 vdd {1k + (1-word7)*1e12}
rs7 s7 vdd {1k + (1-word7)*1e12}
rs7off s7 0 {1k + word7*1e12}
rn7 n7 0 {1k + (1-word7)*1e12}
rn7off n7 vdd {1k + word7*1e12}
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rn1 n1 vdd 1k
rn2 n2 vdd 1k
rn3 n3 vdd 1k
rn4 n4 vdd 1k
rn5 n5 vdd 1k
rn6 n6 vdd 1k

* record only the supply and vcn
.save v(vdd) v(vcn)

.control
set worst = 0

* Sweep the supply at both step ends
foreach word 0 1
  alterparam word7 = $word
  reset
  op
  let nominal = v(vdd) - v(vcn)
  set nominal = "$&nominal"
  if $word = 0
    set dv0 = "$&nominal"
  else
    set dv7 = "$&nominal"
  end
  dc vsupply 1.62 1.98 0.01
  let shift = vecmax(abs(v(vdd) - v(vcn) - $nominal)) * 1000
  echo "word $word: dV $nominal V, worst shift $&shift mV"
  if shift > $worst
    set worst = "$&shift"
  end
end
let dv0 = $dv0 * 1000
let dv7 = $dv7 * 1000
echo "dv0_mv = $&dv0"
echo "dv7_mv = $&dv7"
echo "dv_shift_mv = $worst"
.endc
.end
