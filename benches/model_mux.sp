Cerastep model block run: a mux passing its cells and bypassing them

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model_bias.sp
.options klu

* select and its complement through 1 kOhm, passing the cells
vselect select_drive 0 {vdd}
vselect_n select_n_drive 0 0
rselect select_drive sel 1k
rselect_n select_n_drive sel_n 1k

* both mux inputs from 50 Ohm a side, and a differential test load that starts open
rsource_a_p source_p ap 50
rsource_a_n source_n an 50
rsource_b_p source_p bp 50
rsource_b_n source_n bn 50
xmux vdd 0 ap an bp bn yp yn sel sel_n pga_mux
rtest yp yn 1e12

* record only what the control section reads
.save v(ap) v(an) v(bp) v(bn) v(yp) v(yn)

.control
shell rm -f model_mux.txt
let supply = @vsupply[dc]

* pass the cells, unloaded and into the test load
ac lin 3 1meg 50meg
let gain = db((v(yp) - v(yn)) / (v(ap) - v(an)))
let open = gain[0]
echo "mux_on $&open" >> model_mux.txt
destroy
alter rtest 10k
let test = @rtest[resistance]
echo "mux_test_ohm $&test" >> model_mux.txt
ac lin 3 1meg 50meg
let gain = db((v(yp) - v(yn)) / (v(ap) - v(an)))
let loaded = gain[0]
echo "mux_on_loaded $&loaded" >> model_mux.txt
destroy

* bypass, into the test load and unloaded
alter vselect dc = 0
alter vselect_n dc = supply
ac lin 3 1meg 50meg
let gain = db((v(yp) - v(yn)) / (v(bp) - v(bn)))
let loaded = gain[0]
echo "mux_off_loaded $&loaded" >> model_mux.txt
destroy
alter rtest 1e12
ac lin 3 1meg 50meg
let gain = db((v(yp) - v(yn)) / (v(bp) - v(bn)))
let open = gain[0]
echo "mux_off $&open" >> model_mux.txt
.endc
.end
