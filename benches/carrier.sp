carrier stage of the receiver chain

.include ip/demod.spice
.include benches/match.sp

.param amplitude=25.2m modulation=0.02 edge=0.3u
.param hold=2.5u after=2u max_step=50p unbiased=1 carrier_on=0
.csparam hold={hold}
.csparam after={after}
.csparam max_step={max_step}
.csparam unbiased={unbiased}

* supplies and static controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 {vdd}
vtest test_en 0 0
vtin tin_source 0 0
rtin tin_source tin 1k

* -28 dbm available from 50 ohm, 2% ask step up at hold
bantenna antenna 0 v = amplitude*(1 - modulation + 2*modulation*max(0, min(1, (time - hold)/edge)))*u(time - carrier_on)*sin(6.283185*915meg*time)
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
let end_time = hold + after
let before_start = hold - 0.5u
let after_start = end_time - 0.5u
op
tran 50p $&end_time 0 $&max_step
meas tran rf_max max v(rf) from=$&before_start to=$&hold > /dev/null
meas tran rf_min min v(rf) from=$&before_start to=$&hold > /dev/null
meas tran venv_before avg v(xdut.venv) from=$&before_start to=$&hold > /dev/null
meas tran venv_after avg v(xdut.venv) from=$&after_start to=$&end_time > /dev/null
let rf_peak = 1000*(rf_max - rf_min)/2
let venv_dc = 1000*venv_before
let venv_step = 1000*(venv_after - venv_before)
let level_10 = venv_before + 0.1*(venv_after - venv_before)
let level_90 = venv_before + 0.9*(venv_after - venv_before)
meas tran t_10 when v(probe_filtered)=level_10 rise=1 td=$&hold > /dev/null
meas tran t_90 when v(probe_filtered)=level_90 rise=1 td=$&hold > /dev/null
let env_tau = 1e6*(t_90 - t_10)/2.2
echo "rf_peak_mv = $&rf_peak"
echo "venv_dc_mv = $&venv_dc"
echo "venv_step_mv = $&venv_step"
echo "env_tau_us = $&env_tau"

* doubler bias off by en low, which keeps ro and cg as the load on venv
* Newton finds no operating point for the whole receiver in power-down, so this run
* starts from zero with the supply on, as a tag does, and the carrier comes 5 us later.
* The unbiased doubler charges slowly, so this is its level 2 us into the carrier.
if unbiased > 0
  alterparam carrier_on=5u
  reset
  alter ven dc = 0
  tran 50p 7u 0 1n uic
  meas tran venv_unbiased avg v(xdut.venv) from=6.5u to=7u > /dev/null
  let venv_off = 1000*venv_unbiased
  echo "venv_off_mv = $&venv_off"
end
.endc

.end
