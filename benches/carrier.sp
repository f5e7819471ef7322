carrier stage of the receiver chain

.include ip/demod.spice
.include benches/match.sp

.param amplitude=25.2m modulation=0.02 step_time=2.5u edge=0.3u

* supplies and static controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 {vdd}
vtest test_en 0 0
vtin tin_source 0 0
rtin tin_source tin 1k

* -28 dbm available from 50 ohm, 2% ask step up at step_time
bantenna antenna 0 v = amplitude*(1 - modulation + 2*modulation*max(0, min(1, (time - step_time)/edge)))*sin(6.283185*915meg*time)
rantenna antenna ant 50

* off-chip match and pad
xmatch ant rf offchip_match

xdut rf tin en settle test_en dout vdd 0 demod

* envelope probe for the edge timing only
* the carrier ripple on venv is close to 10% of the step, so the crossings are taken
* after a 10 ns filter that leaves the envelope edge untouched.
eprobe probe 0 xdut.venv 0 1
rprobe probe probe_filtered 1k
cprobe probe_filtered 0 10p

* the envelope settles to 0.1% within 1.5 us of each change, so 2 to 2.5 us at
* each amplitude reads within 1% of a 20 us stage at a quarter of its cpu time
.control
set num_threads=1
save rf xdut.venv probe_filtered

* receive
op
tran 50p 4.5u 0 50p
meas tran rf_max max v(rf) from=2u to=2.5u > /dev/null
meas tran rf_min min v(rf) from=2u to=2.5u > /dev/null
meas tran venv_before avg v(xdut.venv) from=2u to=2.5u > /dev/null
meas tran venv_after avg v(xdut.venv) from=4u to=4.5u > /dev/null
let rf_peak = 1000*(rf_max - rf_min)/2
let venv_dc = 1000*venv_before
let venv_step = 1000*(venv_after - venv_before)
let level_10 = venv_before + 0.1*(venv_after - venv_before)
let level_90 = venv_before + 0.9*(venv_after - venv_before)
meas tran t_10 when v(probe_filtered)=level_10 rise=1 td=2.5u > /dev/null
meas tran t_90 when v(probe_filtered)=level_90 rise=1 td=2.5u > /dev/null
let env_tau = 1e6*(t_90 - t_10)/2.2
echo "rf_peak_mv = $&rf_peak"
echo "venv_dc_mv = $&venv_dc"
echo "venv_step_mv = $&venv_step"
echo "env_tau_us = $&env_tau"

* doubler bias off by en low, which keeps ro and cg as the load on venv
* the unbiased doubler charges slowly, so this is its level 2 us into the carrier
alter ven dc = 0
op
tran 50p 2u 0 50p
meas tran venv_unbiased avg v(xdut.venv) from=1.5u to=2u > /dev/null
let venv_off = 1000*venv_unbiased
echo "venv_off_mv = $&venv_off"
.endc

.end
