Cerastep model block run: one cell loaded by the next at every step word

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model_bias.sp
.options klu

* input, cell enables and the cells' own ground, which the bench lifts to find the gain's
* sensitivity to the rise that the shared ground wiring gives in the whole circuit
rsource_p source_p inp 50
rsource_n source_n inn 50
renable en vdd 1k
vground cells_ground 0 0

* coupling and driving cell, the cell under test, and two cells of load
xcouple 0 inp inn cp cn vcm vdd pga_couple
xdrive vdd cells_ground vdd cp cn c1p c1n vcn vbn en pga_cell
xcell vdd cells_ground vdd c1p c1n c2p c2n vcn vbn en pga_cell
xnext vdd cells_ground vdd c2p c2n c3p c3n vcn vbn en pga_cell
xlast vdd cells_ground vdd c3p c3n c4p c4n vcn vbn en pga_cell

* differential test load on the cell under test, open until its output resistance is measured
rtest c2p c2n 1e12

* record only what the control section reads
.save v(c1p) v(c1n) v(c2p) v(c2n) i(vground)

.control
shell rm -f model_cell.txt

* supply current of one cell
op
let current = i(vground) / 4
echo "cell_current $&current" >> model_cell.txt
destroy

* gain at 1 MHz and at the pole probe (third point), every step word
foreach word 0 1 2 3 4 5 6 7
  alter vword dc = $word
  ac lin 3 1meg 50meg
  let gain = db((v(c2p) - v(c2n)) / (v(c1p) - v(c1n)))
  let low = gain[0]
  let high = gain[2]
  echo "cell $word $&low $&high" >> model_cell.txt
  destroy
end

* gain at 1 MHz into the test load
alter rtest 20k
let test = @rtest[resistance]
echo "cell_test_ohm $&test" >> model_cell.txt
foreach word 0 1 2 3 4 5 6 7
  alter vword dc = $word
  ac lin 3 1meg 50meg
  let gain = db((v(c2p) - v(c2n)) / (v(c1p) - v(c1n)))
  let low = gain[0]
  echo "cell_loaded $word $&low" >> model_cell.txt
  destroy
end
alter rtest 1e12

* gain at 1 MHz with the cells' ground lifted
alter vground dc = 5e-3
let lift = @vground[dc]
echo "cell_lift $&lift" >> model_cell.txt
foreach word 0 1 2 3 4 5 6 7
  alter vword dc = $word
  ac lin 3 1meg 50meg
  let gain = db((v(c2p) - v(c2n)) / (v(c1p) - v(c1n)))
  let low = gain[0]
  echo "cell_lifted $word $&low" >> model_cell.txt
  destroy
end
.endc
.end
