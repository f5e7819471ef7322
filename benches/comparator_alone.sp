comparator alone: hysteresis and offset from a slow triangle

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* 25 nA drawn from ibias, as the bias block's copy does
ibias ibias 0 25n

* inp at the amplifier's reference level, inn swept through it at 0.08 mV/us
vinp inp 0 0.45
vinn inn 0 pwl(0 0.41 150u 0.41 1150u 0.49 2150u 0.41)

xdut inp inn en ibias dout vdd 0 comparator
cdout dout 0 5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(inp) v(inn) v(dout) v(vdd)
tran 0.5u 2150u 0 1u
let diff = v(inn) - v(inp)
let half = v(vdd)[length(time)-1]/2
meas tran t_up when v(dout)=$&half fall=1 td=150u > /dev/null
meas tran t_down when v(dout)=$&half rise=1 td=1150u > /dev/null
meas tran level_up find diff at=t_up > /dev/null
meas tran level_down find diff at=t_down > /dev/null
let hysteresis = 1000*(level_up - level_down)
let offset = 1000*(level_up + level_down)/2
echo "hysteresis_mv = $&hysteresis"
echo "offset_mv = $&offset"
.endc

.end
