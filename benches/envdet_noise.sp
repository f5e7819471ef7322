envelope detector output noise, 1 to 50 kHz and density to 10 MHz, no carrier

.include ip/bbamp.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtest test_en 0 0

* settle from a power-on timer, as in the amplifier noise bench
rtimer vdd timer 10meg
ctimer timer 0 5p
bsettle settle_drive 0 v = v(vdd)*0.5*(1 - tanh((v(timer) - 0.7*v(vdd))/0.01))
rsettle settle_drive settle 1k
* settle's wire load; without it the amplifier noise bench's optran stopped at
* ff, 1.32 V, -40 C once settle also drove the bias block's release timer
csettle settle 0 10f

* antenna port at rest
* .noise linearises about the operating point, so no carrier can be applied. The
* doubler is biased as in receive mode, and its conduction at zero carrier sets the
* figure. Below a few megahertz the l-match is a 56 ohm path to ground.
rsource rf 0 50
cpad rf 0 1p

* tester port at rest, the source of the noise run
vtin tin_source 0 dc 0 ac 1
rtin tin_source tin 1k

* detector loaded by the amplifier input, with the bias block and the comparator
xenv rf venv ibd en test_en vdd 0 envdet
xinj tin venv test_en vdd 0 inject
xbias en settle vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
xamp venv vout vref vmid settle ibias_ota ipr vdd 0 bbamp
xcmp vmid vout en ibias_cmp dout vdd 0 comparator
xlogic dout_logic dout vdd 0 sg13g2_buf_1

* KLU returns wrong noise, so the sparse solver is forced
.option sparse

.control
set num_threads=1

* operating point from a transient after a 20 us supply ramp, as in the amplifier noise bench
optran 0 0 0 0.5u 400u 20u
op
if abs(v(vout)-v(vref)) > 0.05 | v(xamp.xnetwork.gate1) > 0.6 | v(settle) > 0.1 | v(venv) > 0.02
  echo "operating point not found"
  let stop = no_operating_point
end
let venv_op = 1000*v(venv)
echo "venv_rest_mv = $&venv_op"
noise v(venv) vtin dec 20 1k 50k
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"

* density at venv for the model's decision band, which applies the amplifier's gain to it
noise v(venv) vtin dec 20 10 10meg
let venv_total = 1e6*onoise_total
echo "venv_10hz_10mhz_uvrms = $&venv_total"
setplot previous
set wr_singlescale
set wr_vecnames
wrdata envdet_noise_density.txt onoise_spectrum
.endc

.end
