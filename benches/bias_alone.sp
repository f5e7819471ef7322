bias block alone: start-up of its output currents after enable

vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 5u 0 5.001u {vdd})
vsettle settle 0 {vdd}

* each output sinks from a pmos diode of its consumer, held here about 0.45 V below
* vdd by a source that also measures the current
vota vdd ibias_ota 0.45
vcmp vdd ibias_cmp 0.45
vibd vdd ibd 0.45
vipr vdd ipr 0.45

xdut en settle vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
cvref vref 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vota) i(vcmp) i(vibd) i(vipr) v(vref)
tran 20n 105u uic

* final values over the last 5 us, time from en to within 10% of them
let tail = time ge 100u
let late = time - 5u
let ibd = i(vibd)
let cmp = i(vcmp)
let ibd_end = mean(ibd*tail)/mean(tail)
let cmp_end = mean(cmp*tail)/mean(tail)
let vref_end = mean(v(vref)*tail)/mean(tail)
let off = (abs(ibd - ibd_end) gt 0.1*abs(ibd_end)) or (abs(cmp - cmp_end) gt 0.1*abs(cmp_end))
let enable_us = vecmax(off*late)*1e6
let ibd_na = ibd_end*1e9
let cmp_na = cmp_end*1e9
let vref_mv = vref_end*1e3
echo "ibd_na = $&ibd_na"
echo "ibias_cmp_na = $&cmp_na"
echo "vref_mv = $&vref_mv"
echo "enable_us = $&enable_us"
.endc

.end
