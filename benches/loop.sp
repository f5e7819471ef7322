baseband amplifier loop gain and closed-loop response

* ota and bbamp_network come from the amplifier file, whose top cell is not used here
.include ip/bbamp.spice

.param vinj_ac=0 iinj_ac=0 tin_ac=0 settle_on=0 test_on=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtest test_en 0 {test_on*vdd}

* settle from a power-on timer
* The amplifier needs its settle pulse to find its working state, and the transient
* operating point below holds every source at its value at time zero. The timer
* releases settle about 70 us into the supply ramp, as the logic would after en.
* A kit buffer on settle stops that transient (timestep too small at its input at
* ff, 1.32 V, -40 C), so settle is driven through 1 kohm instead.
vtimer timer_supply 0 {(1 - settle_on)*vdd}
rtimer timer_supply timer 10meg
ctimer timer 0 5p
bsettle settle_drive 0 v = v(vdd)*0.5*(1 - tanh((v(timer) - 0.7*v(vdd))/0.01))
rsettle settle_drive settle 1k
* settle's wire load; without it the amplifier noise bench's optran stopped at
* ff, 1.32 V, -40 C once settle also drove the bias block's release timer
csettle settle 0 10f

* antenna port at rest, pad, esd and package at rf
* Below a few megahertz the l-match is a 56 ohm path to ground, so a 50 ohm resistor
* stands in for it.
rsource rf 0 50
cpad rf 0 1p

* tester drive into tin, used for the closed-loop response in test mode
vtin tin_source 0 dc 0.21 ac {tin_ac}
rtin tin_source tin 1k

* receiver around the opened amplifier
xenv rf vin ibd en test_en vdd 0 envdet
xinj tin vin test_en vdd 0 inject
xbias en settle vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
xota vfilter vg_ota vout ibias_ota vdd 0 ota
xnetwork vin vg vout vref vfilter vmid settle ipr vdd 0 bbamp_network
xcmp vmid vout en ibias_cmp dout vdd 0 comparator
xlogic dout_logic dout vdd 0 sg13g2_buf_1

* loop opened at vg
* Double injection (voltage and current) gives the true loop gain whatever the
* impedances on either side of the break, which here are the OTA gate and Cg.
vinj vg_ota vg dc 0 ac {vinj_ac}
iinj 0 vg_ota dc 0 ac {iinj_ac}

.control
set num_threads=1
save v(vg) v(vg_ota) v(vout) v(vin) i(vinj)

* Every operating point below comes from a transient: supply ramped over 20 us from
* zero, then 400 us at steps of at most 0.5 us. Newton alone fails at ff, 1.32 V, -40 C, and its
* own fallback of 10 us ends before the bias has started. optran is lost on reset.
* The check after each op catches a state that is not the running one. With the extracted
* amplifier, steps of 1 us stopped with timestep too small at ss_hot and 2 us at ff_hot.

* amplifying: voltage injection, then current injection
alterparam vinj_ac=1
reset
optran 0 0 0 0.5u 400u 20u
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6 | v(settle) > 0.1
  echo "operating point not found"
  let stop = no_operating_point
end
ac dec 40 10 100meg
let tv = -v(vg)/v(vg_ota)
set plot_tv = $curplot
alterparam vinj_ac=0
alterparam iinj_ac=1
reset
optran 0 0 0 0.5u 400u 20u
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6 | v(settle) > 0.1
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
optran 0 0 0 0.5u 400u 20u
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6 | v(settle) < v(vdd) - 0.1
  echo "operating point not found"
  let stop = no_operating_point
end
ac dec 40 10 100meg
let tv = -v(vg)/v(vg_ota)
set plot_tv = $curplot
alterparam vinj_ac=0
alterparam iinj_ac=1
reset
optran 0 0 0 0.5u 400u 20u
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6 | v(settle) < v(vdd) - 0.1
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

* closed loop from tin in test mode, amplifying
alterparam iinj_ac=0
alterparam settle_on=0
alterparam test_on=1
alterparam tin_ac=1
reset
optran 0 0 0 0.5u 400u 20u
op
if abs(v(vout)-v(vref)) > 0.05 | v(xnetwork.gate1) > 0.6 | v(settle) > 0.1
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
