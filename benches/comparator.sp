comparator hysteresis, offset and delay for 10 mV of overdrive

.param triangle=1 start_level=0 low_level=0 high_level=0

* supply ramp from zero, then en as the logic raises it
* en ramped with the supply stopped the run at ss_cold (timestep too small at the
* bias block's enable inverter at 7.5 us).
vsupply vdd 0 pwl(0 0 20u {vdd})
ven en 0 pwl(0 0 25u 0 25.01u {vdd})

* bias block for ibias_cmp and vref
xbias en 0 vref ibias_ota ibias_cmp ibd ipr vdd 0 bias

* inp from vref through the 30 kohm link and wire load of the amplifier
rlink vref inp 30k
cwire inp 0 20f

* inn as the amplifier output drives it
* The closed-loop output resistance of the amplifier is about 41/gm1, 3.4 Mohm at a gm1
* of 12 uS, and its output node carries about 0.1 pF of wiring and device capacitance
* (an estimate from the drawn cells), so inn is driven through that resistor and
* capacitor. The drive follows vref, and the triangle or the steps set the difference.
vtriangle triangle 0 pwl(0 {-40m*triangle} 150u {-40m*triangle} 1150u {40m*triangle} 2150u {-40m*triangle})
vsteps steps 0 pwl(0 {start_level} 200u {start_level} 200.01u {low_level} 400u {low_level} 400.01u {high_level})
bdrive drive 0 v = v(vref) + v(triangle) + v(steps)
rsource drive inn 3.4meg
cload inn 0 0.1p

xdut inp inn en ibias_cmp dout vdd 0 comparator
xlogic dout_logic dout vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(inp) v(inn) v(dout) v(vdd)

* trip points from a slow triangle, 0.08 mV/us
* inn rises through the upper trip point (dout falls), then falls through the lower one
tran 0.5u 2150u 0 1u uic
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
let up = level_up
let down = level_down
set up = "$&up"
set down = "$&down"
set half = "$&half"

* delay for 10 mV of overdrive
* The difference steps from 40 mV past the upper trip point to 10 mV past the lower
* one at 200 us, and back to 10 mV past the upper one at 400 us. Each delay runs from
* the pin crossing its trip point to dout at half the supply.
let start = level_up + 40m
let low = level_down - 10m
let high = level_up + 10m
alterparam triangle=0
alterparam start_level=$&start
alterparam low_level=$&low
alterparam high_level=$&high
reset
tran 0.1u 600u 0 0.2u uic
let diff = v(inn) - v(inp)
meas tran cross_down when diff=$down fall=1 td=200u > /dev/null
meas tran edge_rise when v(dout)=$half rise=1 td=200u > /dev/null
meas tran cross_up when diff=$up rise=1 td=400u > /dev/null
meas tran edge_fall when v(dout)=$half fall=1 td=400u > /dev/null
let delay_rise = 1e6*(edge_rise - cross_down)
let delay_fall = 1e6*(edge_fall - cross_up)
echo "delay_rise_us = $&delay_rise"
echo "delay_fall_us = $&delay_fall"
.endc

.end
