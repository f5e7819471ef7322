bias start-up after enable and after a supply ramp

.include ip/demod.spice

* the receiver with ibd measured between the bias block and the doubler, since the
* extracted bias block renames its devices
.subckt demod_sensed rf tin en settle test_en dout vdd vss
xenv rf venv ibd en test_en vdd vss envdet
xinj tin venv test_en vdd vss inject
xamp venv vamp vref vmid settle ibias_ota ipr vdd vss bbamp
xcmp vmid vamp en ibias_cmp dout vdd vss comparator
xbias en settle vref ibias_ota ibias_cmp ibd_sink ipr vdd vss bias
vibd ibd ibd_sink 0
.ends demod_sensed

* case 1: supply up over 5 us in power-down, en rises at 25 us
vsupply1 vdd1 0 pwl(0 0 5u {vdd})
ven1 en1_drive 0 pwl(0 0 25u 0 25.001u {vdd})
xbuf_en1 en1 en1_drive vdd1 0 sg13g2_buf_1
xbuf_settle1 settle1 vdd1 vdd1 0 sg13g2_buf_1
xbuf_test1 test1 0 vdd1 0 sg13g2_buf_1
rtin1 tin1 0 1k
rsource1 rf1 0 50
cpad1 rf1 0 1p
xdut1 rf1 tin1 en1 settle1 test1 dout1 vdd1 0 demod_sensed
cdout1 dout1 0 5f

* case 2: en tied high, supply ramps from 0 to vdd in 20 us from 5 us
vsupply2 vdd2 0 pwl(0 0 5u 0 25u {vdd})
xbuf_en2 en2 vdd2 vdd2 0 sg13g2_buf_1
xbuf_settle2 settle2 vdd2 vdd2 0 sg13g2_buf_1
xbuf_test2 test2 0 vdd2 0 sg13g2_buf_1
rtin2 tin2 0 1k
rsource2 rf2 0 50
cpad2 rf2 0 1p
xdut2 rf2 tin2 en2 settle2 test2 dout2 vdd2 0 demod_sensed
cdout2 dout2 0 5f

* start from zero
* Under uic ngspice starts every node that has a .nodeset at that value, which the
* amplifier carries for Newton. Its four gigaohm nodes are set back to zero, so that
* the run starts from a discharged receiver. The sink-stack nodes of the
* pseudo-resistor bias keep their hints of 30 to 100 mV, because their names differ
* between the schematic and the extracted network, and they settle within
* nanoseconds once the supply rises.
.ic v(xdut1.xamp.vg)=0 v(xdut1.vamp)=0 v(xdut1.xamp.vfilter)=0 v(xdut1.vref)=0
.ic v(xdut2.xamp.vg)=0 v(xdut2.vamp)=0 v(xdut2.xamp.vfilter)=0 v(xdut2.vref)=0

* both cases start from zero, so no operating point is needed
.option method=gear reltol=1e-4

.control
set num_threads=1
save xdut1.xbias.g xdut1.vref xdut1.vmid i(v.xdut1.vibd)
save xdut2.xbias.g xdut2.vref xdut2.vmid i(v.xdut2.vibd)
save xdut1.xenv.g1 xdut1.xenv.g2 xdut1.xenv.x xdut2.xenv.g1 xdut2.xenv.g2 xdut2.xenv.x
save xdut2.vamp
tran 20n 170u uic

* case 2 sits at zero supply until 5 us
let early = time le 4u
let stray = vecmax(abs(v(xdut2.vamp))*early)
let stray = max(stray, vecmax(abs(v(xdut2.vref))*early))
let stray = max(stray, vecmax(abs(v(xdut2.xenv.g2) - v(xdut2.xenv.x))*early))
if stray > 0.01
  echo "start is not discharged"
  let stop = not_discharged
end

* the reference current is v(g) over the rhigh resistor, so v(g) gives its ratio exactly
let tail = (time ge 160u) and (time le 170u)

* case 1
let late = time - 25u
let ref = v(xdut1.xbias.g)
let ibd = i(v.xdut1.vibd)
let vref = v(xdut1.vref)
let vmid = v(xdut1.vmid)
let ref_end = mean(ref*tail)/mean(tail)
let ibd_end = mean(ibd*tail)/mean(tail)
let vref_end = mean(vref*tail)/mean(tail)
let vmid_end = mean(vmid*tail)/mean(tail)
let t10_us = vecmax((abs(ref - ref_end) gt 0.1*ref_end)*late)*1e6
let bad = abs(ref - ref_end) gt 0.002*ref_end
let bad = bad or (abs(ibd - ibd_end) gt 0.002*ibd_end)
let bad = bad or (abs(vref - vref_end) gt max(0.002*vref_end, 1e-4))
let bad = bad or (abs(vmid - vmid_end) gt max(0.002*vmid_end, 1e-4))

* doubler gate-bias replicas, taken against x
let g1 = v(xdut1.xenv.g1) - v(xdut1.xenv.x)
let g2 = v(xdut1.xenv.g2) - v(xdut1.xenv.x)
let g1_end = mean(g1*tail)/mean(tail)
let g2_end = mean(g2*tail)/mean(tail)
let bad = bad or (abs(g1 - g1_end) gt max(0.002*abs(g1_end), 1e-4))
let bad = bad or (abs(g2 - g2_end) gt max(0.002*abs(g2_end), 1e-4))

let settle_us = vecmax(bad*late)*1e6
echo "enable_us = $&t10_us"
echo "settle_enable_us = $&settle_us"

* case 2
let late = time - 5u
let ref = v(xdut2.xbias.g)
let ibd = i(v.xdut2.vibd)
let vref = v(xdut2.vref)
let vmid = v(xdut2.vmid)
let ref_end = mean(ref*tail)/mean(tail)
let ibd_end = mean(ibd*tail)/mean(tail)
let vref_end = mean(vref*tail)/mean(tail)
let vmid_end = mean(vmid*tail)/mean(tail)
let t10_us = vecmax((abs(ref - ref_end) gt 0.1*ref_end)*late)*1e6
let bad = abs(ref - ref_end) gt 0.002*ref_end
let bad = bad or (abs(ibd - ibd_end) gt 0.002*ibd_end)
let bad = bad or (abs(vref - vref_end) gt max(0.002*vref_end, 1e-4))
let bad = bad or (abs(vmid - vmid_end) gt max(0.002*vmid_end, 1e-4))

* doubler gate-bias replicas, taken against x
let g1 = v(xdut2.xenv.g1) - v(xdut2.xenv.x)
let g2 = v(xdut2.xenv.g2) - v(xdut2.xenv.x)
let g1_end = mean(g1*tail)/mean(tail)
let g2_end = mean(g2*tail)/mean(tail)
let bad = bad or (abs(g1 - g1_end) gt max(0.002*abs(g1_end), 1e-4))
let bad = bad or (abs(g2 - g2_end) gt max(0.002*abs(g2_end), 1e-4))

let settle_us = vecmax(bad*late)*1e6
echo "power_up_us = $&t10_us"
echo "settle_power_up_us = $&settle_us"
.endc

.end
