carrier stage of the receiver chain

.include ip/demod.spice
.include benches/match.sp

.param amplitude=25.2m modulation=0.02 edge=0.3u carrier=915meg
.param part=1 resumed=0 start=60u hold=2.5u after=2u max_step=40p en_level={vdd}
.csparam part={part}
.csparam start={start}
.csparam hold={hold}
.csparam after={after}
.csparam max_step={max_step}

* power-up as a tag sees it, settle high throughout
* A resumed run takes its operating point from the node voltages that the power-up
* run wrote, as .nodeset hints, so its sources start at their final values.
vsupply vdd 0 pwl(0 {vdd*resumed} 5u {vdd})
ven en 0 pwl(0 {en_level*resumed} 10u {en_level*resumed} 10.1u {en_level})
vsettle settle 0 pwl(0 {vdd*resumed} 5u {vdd})
vtest test_en 0 0
rtin tin 0 1k

* -28 dbm available from 50 ohm, on at start, 2% ask step up after hold
* The trapezoidal rule at a uniform step h answers a drive at f as the circuit answers
* (1/(pi h)) tan(pi f h), which detunes the l-match by 0.44% at 40 ps and moves venv by
* about 5%. The source is therefore set to the frequency whose image is the carrier.
.param drive={atan(3.141593*carrier*max_step)/(3.141593*max_step)}
venvelope envelope 0 pwl(0 0 {start} 0 {start+1n} {1-modulation} {start+hold} {1-modulation} {start+hold+edge} {1+modulation})
bantenna antenna 0 v = amplitude*v(envelope)*sin(6.283185*drive*(time - start))
rantenna antenna ant 50
xmatch ant rf offchip_match

* the doubler with what loads it: amplifier input, test path and bias
* The comparator loads none of them, so it is left out of this stage.
xenv rf venv ibd en test_en vdd 0 envdet
xinj tin venv test_en vdd 0 inject
xamp venv vamp vref vmid settle ibias_ota ipr vdd 0 bbamp
xbias en settle vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
* the amplifier's .nodeset hints would otherwise be its start under uic
.if (resumed == 0)
.ic v(xamp.vg)=0 v(vamp)=0 v(xamp.vfilter)=0 v(vref)=0
.endif

* envelope probe for the edge timing only
* the carrier ripple on venv is close to 10% of the step, so the crossings are taken
* after a 10 ns filter that leaves the envelope edge untouched.
eprobe probe 0 venv 0 1
rprobe probe probe_filtered 1k
cprobe probe_filtered 0 10p

.control
set num_threads=1
save rf venv probe_filtered

* power-up without carrier, in the long steps that the error control allows
if part = 1
  tran 50p $&start 0 0.5u uic
  wrnodev state.ic
end

* receive, from the operating point that the power-up leads to
* The carrier is integrated by the trapezoidal rule in uniform steps, because gear
* damps and detunes the l-match's q of 30. Newton's reltol of 3e-4 reads the figures
* as 1e-4 does. On the first cut, holds of 2.5 and 2 us read the step within 1.8% of
* 20 us holds at the nominal corners, but on the slowest mismatch samples venv creeps
* for microseconds and the step reads up to 7% high.
if part = 2
  option method=trap reltol=3e-4
  let step_at = start + hold
  let end_time = step_at + after
  let before_start = step_at - 0.5u
  let after_start = end_time - 0.5u
  tran 50p $&end_time 0 $&max_step
  meas tran rf_max max v(rf) from=$&before_start to=$&step_at > /dev/null
  meas tran rf_min min v(rf) from=$&before_start to=$&step_at > /dev/null
  meas tran venv_before avg v(venv) from=$&before_start to=$&step_at > /dev/null
  meas tran venv_after avg v(venv) from=$&after_start to=$&end_time > /dev/null
  let rf_peak = 1000*(rf_max - rf_min)/2
  let venv_dc = 1000*venv_before
  let venv_step = 1000*(venv_after - venv_before)
  let level_10 = venv_before + 0.1*(venv_after - venv_before)
  let level_90 = venv_before + 0.9*(venv_after - venv_before)
  meas tran t_10 when v(probe_filtered)=level_10 rise=1 td=$&step_at > /dev/null
  meas tran t_90 when v(probe_filtered)=level_90 rise=1 td=$&step_at > /dev/null
  let env_tau = 1e6*(t_90 - t_10)/2.2
  echo "rf_peak_mv = $&rf_peak"
  echo "venv_dc_mv = $&venv_dc"
  echo "venv_step_mv = $&venv_step"
  echo "env_tau_us = $&env_tau"
end

* doubler bias off by en low, which keeps ro and cg as the load on venv
* The unbiased doubler charges slowly, so this is its level 2 us into the carrier.
if part = 3
  let end_time = start + 2u
  let window = end_time - 0.5u
  tran 50p $&end_time 0 1n uic
  meas tran venv_unbiased avg v(venv) from=$&window to=$&end_time > /dev/null
  let venv_off = 1000*venv_unbiased
  echo "venv_off_mv = $&venv_off"
end
.endc

.end
