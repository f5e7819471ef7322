receive and power-down supply current

.include ip/demod.spice

* receiver supply, kept apart from the logic supply of the buffers
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* en high from 5 us to 260 us, settle released 60 us after en
* settle is high whenever en is low, as demod_ctrl drives it
ven en_drive 0 pwl(0 0 5u 0 5.001u {vdd} 260u {vdd} 260.001u 0)
vsettle settle_drive 0 pwl(0 {vdd} 65u {vdd} 65.001u 0 260u 0 260.001u {vdd})
xbuf_en en en_drive vlogic 0 sg13g2_buf_1
xbuf_settle settle settle_drive vlogic 0 sg13g2_buf_1
xbuf_test test_en 0 vlogic 0 sg13g2_buf_1

* tin at rest, antenna port without carrier
rtin tin 0 1k
rsource rf 0 50
cpad rf 0 1p

xdut rf tin en settle test_en dout vdd 0 demod
cdout dout 0 5f

* The operating point at ss_cold fails without a shunt on every node. 100 tohm adds
* about 10 fa a node.
.option method=gear reltol=1e-4 rshunt=1e14

.control
set num_threads=1
save i(vsupply)
tran 50n 400u

* uniform steps make the mean a time average
linearize i(vsupply)
let idd = -i(vsupply)
let receive = (time ge 155u) and (time le 255u)
let down = (time ge 340u) and (time le 400u)
let rx_ua = mean(idd*receive)/mean(receive)*1e6
let pd_na = mean(idd*down)/mean(down)*1e9
echo "rx_ua = $&rx_ua"
echo "pd_na = $&pd_na"
.endc

.end
