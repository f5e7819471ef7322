doubler alone: gate bias of m1 and m2 from their replicas, no carrier

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtest test_en 0 0

* 20 nA drawn from ibd, as the bias block's copy does
iibd ibd 0 20n

* antenna port at rest, and the amplifier's input capacitance on venv
rsource rf 0 50
cvenv venv 0 2p

xdut rf venv ibd en test_en vdd 0 envdet

.control
set num_threads=1
op
let g1_mv = 1000*v(xdut.g1)
let g2_mv = 1000*(v(xdut.g2) - v(xdut.x))
let pair_mv = g2_mv - g1_mv
let venv_mv = 1000*v(venv)
echo "gate_mv = $&g1_mv"
echo "gate2_mv = $&g2_mv"
echo "pair_mv = $&pair_mv"
echo "venv_rest_mv = $&venv_mv"
.endc

.end
