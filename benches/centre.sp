centre of vamp's two levels, amplifier alone

* ota and bbamp_network come from the amplifier file, whose top cell is not used here
.include ip/bbamp.spice

.param amplitude=4.4m square=1 level=68m rate=10k
.csparam rate={rate}
.csparam square={square}

* supply, en and settle as the logic drives them
vdd vdd 0 pwl(0 0 5u {vdd})
ven en 0 pwl(0 0 10u 0 10.5u {vdd})
vsettle settle 0 pwl(0 0 5u {vdd} 60u {vdd} 60.5u 0)

* venv as the injection leaves it: ro with rinj, about 278 kohm, and the detector's load
* The square carries the stream's edges at the half-bit rate, the sine none.
bsource source 0 v = {level} + {amplitude}*({square}*(0.5 + 0.5*tanh(20*sin(6.283185*{rate}*(time - 100u))))
+ + (1 - {square})*(0.5 + 0.5*sin(6.283185*{rate}*(time - 100u))))*u(time - 100u)
rsource source vin 278k
cin vin 0 0.2p

xbias en settle vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
xota vfilter vg vamp ibias_ota vdd 0 ota
xnetwork vin vg vamp vref vfilter vmid settle ipr vdd 0 bbamp_network
xcmp vmid vamp en ibias_cmp dout vdd 0 comparator
* ibd into a resistor in place of the detector's mirror
rbd ibd vdd 1meg
cdout dout 0 5f

* the network's .nodeset hints would otherwise be its start under uic
.ic v(vg)=0 v(vamp)=0 v(vfilter)=0 v(vref)=0
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.2u 1.5m 0 0.25u uic

* the last of fourteen periods, each level over the last 60% of its half
* The amplifier inverts, so vamp is low in the first half.
let period = 1/rate
let start = 1.4m
let first_from = start + 0.2*period
let first_to = start + 0.5*period
let second_from = start + 0.7*period
let low_to = start + period
meas tran high avg v(vamp) from=$&second_from to=$&low_to > /dev/null
meas tran low avg v(vamp) from=$&first_from to=$&first_to > /dev/null
meas tran mid avg v(vmid) from=$&start to=$&low_to > /dev/null
meas tran top max v(vamp) from=$&start to=$&low_to > /dev/null
meas tran bottom min v(vamp) from=$&start to=$&low_to > /dev/null
if square = 1
  let centre_mv = 1000*((high + low)/2 - mid)
  let swing_mv = 1000*(high - low)
else
  let centre_mv = 1000*((top + bottom)/2 - mid)
  let swing_mv = 1000*(top - bottom)
end
echo "centre_mv = $&centre_mv"
echo "swing_mv = $&swing_mv"
.endc

.end
