baseband amplifier loop gain and closed-loop response

* ota and bbamp_network come from the amplifier file, whose top cell is not used here
.include ip/bbamp.spice

.param vinj_ac=0 iinj_ac=0 vsig_ac=0 settle_on=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 {settle_on*vdd}

* envelope detector output, Ro and Co
vsig source 0 dc 0.15 ac {vsig_ac}
rro source vin 300k
cco vin 0 1p

* bias block and the other consumers of its currents
xbias en vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
xdiode ibd ibd vdd vdd sg13_lv_pmos w=1u l=2u ng=1

* operating-point hints
* The self-biased reference has a zero-current solution, and Newton also lands on
* false states of the nanoampere loops. These starting values steer it to the running
* state, and each analysis below checks the operating point before it is used.
.nodeset v(xbias.g)=0.3 v(xbias.d1)=0.6 v(xbias.d2)=0.66
.nodeset v(ipr)=0.7 v(ibias_ota)=0.75 v(ibias_cmp)=0.75
.nodeset v(dout)={vdd} v(xcmp.x1)=0.6 v(xcmp.x2)={vdd} v(xcmp.y)=0

* amplifier opened at vg
* Double injection (voltage and current) gives the true loop gain whatever the
* impedances on either side of the break, which here are the OTA gate and Cg.
xota vfilter vg_ota vout ibias_ota vdd 0 ota
xnetwork vin vg vout vref vfilter vmid settle ipr vdd 0 bbamp_network
vinj vg_ota vg dc 0 ac {vinj_ac}
iinj 0 vg_ota dc 0 ac {iinj_ac}

* comparator load
* The comparator input follows vout through a large capacitor and is held at a fixed
* 0.55 V for DC, so the comparator sits decided, as it does for all but the edges. Its
* input tied to vout at DC stops Newton at ss_cold, and at the trip point its hysteresis
* latch leaves the operating point undefined.
xcmp vout_cmp vmid en ibias_cmp dout vdd 0 comparator
cblock vout vout_cmp 1u
rhold vout_cmp hold 1e13
vhold hold 0 dc 0.55
cdout dout 0 5f

* A 100 Tohm shunt on every node lets Newton converge at ss_cold. Without it the
* operating point falls back to a transient that leaves the bias block off. It adds
* about 5 fA to nodes that carry picoamperes.
.option rshunt=1e14

.control
set num_threads=1
save v(vg) v(vg_ota) v(vout) v(vin) i(vinj)

* amplifying: voltage injection, then current injection
alterparam vinj_ac=1
reset
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6
  echo "operating point not found"
  let stop = no_operating_point
end
ac dec 40 10 100meg
let tv = -v(vg)/v(vg_ota)
set plot_tv = $curplot
alterparam vinj_ac=0
alterparam iinj_ac=1
reset
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6
  echo "operating point not found"
  let stop = no_operating_point
end
ac dec 40 10 100meg
let ti = i(vinj)/(1-i(vinj))
let t = ({$plot_tv}.tv*ti-1)/({$plot_tv}.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let f = real(frequency)
let n = length(f)
let k = 1
let kx = 0
while k < n
  if tdb[k-1] > 0 & tdb[k] <= 0 & kx = 0
    let kx = k
  end
  let k = k + 1
end
let x = tdb[kx-1]/(tdb[kx-1]-tdb[kx])
let pm = 180+tph[kx-1]+x*(tph[kx]-tph[kx-1])
echo "pm_amplify_deg = $&pm"

* settling: switch closed
alterparam iinj_ac=0
alterparam vinj_ac=1
alterparam settle_on=1
reset
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6
  echo "operating point not found"
  let stop = no_operating_point
end
ac dec 40 10 100meg
let tv = -v(vg)/v(vg_ota)
set plot_tv = $curplot
alterparam vinj_ac=0
alterparam iinj_ac=1
reset
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6
  echo "operating point not found"
  let stop = no_operating_point
end
ac dec 40 10 100meg
let ti = i(vinj)/(1-i(vinj))
let t = ({$plot_tv}.tv*ti-1)/({$plot_tv}.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let f = real(frequency)
let n = length(f)
let k = 1
let kx = 0
while k < n
  if tdb[k-1] > 0 & tdb[k] <= 0 & kx = 0
    let kx = k
  end
  let k = k + 1
end
let x = tdb[kx-1]/(tdb[kx-1]-tdb[kx])
let pm = 180+tph[kx-1]+x*(tph[kx]-tph[kx-1])
echo "pm_settle_deg = $&pm"

* closed loop from vin, amplifying
alterparam iinj_ac=0
alterparam settle_on=0
alterparam vsig_ac=1
reset
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6
  echo "operating point not found"
  let stop = no_operating_point
end
ac dec 40 10 10meg
let h = db(v(vout)/v(vin))
let f = real(frequency)
let n = length(f)
let gain = vecmax(h)
let edge = gain-3
let k = 1
let khp = 0
let klp = 0
let kmax = 0
while k < n
  if h[k] = gain
    let kmax = k
  end
  let k = k + 1
end
let k = 1
while k < n
  if h[k-1] < edge & h[k] >= edge & k <= kmax
    let khp = k
  end
  if h[k-1] > edge & h[k] <= edge & k > kmax & klp = 0
    let klp = k
  end
  let k = k + 1
end
let x = (edge-h[khp-1])/(h[khp]-h[khp-1])
let hp = 1e-3*f[khp-1]*(f[khp]/f[khp-1])^x
let x = (h[klp-1]-edge)/(h[klp-1]-h[klp])
let lp = 1e-3*f[klp-1]*(f[klp]/f[klp-1])^x
echo "gain_db = $&gain"
echo "hp_khz = $&hp"
echo "lp_khz = $&lp"
.endc

.end
