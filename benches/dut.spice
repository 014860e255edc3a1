* Cerastep under test with its bench drive and load

.include $ROOT/build/ctrl/cerastep_ctrl.spice
.include $ROOT/spice/pga_group4.spice
.include $ROOT/spice/pga_group2.spice
.include $ROOT/spice/pga_group1.spice
.include $ROOT/spice/cerastep.spice

xdut vdd 0 inp inn outp outn vref gain3 gain2 gain1 gain0 step2 step1 step0 load rst_n pd settle cerastep

* Start the two loops near their operating levels. From 0 V the constant-gm core's cascode gate and the
* DAC loop's pass gate send Newton's method into gmin and source stepping, which can fail over to a
* transient operating point. Both nodes sit a nearly fixed drop below vdd at every corner.
.nodeset v(xdut.xbias.vpc)={vdd-0.91} v(xdut.xdac.vg)={vdd-1.07}

* Go straight to gmin stepping. Plain Newton iterations from this start fail at nearly every point,
* and the stepping clears every node before it begins, so the skipped attempt only cost time.
* Step gmin by at most 3 rather than 10, because fewer steps then fail and are taken again. A slow_cold
* mismatch sample went from 81 s to 57 s and the tt sweep from 88 s to 64 s, with every figure unchanged.
.options noopiter gminfactor=3

* supply and the system reference
vsupply vdd 0 {vdd}
vreference vref 0 1.2

* differential input from 50 Ohm a side, one source for .ac and .noise plus a second tone
vcommon common 0 {vcm_in}
vin drive tone2 dc 0 ac 1 sin(0 {tone_a} {tone_f1})
vtone tone2 0 dc 0 sin(0 {tone_a} {tone_f2})
epositive source_p common drive 0 0.5
enegative source_n common drive 0 -0.5
rsource_p source_p inp 50
rsource_n source_n inn 50

* modelled filter load on each output
cload_p outp 0 2p
rload_p outp 0 10k
cload_n outn 0 2p
rload_n outn 0 10k
