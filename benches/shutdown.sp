abelift input current in power-down with the clock running

.include ../cir/sequencer_gates.sp
.include fixture.inc

* EN LOW
ven ens 0 0
ren ens en 1k

* The sequencer is its gate-level netlist on the kit's hd cells, so iin_ua includes
* the cells' leakage. The kit's cell netlists give no junction areas, so the cells'
* drain junction leakage is left out. The trim is not run, because no block that
* the trim code reaches draws current in power-down.
.control
set num_threads=1
alterparam vsel = 1
reset
save v(vout) i(vvin) i(vvref)
tran 1n 10u 0 2n
meas tran iin avg i(vvin) from=5u to=10u
meas tran iref avg i(vvref) from=5u to=10u
let iin_ua = -iin*1e6
let iref_na = abs(iref)*1e9
echo "iin_ua = $&iin_ua"
echo "iref_na = $&iref_na"
.endc

.end
