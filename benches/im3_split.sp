Cerastep IM3 of the last blocks, each with its real neighbours

.include $ROOT/spice/pga_group2.spice
.include $ROOT/spice/pga_group1.spice
* Set the source resistance per side from one cell's output, 0.8 to 1 kOhm at 10 MHz, or from a
* cell and its mux, 1.1 to 1.8 kOhm, between tt and slow_cold.
.param source_r=1.5k cell_r=900

* supply, reference, bias and DAC at step word 7
vsupply vdd 0 {vdd}
vreference vref 0 1.2
rvtop vdd vtop sky130_fd_pr__res_generic_m3 w=1 l=200
xbias vdd 0 vtop vcn vbn vcm vbuf iptat 0 vdd bias_gm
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

* section enables through 1 kOhm
ren en vdd 1k
ren_n en_n 0 1k

* Centre the drives on a copy of vcm, so that no tone current flows into the bias
ecommon common 0 vcm 0 1

* Each chain is levelled to 50 mV per tone at its own output, so every block runs at its level
* at code 15. The tones enter clean, so the products at a node come from the blocks ahead of it.

* drive the S2 and S1 sections through the output resistance of S4
vlow_last3 last3_drive last3_mid dc 0 ac 1 sin(0 0 10meg)
vhigh_last3 last3_mid 0 dc 0 sin(0 0 11meg)
ep_last3 last3_sp common last3_drive 0 0.5
en_last3 last3_sn common last3_drive 0 -0.5
rp_last3 last3_sp last3_inp {source_r}
rn_last3 last3_sn last3_inn {source_r}
xlast3_s2 vdd 0 vtop last3_inp last3_inn last3_s2p last3_s2n vcn vbn vcm en en_n vdd pga_group2
xlast3_s1 vdd 0 vtop last3_s2p last3_s2n last3_s1p last3_s1n vcn vbn vcm en en_n vdd pga_group1
xlast3_cpl 0 last3_s1p last3_s1n last3_bufp last3_bufn vbuf vdd out_couple
xlast3_buf vdd 0 last3_bufp last3_bufn last3_outp last3_outn vbn 0 out_buffer
cl_last3_p last3_outp 0 2p
rl_last3_p last3_outp 0 10k
cl_last3_n last3_outn 0 2p
rl_last3_n last3_outn 0 10k

* drive the S1 section alone through the output resistance of S2
vlow_last1 last1_drive last1_mid dc 0 ac 1 sin(0 0 10meg)
vhigh_last1 last1_mid 0 dc 0 sin(0 0 11meg)
ep_last1 last1_sp common last1_drive 0 0.5
en_last1 last1_sn common last1_drive 0 -0.5
rp_last1 last1_sp last1_inp {source_r}
rn_last1 last1_sn last1_inn {source_r}
xlast1_s1 vdd 0 vtop last1_inp last1_inn last1_s1p last1_s1n vcn vbn vcm en en_n vdd pga_group1
xlast1_cpl 0 last1_s1p last1_s1n last1_bufp last1_bufn vbuf vdd out_couple
xlast1_buf vdd 0 last1_bufp last1_bufn last1_outp last1_outn vbn 0 out_buffer
cl_last1_p last1_outp 0 2p
rl_last1_p last1_outp 0 10k
cl_last1_n last1_outn 0 2p
rl_last1_n last1_outn 0 10k

* Drive the S1 mux at its a input, at the cells' output level. Its b input sits on the
* S1 section input, here a quiet copy of vcm behind the same resistance.
vlow_mux mux_drive mux_mid dc 0 ac 1 sin(0 0 10meg)
vhigh_mux mux_mid 0 dc 0 sin(0 0 11meg)
ep_mux mux_sp common mux_drive 0 0.5
en_mux mux_sn common mux_drive 0 -0.5
rp_mux mux_sp mux_ap {cell_r}
rn_mux mux_sn mux_an {cell_r}
rbp_mux common mux_bp {source_r}
rbn_mux common mux_bn {source_r}
xmux_mux vdd 0 mux_ap mux_an mux_bp mux_bn mux_yp mux_yn en en_n pga_mux
xmux_cpl 0 mux_yp mux_yn mux_bufp mux_bufn vbuf vdd out_couple
xmux_buf vdd 0 mux_bufp mux_bufn mux_outp mux_outn vbn 0 out_buffer
cl_mux_p mux_outp 0 2p
rl_mux_p mux_outp 0 10k
cl_mux_n mux_outn 0 2p
rl_mux_n mux_outn 0 10k

* drive out_couple and the buffer alone through the output resistance of the S1 mux
vlow_buffer buffer_drive buffer_mid dc 0 ac 1 sin(0 0 10meg)
vhigh_buffer buffer_mid 0 dc 0 sin(0 0 11meg)
ep_buffer buffer_sp common buffer_drive 0 0.5
en_buffer buffer_sn common buffer_drive 0 -0.5
rp_buffer buffer_sp buffer_ap {source_r}
rn_buffer buffer_sn buffer_an {source_r}
xbuffer_cpl 0 buffer_ap buffer_an buffer_bufp buffer_bufn vbuf vdd out_couple
xbuffer_buf vdd 0 buffer_bufp buffer_bufn buffer_outp buffer_outn vbn 0 out_buffer
cl_buffer_p buffer_outp 0 2p
rl_buffer_p buffer_outp 0 10k
cl_buffer_n buffer_outn 0 2p
rl_buffer_n buffer_outn 0 10k

.control
define tone(signal, t, weight, frequency) 2 * sqrt(mean(weight * signal * cos(2 * pi * frequency * t))^2 + mean(weight * signal * sin(2 * pi * frequency * t))^2)

* start every tone from the small-signal gain of its chain
ac lin 11 10meg 11meg
foreach chain last3 last1 mux buffer
  let gain = mag(v({$chain}_outp) - v({$chain}_outn))
  let low = 0.05 / gain[0]
  let high = 0.05 / gain[10]
  alter @vlow_{$chain}[sin] = [ 0 $&low 10meg ]
  alter @vhigh_{$chain}[sin] = [ 0 $&high 11meg ]
end

* level every chain in three passes, as in the two-tone bench
repeat 3
  tran 0.5n 3u 0 0.5n

  * record every probed node
  let last3_s2 = v(last3_s2p) - v(last3_s2n)
  let last3_cell = v(xlast3_s1.c1p) - v(xlast3_s1.c1n)
  let last3_s1 = v(last3_s1p) - v(last3_s1n)
  let last3_buf = v(last3_bufp) - v(last3_bufn)
  let last3_out = v(last3_outp) - v(last3_outn)
  let last1_in = v(xlast1_s1.cp) - v(xlast1_s1.cn)
  let last1_cell = v(xlast1_s1.c1p) - v(xlast1_s1.c1n)
  let last1_s1 = v(last1_s1p) - v(last1_s1n)
  let last1_out = v(last1_outp) - v(last1_outn)
  let mux_in = v(mux_ap) - v(mux_an)
  let mux_y = v(mux_yp) - v(mux_yn)
  let mux_out = v(mux_outp) - v(mux_outn)
  let buffer_in = v(buffer_bufp) - v(buffer_bufn)
  let buffer_out = v(buffer_outp) - v(buffer_outn)
  foreach node last3_s2 last3_cell last3_s1 last3_buf last3_out last1_in last1_cell last1_s1 last1_out mux_in mux_y mux_out buffer_in buffer_out
    wrdata split_{$node}.txt {$node}
  end

  * measure each output over the last 2 us and rescale its drives
  linearize last3_out last1_out mux_out buffer_out
  let inside = time ge 1u
  let weight = inside / mean(inside)
  foreach chain last3 last1 mux buffer
    let output = {$chain}_out
    let low = @vlow_{$chain}[sin]
    let high = @vhigh_{$chain}[sin]
    let low = low[1] * 0.05 / tone(output, time, weight, 10meg)
    let high = high[1] * 0.05 / tone(output, time, weight, 11meg)
    alter @vlow_{$chain}[sin] = [ 0 $&low 10meg ]
    alter @vhigh_{$chain}[sin] = [ 0 $&high 11meg ]
  end
end
.endc
.end
