Cerastep model block run: output buffer into the filter load

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model_bias.sp
.options klu

* output coupling and buffer with 2 pF and 10 kOhm a side
rsource_p source_p inp 50
rsource_n source_n inn 50
xoutcouple 0 inp inn bufp bufn vbuf vdd out_couple
xbuffer vdd buffer_ground bufp bufn outp outn vbn 0 out_buffer
vground buffer_ground 0 0
cload_p outp 0 2p
rload_p outp 0 10k
cload_n outn 0 2p
rload_n outn 0 10k

* cells' ground wiring of the top level, copied in by the bench script, under a test current
$GROUND_WIRE
iwire 0 wire 1m

* record only what the control section reads
.save v(outp) v(outn) v(bufp) v(bufn) v(wire) v(xbias.vpc) v(xdac.vg) i(vground)

.control
shell rm -f model_buffer.txt

* output common mode, buffer current, wiring resistance and the two loop nodes of the bias
op
let common_mode = (v(outp) + v(outn)) / 2
let current = i(vground)
let resistance = v(wire) / @iwire[dc]
echo "out_cm $&common_mode" >> model_buffer.txt
echo "buffer_current $&current" >> model_buffer.txt
echo "ground_ohm $&resistance" >> model_buffer.txt
let cascode = v(xbias.vpc)
let pass = v(xdac.vg)
echo "bias_cascode $&cascode" >> model_buffer.txt
echo "dac_pass $&pass" >> model_buffer.txt
destroy

* gain at 1 MHz and at the pole probe
ac lin 3 1meg 50meg
let gain = db((v(outp) - v(outn)) / (v(bufp) - v(bufn)))
let low = gain[0]
let high = gain[2]
echo "buffer $&low $&high" >> model_buffer.txt
destroy

* gain at 1 MHz with the buffer's ground lifted
alter vground dc = 5e-3
let lift = @vground[dc]
ac lin 3 1meg 50meg
let gain = db((v(outp) - v(outn)) / (v(bufp) - v(bufn)))
let low = gain[0]
echo "buffer_lifted $&lift $&low" >> model_buffer.txt
.endc
.end
