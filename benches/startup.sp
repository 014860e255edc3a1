Cerastep bias start-up from a supply ramp and from power-down

.param tramp=1u wake=0 tpd={tramp+1u}

* Ramp the supply, the reference and the inputs from 0 V, or hold them up when wake is 1.
* The bias block has a supply source of its own so that its current can be read.
vsupply vdd 0 pwl(0 {vdd*wake} {tramp} {vdd})
vbias vdd_bias 0 pwl(0 {vdd*wake} {tramp} {vdd})
vreference vref 0 pwl(0 {1.2*wake} {tramp} 1.2)
vinput in_drive 0 pwl(0 {(vdd-0.8)*wake} {tramp} {vdd-0.8})
rinp in_drive inp 50
rinn in_drive inn 50

* Hold pd high until tpd when wake is 1, with 1 ns edges through 1 kOhm
vpd pd_drive 0 pwl(0 {vdd*wake} {tpd} {vdd*wake} {tpd+1n} 0)
vpdn pd_n_drive 0 pwl(0 0 {tramp} {vdd*(1-wake)} {tpd} {vdd*(1-wake)} {tpd+1n} {vdd})
rpd pd_drive pd 1k
rpdn pd_n_drive pd_n 1k

* Bias block, with vtop on the DAC supply
xbias vdd_bias 0 vdd vcn vbn vcm vbuf iptat pd pd_n bias_gm

* Step DAC at word 7, selects through 1 kOhm
xdac vdd 0 vref vbn iptat s0 s1 s2 s3 s4 s5 s6 s7 n0 n1 n2 n3 n4 n5 n6 n7 vcn pd pd_n step_dac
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

* Chain every cell with its coupling, all sections on
xcouple8a 0 inp inn a0p a0n vcm vdd pga_couple
xcell1 vdd 0 vdd a0p a0n a1p a1n vcn vbn vdd pga_cell
xcell2 vdd 0 vdd a1p a1n a2p a2n vcn vbn vdd pga_cell
xcell3 vdd 0 vdd a2p a2n a3p a3n vcn vbn vdd pga_cell
xcell4 vdd 0 vdd a3p a3n a4p a4n vcn vbn vdd pga_cell
xcouple8b 0 a4p a4n b0p b0n vcm vdd pga_couple
xcell5 vdd 0 vdd b0p b0n b1p b1n vcn vbn vdd pga_cell
xcell6 vdd 0 vdd b1p b1n b2p b2n vcn vbn vdd pga_cell
xcell7 vdd 0 vdd b2p b2n b3p b3n vcn vbn vdd pga_cell
xcell8 vdd 0 vdd b3p b3n b4p b4n vcn vbn vdd pga_cell
xcouple4 0 b4p b4n c0p c0n vcm vdd pga_couple
xcell9 vdd 0 vdd c0p c0n c1p c1n vcn vbn vdd pga_cell
xcell10 vdd 0 vdd c1p c1n c2p c2n vcn vbn vdd pga_cell
xcell11 vdd 0 vdd c2p c2n c3p c3n vcn vbn vdd pga_cell
xcell12 vdd 0 vdd c3p c3n c4p c4n vcn vbn vdd pga_cell
xcouple2 0 c4p c4n d0p d0n vcm vdd pga_couple2
xcell13 vdd 0 vdd d0p d0n d1p d1n vcn vbn vdd pga_cell
xcell14 vdd 0 vdd d1p d1n d2p d2n vcn vbn vdd pga_cell
xcouple1 0 d2p d2n e0p e0n vcm vdd pga_couple1
xcell15 vdd 0 vdd e0p e0n e1p e1n vcn vbn vdd pga_cell

* Buffer on vbuf with the filter load
xcoupleout 0 e1p e1n f0p f0n vbuf vdd out_couple
xbuffer vdd 0 f0p f0n outp outn vbn pd out_buffer
rloadp outp 0 10k
rloadn outn 0 10k
cloadp outp 0 2p
cloadn outn 0 2p

* Integrate with gear, because the trapezoidal rule rings for tens of microseconds after the 1 ns pd edge
* and shows it as a false bias current.
.options method=gear

* record only the bias current, the supply and vcn
.save i(vbias) v(vdd) v(vcn)

.control
set worst = 0
set ramps = ( 1e-6 100e-6 1e-6 )
set wakes = ( 0 0 1 )

* The slow ramp rises by 3.6 mV in 200 ns, slowly enough for the bias to follow, so it takes 200 ns
* steps. The pd case takes 20 ns, which moved its settling by 0.02 us at most against 10 ns.
set steps = ( 50n 200n 20n )

* Run the fast and the slow ramp, then pd falling with the supply up
foreach case 1 2 3
  alterparam tramp = $ramps[$case]
  alterparam wake = $wakes[$case]
  reset
  if $wakes[$case] = 1
    let start = $ramps[$case] + 1e-6
  else
    let start = $ramps[$case]
  end
  let tstop = start + 20e-6
  tran 10n $&tstop 0 $steps[$case]
  let current = -i(vbias)
  let final = current[length(current) - 1]

* Take the last time outside 1% of the final current, or the whole span if it never started
  if abs(final) < 1e-6
    let settle = 20
  else
    let outside = abs(current - final) gt 0.01 * abs(final)
    let settle = vecmax(outside * time) * 1e6 - start * 1e6
    if settle < 0
      let settle = 0
    end
  end

* Time vcn the same way, against its final distance from the supply
  let step = v(vdd) - v(vcn)
  let step_final = step[length(step) - 1]
  let away = abs(step - step_final) gt 0.01 * abs(step_final)
  let vcn_settle = vecmax(away * time) * 1e6 - start * 1e6
  if vcn_settle < 0
    let vcn_settle = 0
  end
  echo "case $case (ramp $ramps[$case] s, wake $wakes[$case]): final $&final A, settled after $&settle us, vcn after $&vcn_settle us"
  if settle > $worst
    set worst = "$&settle"
  end
end
echo "settle_us = $worst"
.endc
.end
