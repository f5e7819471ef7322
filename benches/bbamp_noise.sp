baseband amplifier on its own: input-referred noise, 1 to 50 kHz

.include ip/bbamp.spice
.include ip/bias.spice
.include ip/comparator.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 0
vsig vin 0 dc 0.15 ac 1

* bias block and the other consumers of its currents
xbias en settle vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
xdiode ibd ibd vdd vdd sg13_lv_pmos w=1u l=2u ng=1

* operating-point hints
* The self-biased reference has a zero-current solution, and Newton also lands on
* false states of the nanoampere loops. These starting values steer it to the running
* state, and the operating point is checked before the noise run.
.nodeset v(xbias.g)=0.3 v(xbias.d1)=0.6 v(xbias.d2)=0.66
.nodeset v(ipr)=0.7 v(ibias_ota)=0.75 v(ibias_cmp)=0.75
.nodeset v(dout)={vdd} v(xcmp.x1)=0.6 v(xcmp.x2)={vdd} v(xcmp.y)=0

xamp vin vout vref vmid settle ibias_ota ipr vdd 0 bbamp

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

* KLU returns wrong noise, so the sparse solver is forced
.option sparse

.control
set num_threads=1
op
if abs(v(vout)-v(vref)) > 0.05 | v(xamp.xnetwork.gate1) > 0.6
  echo "operating point not found"
  let stop = no_operating_point
end
noise v(vout) vsig dec 20 1k 50k
* inoise_total integrates the output density divided by the gain at each frequency
let vn = 1e6*inoise_total
echo "vn_uvrms = $&vn"
.endc

.end
