receive and power-down supply current

.include ip/demod.spice

* receiver and logic supplies from zero, as a tag powers up
* Newton finds no power-down operating point for the whole receiver at ss_cold, so the
* run starts from the supply ramp instead.
vsupply vdd 0 pwl(0 0 5u {vdd})
vlogic vlogic 0 pwl(0 0 5u {vdd})

* en high from 10 us to 365 us, settle released 60 us after en
* settle is high whenever en is low, as demod_ctrl drives it
ven en_drive 0 pwl(0 0 10u 0 10.001u {vdd} 365u {vdd} 365.001u 0)
vsettle settle_drive 0 pwl(0 0 5u {vdd} 70u {vdd} 70.001u 0 365u 0 365.001u {vdd})
xbuf_en en en_drive vlogic 0 sg13g2_buf_1
xbuf_settle settle settle_drive vlogic 0 sg13g2_buf_1
xbuf_test test_en 0 vlogic 0 sg13g2_buf_1

* tin at rest, antenna port without carrier
rtin tin 0 1k
rsource rf 0 50
cpad rf 0 1p

xdut rf tin en settle test_en dout vdd 0 demod
* the amplifier's .nodeset hints would otherwise be its start under uic
.ic v(xdut.xamp.vg)=0 v(xdut.vamp)=0 v(xdut.xamp.vfilter)=0 v(xdut.vref)=0
cdout dout 0 5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsupply)
tran 50n 505u uic

* uniform steps make the mean a time average
linearize i(vsupply)
let idd = -i(vsupply)

* steady receive after the release boost, which ends within 65 us of release
let receive = (time ge 260u) and (time le 360u)
let down = (time ge 445u) and (time le 505u)
let wake = (time ge 10u) and (time le 210u)
let rx_ua = mean(idd*receive)/mean(receive)*1e6
let pd_na = mean(idd*down)/mean(down)*1e9
echo "rx_ua = $&rx_ua"
echo "pd_na = $&pd_na"

* charge of a wake, the first 200 us after en with every boost in it
let wake_pc = mean(idd*wake)*length(idd)*(time[1] - time[0])*1e12
echo "wake_pc = $&wake_pc"
.endc

.end
